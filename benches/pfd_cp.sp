pfd and cp: pump currents, static phase offset and gain
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/pfd.spice
.include ../circuits/cp.spice
* vdd comes from the corner's header
.param vtune=0.6 tref=1n tfb=1n
.csparam half={vdd/2}
.options method=trap

* separate supplies so the detector, pump and bias currents are read apart
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias vddb vss pd ib ib_vco ib_cml ib_buf vref_mid vbank bias

* en low for the first 0.5 ns resets both flip-flops, since their dynamic nodes have no
* defined operating point
ven en 0 pulse(0 {vdd} 0.5n 40p 40p 1 2)

* 156.25 MHz cmos edges through a source resistance
vref refs 0 pulse(0 {vdd} {tref} 40p 40p 3.16n 6.4n)
vfb fbs 0 pulse(0 {vdd} {tfb} 40p 40p 3.16n 6.4n)
rref refs ref 100
rfb fbs fb 100

* vtune held by the ammeter
vo vout 0 {vtune}

xpfd vddp vss ref fb en up upb dn dnb phase_ok pfd
xcp vddc vss ib up upb dn dnb vout vout cp

.control
set num_threads=1
let bad = 0
let iup = vector(3)
let idn = vector(3)
let lag = vector(3)
let icp = vector(3)
let zero = vector(5)

* up alone and dn alone at three tune voltages
* The edge of the other input is pushed past the run, so one output stays high from 1 ns on.
* The dummy node rails on such a long pulse and kicks the up source's gate, which takes some
* tens of nanoseconds to return, so the average is taken from 80 ns. Only the input buffers
* switch after the first edge, and steps of up to 100 ps read the same currents within 0.1 nA.
let k = 0
foreach vt 0.35 0.6 0.85
  alterparam vtune = $vt
  alterparam tref = 1n
  alterparam tfb = 100n
  reset
  tran 10p 96n 0 100p
  let i_avg = 1e30
  meas tran i_avg avg i(vo) from=80n to=96n
  if i_avg > 1e29
    let bad = 1
  end
  let iup[k] = 1e6 * i_avg

  alterparam tref = 100n
  alterparam tfb = 1n
  reset
  tran 10p 96n 0 100p
  let i_avg = 1e30
  meas tran i_avg avg i(vo) from=80n to=96n
  if i_avg > 1e29
    let bad = 1
  end
  let idn[k] = -1e6 * i_avg
  let k = k + 1
end

* phase sweep at vtune = 0.6 V
* 26 ns lets the replica servo settle against the steering kicks, then three whole
* reference cycles are averaged. The zero-skew run goes last for the figures read after it.
* The current lies within 0.01 uA of a straight line over the sweep, so the two ends and the
* middle set the fit. Steps of 5 ps move the offset by under 0.1 ps against steps of 2 ps.
alterparam vtune = 0.6
alterparam tref = 1n
let k = 0
foreach start 0.98n 1.02n 1n
  alterparam tfb = $start
  reset
  tran 5p 45.6n
  let charge = 1e30
  meas tran charge integ i(vo) from=26.2n to=45.4n
  let delay = 1e30
  meas tran delay trig v(xpfd.refd) val=$&half rise=5 targ v(xpfd.fbd) val=$&half rise=5
  if charge > 1e29 | delay > 1e29
    let bad = 1
  end
  let icp[k] = 1e6 * charge / 19.2e-9
  let lag[k] = 1e12 * delay
  let k = k + 1
end

* overlap and supply currents, zero skew
* The overlap is read on upb, the gate of the up output switch.
let t_rise = -1
let t_fall = -1
meas tran t_fall when v(upb)=$&half fall=5
meas tran t_rise when v(upb)=$&half rise=1 td=$&t_fall
if t_fall < 0 | t_rise < t_fall
  let bad = 1
end
let t_and = -1
let t_reset = -1
meas tran t_and when v(xpfd.rn)=$&half fall=5
meas tran t_reset when v(xpfd.rst)=$&half rise=1 td=$&t_and
if t_and < 0 | t_reset < t_and
  let bad = 1
end
let zero[4] = 1e12 * (t_reset - t_and)
let i_pfd = 1
let i_cp = 1
meas tran i_pfd avg i(vddp) from=26.2n to=45.4n
meas tran i_cp avg i(vddc) from=26.2n to=45.4n
if i_pfd > 0 | i_cp > 0
  let bad = 1
end
let zero[0] = 1e12 * (t_rise - t_fall)
let zero[1] = -1e6 * i_pfd
let zero[2] = -1e6 * i_pfd * mean(v(vddp))
let zero[3] = -1e6 * i_cp

setplot const
let reset_pulse_ps = zero[0]
let pfd_ua = zero[1]
let pfd_uw = zero[2]
let cp_ua = zero[3]
let reset_delay_ps = zero[4]

* straight-line fit of average current against skew at the flip-flop inputs
let count = length(lag)
let sx = mean(lag) * count
let sy = mean(icp) * count
let sxy = mean(lag * icp) * count
let sxx = mean(lag * lag) * count
let ua_per_ps = 0
let ua_per_ps = (count * sxy - sx * sy) / (count * sxx - sx * sx)

* a dead or reversed pump leaves no offset or mismatch to read, and the divisions below would fail
if ua_per_ps <= 0 | vecmin(iup) <= 0 | vecmin(idn) <= 0
  let bad = 1
end
let static_offset_ps = -(sy - ua_per_ps * sx) / count / ua_per_ps

let mismatch = 200 * (iup - idn) / (iup + idn)
let iup_ua_at_0p35 = iup[0]
let iup_ua_at_0p6 = iup[1]
let iup_ua_at_0p85 = iup[2]
let idn_ua_at_0p35 = idn[0]
let idn_ua_at_0p6 = idn[1]
let idn_ua_at_0p85 = idn[2]
let mismatch_pct_at_0p35 = mismatch[0]
let mismatch_pct_at_0p6 = mismatch[1]
let mismatch_pct_at_0p85 = mismatch[2]
let overlap_offset_ps = reset_pulse_ps * vecmax(abs(mismatch)) / 100
let ua_per_ps_ideal = iup_ua_at_0p6 / 6400

if bad = 0
  echo "iup_ua_at_0p35 = $&iup_ua_at_0p35"
  echo "idn_ua_at_0p35 = $&idn_ua_at_0p35"
  echo "mismatch_pct_at_0p35 = $&mismatch_pct_at_0p35"
  echo "iup_ua_at_0p6 = $&iup_ua_at_0p6"
  echo "idn_ua_at_0p6 = $&idn_ua_at_0p6"
  echo "mismatch_pct_at_0p6 = $&mismatch_pct_at_0p6"
  echo "iup_ua_at_0p85 = $&iup_ua_at_0p85"
  echo "idn_ua_at_0p85 = $&idn_ua_at_0p85"
  echo "mismatch_pct_at_0p85 = $&mismatch_pct_at_0p85"
  echo "reset_delay_ps = $&reset_delay_ps"
  echo "reset_pulse_ps = $&reset_pulse_ps"
  echo "overlap_offset_ps = $&overlap_offset_ps"
  echo "static_offset_ps = $&static_offset_ps"
  echo "ua_per_ps = $&ua_per_ps"
  echo "ua_per_ps_ideal = $&ua_per_ps_ideal"
  echo "pfd_ua = $&pfd_ua"
  echo "pfd_uw = $&pfd_uw"
  echo "cp_ua = $&cp_ua"
else
  echo "pfd_cp measures failed"
end
.endc
.end
