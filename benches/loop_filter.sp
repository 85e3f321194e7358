loop filter: impedance at vtune and preset settling
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/loop_filter.spice

* vdd comes from the corner's header
vdd vdd 0 {vdd}
vpd pd 0 0
vpre preset 0 dc 0 pwl(0 0 50p {vdd})

xbias vdd 0 pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias
xfilter vdd 0 vtune preset vref_mid vint loop_filter

* rest of the vtune node: varactor channel and feed, pump output, monitor gates
xcnode vtune 0 cap_cmim w=14.1u l=14.1u

* test current into vtune for the impedance
iac 0 vtune dc 0 ac 1

* two more filters held at the window edges with preset low, for the open-switch leakage
vlow vlow 0 0.35
xfilter_low vdd 0 vlow 0 vref_mid vint_low loop_filter
vhigh vhigh 0 0.85
xfilter_high vdd 0 vhigh 0 vref_mid vint_high loop_filter

.ic v(vtune)=0.1 v(vint)=1.0

.options method=trap
.control
set num_threads=1

op
let leak_low_na = abs(i(vlow))*1e9
let leak_high_na = abs(i(vhigh))*1e9
print leak_low_na leak_high_na

* admittance at vtune: low frequency gives c1 + c2, high frequency gives c2 and 1/r
ac dec 20 1k 1g
let y = 1/v(vtune)
let y_im = imag(y)
let y_re = real(y)
meas ac ctot_im find y_im at=1e3
meas ac c2_im find y_im at=3e8
meas ac gr find y_re at=3e8
let ctot_pf = ctot_im/(2*pi*1e3)*1e12
let c2_pf = c2_im/(2*pi*3e8)*1e12
let r_kohm = 1/gr/1e3
let c1_pf = ctot_pf - c2_pf
let fz_mhz = 1/(2*pi*r_kohm*1e3*c1_pf*1e-12)/1e6
let fp_mhz = ctot_pf/(2*pi*r_kohm*1e3*c1_pf*c2_pf*1e-12)/1e6
print r_kohm c1_pf c2_pf fz_mhz fp_mhz

* preset from vtune at 0.1 V and c1 at 1.0 V, over 2 us since the 60 pF of c1 takes about 1 us at slow
tran 1n 2u
let e_c1 = abs(v(vint) - v(vref_mid))
let e_vt = abs(v(vtune) - v(vref_mid))
let t_c1 = 0
let t_vt = 0
meas tran t_c1 when e_c1=5m cross=last
meas tran t_vt when e_vt=5m cross=last
meas tran e_c1_end find e_c1 at=2u
meas tran e_vt_end find e_vt at=2u
let preset_c1_us = (t_c1 - 0)*1e6
let preset_vtune_us = (t_vt - 0)*1e6
if e_c1_end < 5m & t_c1 > 0
  print preset_c1_us
else
  echo "c1 did not settle within 5 mV"
end
if e_vt_end < 5m & t_vt > 0
  print preset_vtune_us
else
  echo "vtune did not settle within 5 mV"
end
.endc
.end
