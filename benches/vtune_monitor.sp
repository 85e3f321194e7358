vtune monitor: trip points on a slow ramp and supply current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/vtune_monitor.spice

* vdd comes from the corner's header
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}
vpd pd 0 0

xbias vdd 0 pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias
xmon vmon 0 vtune ib_cp vt_low vt_high vtune_monitor

* pump's unit mirror also hangs on ib_cp
xcp_ref cp_d ib_cp 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
vcp cp_d 0 0.6

* op and ac at 0.6 V, then a ramp from 0.2 to 1.0 V and back at 40 mV/us, slow against the comparator delay
vtn vtune_src 0 dc 0.6 ac 1 pwl(0 0.2 1u 0.2 21u 1.0 22u 1.0 42u 0.2)
rtn vtune_src vtune 1k

* standard-cell input on each output
xcl1 vt_low 0 cparasitic c=5f
xcl2 vt_high 0 cparasitic c=5f

.options method=trap
.control
set num_threads=1
op
let imon_ua = -i(vmon)*1e6
let ileak_pa = abs(i(vtn))*1e12
print imon_ua ileak_pa

* input capacitance at vtune = 0.6 V
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(vtn)))/(2*pi*1e6)*1e15
print cin_ff

tran 2n 42u
let half = {vdd}/2
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
meas tran t1 when v(vt_low)=half fall=1
meas tran t2 when v(vt_high)=half rise=1
meas tran t3 when v(vt_high)=half fall=1
meas tran t4 when v(vt_low)=half rise=1
if t1 > 1u & t1 < 21u
  meas tran vt_low_trip_up_v find v(vtune) at=t1
end
if t2 > 1u & t2 < 21u
  meas tran vt_high_trip_up_v find v(vtune) at=t2
end
if t3 > 22u & t3 < 42u
  meas tran vt_high_trip_down_v find v(vtune) at=t3
end
if t4 > 22u & t4 < 42u
  meas tran vt_low_trip_down_v find v(vtune) at=t4
end
.endc
.end
