bias block: start-up on a slow supply ramp with pd low
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice

* vdd comes from the corner's header
* 20 us from 0 V to the corner's supply, pd held low throughout
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vpd pd 0 0

xbias vdd 0 pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias

* receivers as wired in txpll, drains held near 0.6 V from their own supplies
vrc rc 0 0.6
xrc rc ib_cp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4  $ the pump's four units
vrv rv 0 0.6
xrvf ib_vco tail_gate 0 rppd w=0.5u l=9.3u  $ the oscillator core's gate filter
xrvc tail_gate 0 cap_cmim w=36.5u l=36.5u
xrv rv tail_gate 0 0 sg13_lv_nmos w=128u l=0.5u ng=64  $ the oscillator tail
vrm rm 0 0.6
xrm rm ib_cml 0 0 sg13_lv_nmos w=64u l=0.5u ng=32  $ the divider's tails
vrb rb 0 0.6
xrb rb ib_buf 0 0 sg13_lv_nmos w=260u l=0.5u ng=130  $ the output buffer's tails
xcl vref_mid 0 cap_cmim w=14.1u l=14.1u  $ open preset switches and wiring

.options method=trap
.control
set num_threads=1
tran 10n 40u uic

* per-unit currents and levels 20 us after the ramp
let i_cp = 1
let i_vco = 1
let i_cml = 1
let i_buf = 1
let vmid = -1
let isup = 1
meas tran i_cp find i(vrc) at=40u
meas tran i_vco find i(vrv) at=40u
meas tran i_cml find i(vrm) at=40u
meas tran i_buf find i(vrb) at=40u
meas tran vmid find v(vref_mid) at=40u
meas tran isup avg i(vdd) from=39u to=40u
if i_cp > 0 | i_vco > 0 | i_cml > 0 | i_buf > 0 | vmid < 0 | isup > 0
  echo "a measure at the end of the ramp run failed"
else
  let unit_cp_ua = -i_cp/4*1e6
  let unit_vco_ua = -i_vco/64*1e6
  let unit_cml_ua = -i_cml/32*1e6
  let unit_buf_ua = -i_buf/130*1e6
  let ramp_unit_min_ua = unit_cp_ua
  if unit_vco_ua < ramp_unit_min_ua
    let ramp_unit_min_ua = unit_vco_ua
  end
  if unit_cml_ua < ramp_unit_min_ua
    let ramp_unit_min_ua = unit_cml_ua
  end
  if unit_buf_ua < ramp_unit_min_ua
    let ramp_unit_min_ua = unit_buf_ua
  end
  let ramp_vref_mid_v = vmid
  let ramp_ibias_ua = -isup*1e6
  print unit_cp_ua unit_vco_ua unit_cml_ua unit_buf_ua ramp_unit_min_ua ramp_vref_mid_v ramp_ibias_ua
end
.endc
.end
