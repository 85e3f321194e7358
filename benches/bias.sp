bias block: unit current, mid-rail reference, supply current, icp times r
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice

* vdd comes from the corner's header

* supply ramps up with pd low, then pd pulses high and is released
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vpd pd 0 dc 0 pwl(0 0 5u 0 5.05u {vdd} 8u {vdd} 8.05u 0)

xbias vdd 0 pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias

* one receiver on each output, drains held near 0.6 V from their own supplies
vrc rc 0 0.6
xrc rc ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vrv rv 0 0.6
xrv rv ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vrm rm 0 0.6
xrm rm ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vrb rb 0 0.6
xrb rb ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* rppd of the filter resistor's geometry
vrf rf 0 0.1
xrf rf 0 0 rppd w=1u l=62u

* vref_mid loaded by the open preset switches and wiring
xcl vref_mid 0 cap_cmim w=14.1u l=14.1u

.options method=trap
.control
set num_threads=1
op
let i_unit_ua = -i(vrc)*1e6
let i_vco_ua = -i(vrv)*1e6
let i_cml_ua = -i(vrm)*1e6
let i_buf_ua = -i(vrb)*1e6
let ibias_ua = -i(vdd)*1e6
let r_filter_kohm = 0.1/(-i(vrf))/1e3
let icp_r_v = 5*(-i(vrc))*r_filter_kohm*1e3
let vref_mid_v = v(vref_mid)
print i_unit_ua i_vco_ua i_cml_ua i_buf_ua ibias_ua vref_mid_v r_filter_kohm icp_r_v

tran 2n 11u uic
let t_start = -1
let t_restart = -1
let i_pd = 1
let iref_on = 0
let iref_end = 0
meas tran iref_on find i(vrc) at=4.9u
meas tran iref_end find i(vrc) at=11u
meas tran i_pd avg i(vdd) from=6u to=8u
* each time is taken to 95% of the current settled after it, and that current must be at least half a unit
let i_on = 0.95*iref_on
let i_end = 0.95*iref_end
meas tran t_start when i(vrc)=i_on fall=1
meas tran t_restart when i(vrc)=i_end fall=last
let start_us = t_start*1e6
let restart_us = (t_restart - 8.05e-6)*1e6
let ipd_ua = -i_pd*1e6
if t_start > 0 & iref_on < -25e-6
  print start_us
else
  echo "start-up after the supply ramp failed"
end
if t_restart > 8.05e-6 & iref_end < -25e-6
  print restart_us
else
  echo "restart after power-down failed"
end
if i_pd < 0.5
  print ipd_ua
end
.endc
.end
