pfd phase test: lead threshold of phase_ok in each direction, its hold and its state with en low
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/pfd.spice
* vdd comes from the corner's header
.param lag=0 ten=0.3n hold_ref=0 hold_fb=0
.csparam half={vdd/2}
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* en rises at 0.3 ns, or stays low when ten is pushed past the run
ven en 0 pulse(0 {vdd} {ten} 40p 40p 1 2)

* 156.25 MHz edges through 100 ohm, fb lagging ref by lag
* The leading input always starts at 1.2 ns, well after en rises. In the hold runs a series
* source holds back the third rising edge (cycle 2) of one input by 1 ns.
vref refs refj pulse(0 {vdd} {1.2n + max(-lag, 0)} 40p 40p 3.16n 6.4n)
vjref refj 0 pulse(0 {-vdd * hold_ref} {14n + max(-lag, 0)} 40p 40p 960p 1)
vfb fbs fbj pulse(0 {vdd} {1.2n + max(lag, 0)} 40p 40p 3.16n 6.4n)
vjfb fbj 0 pulse(0 {-vdd * hold_fb} {14n + max(lag, 0)} 40p 40p 960p 1)
rref refs ref 100
rfb fbs fb 100

xpfd vdd vss ref fb en up upb dn dnb phase_ok pfd

* pump switch gates with 30 um of wire, and the logic input with 30 um
xcup up vss cparasitic c=20f
xcupb upb vss cparasitic c=20f
xcdn dn vss cparasitic c=20f
xcdnb dnb vss cparasitic c=20f
xcok phase_ok vss cparasitic c=5f

.control
set num_threads=1
let bad = 0
let level = 0
let low = 0
let high = 0
let lead = vector(2)
let hold = vector(4)
let lo = 0
let hi = 0
let mid = 0
let steps = 7
let widest = 800e-12
let supply = 0
let k = 0
let side = 0
let lagnow = 0
let t_fail = -1
let t_pass = -1
let f2 = -1
let f4 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let r5 = -1

* Steps of 10 ps give the same thresholds as steps of 5 ps and move the edge delays by under 1 ps.

* hold: cycle 2 fails by 1 ns, fb late and then ref late
* phase_ok must be high at the rising edge of ref in cycle 2, low in cycles 3 and 4, and high in
* cycle 5. Its edges are read against the falling edges of ref in cycles 2 and 4. Both inputs are
* in step until fb is held back at 14 ns, so the first run also holds the zero-skew checks.
let side = 0
foreach which fb ref
  if side = 0
    alterparam hold_fb = 1
    alterparam hold_ref = 0
  else
    alterparam hold_fb = 0
    alterparam hold_ref = 1
  end
  reset
  tran 10p 33.6n

  * zero skew: phase_ok must rise and then stay high
  if side = 0
    let vsup = 0
    meas tran vsup avg v(vdd) from=1n to=12n
    let supply = vsup
    if supply < 1 | supply > 1.4
      echo "supply reads $&supply V"
      let bad = 1
    end
    let level = -1
    meas tran level find v(phase_ok) at=13n
    let low = -1
    meas tran low min v(phase_ok) from=11.8n to=13.1n
    if level < 0.9 * supply | low < 0.8 * supply
      echo "phase_ok not high at zero skew: $&level V"
      let bad = 1
    end
  end

  let t_fail = -1
  let t_pass = -1
  let f2 = -1
  let f4 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let r5 = -1
  meas tran t_fail when v(phase_ok)=$&half fall=1
  meas tran t_pass when v(phase_ok)=$&half rise=2
  meas tran f2 when v(ref)=$&half fall=3
  meas tran f4 when v(ref)=$&half fall=5
  meas tran r2 when v(ref)=$&half rise=3
  meas tran r3 when v(ref)=$&half rise=4
  meas tran r4 when v(ref)=$&half rise=5
  meas tran r5 when v(ref)=$&half rise=6
  if t_fail < r2 | t_fail > r3 | t_pass < r4 | t_pass > r5 | f2 < 0 | f4 < 0
    echo "phase_ok low from $&t_fail to $&t_pass s, ref rising at $&r2 $&r3 $&r4 $&r5 s"
    let bad = 1
  end
  let hold[2 * side] = 1e12 * (t_fail - f2)
  let hold[2 * side + 1] = 1e12 * (t_pass - f4)
  let side = side + 1
end
alterparam hold_ref = 0

* The remaining runs read phase_ok at 13 ns, after the samples of cycles 0 and 1 (ref falling at
* 4.4 and 10.8 ns, up to 0.8 ns later when fb leads). A level between 10% and 90% of the supply
* fails the bench.

* en low throughout
alterparam ten = 1
reset
tran 10p 13.1n
let high = 2
meas tran high max v(phase_ok) from=0.5n to=13.1n
if high > 0.1 * supply | high < -0.1
  echo "phase_ok not low with en low: $&high V"
  let bad = 1
end
alterparam ten = 0.3n

* lead thresholds, ref leading (fb lag positive), then fb leading
* The widest lead must fail, then the bracket halves at each run.
let side = 0
foreach sign 1 -1
  let lo = 0
  let hi = widest
  let k = -1
  while k < steps
    if k < 0
      let mid = hi
    else
      let mid = (lo + hi) / 2
    end
    let lagnow = $sign * mid
    alterparam lag = $&lagnow
    reset
    tran 10p 13.1n
    let level = -1
    meas tran level find v(phase_ok) at=13n
    if level > 0.9 * supply
      if k < 0
        echo "phase_ok high at a lead of $&mid s"
        let bad = 1
      end
      let lo = mid
    else
      if level < 0.1 * supply & level > -0.1
        let hi = mid
      else
        echo "phase_ok undecided at a lead of $&mid s: $&level V"
        let bad = 1
      end
    end
    let k = k + 1
  end
  let lead[side] = 1e12 * (lo + hi) / 2
  let side = side + 1
end

setplot const
let threshold_ref_ps = lead[0]
let threshold_fb_ps = lead[1]
let fall_ref_lead_ps = hold[0]
let rise_ref_lead_ps = hold[1]
let fall_fb_lead_ps = hold[2]
let rise_fb_lead_ps = hold[3]
if bad = 0
  echo "threshold_ref_ps = $&threshold_ref_ps"
  echo "threshold_fb_ps = $&threshold_fb_ps"
  echo "fall_ref_lead_ps = $&fall_ref_lead_ps"
  echo "rise_ref_lead_ps = $&rise_ref_lead_ps"
  echo "fall_fb_lead_ps = $&fall_fb_lead_ps"
  echo "rise_fb_lead_ps = $&rise_fb_lead_ps"
else
  echo "phase_test measures failed"
end
.endc
.end
