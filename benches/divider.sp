fb_divider from a tank stand-in, 5.000 GHz and the band edges
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/cml_div2.spice
.include ../circuits/cml_to_cmos.spice
.include ../circuits/tspc_div2.spice
.include ../circuits/fb_divider.spice
* vdd comes from the corner's header
.param fin=5e9 amp=0.35 acm=0.1
.options method=trap

vdd vdd 0 {vdd}

* bias block on a supply of its own
* The second copy of the chain takes the ib_buf unit, which is the same mirror as ib_cml.
vddb vddb 0 {vdd}
vpd pd 0 0
xbias vddb 0 pd ib_cp ib_vco ib ibs vref_mid vbank bias

* tank stand-in, second harmonic on the common mode
vcm cm 0 sin({vdd} {acm} {2*fin} 0 0 0)
vsrcp srcp cm sin(0 {amp} {fin} 0 0 0) ac 0.5
vsrcn srcn cm sin(0 {amp} {fin} 0 0 180) ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50
rsrcps srcp inps 50
rsrcns srcn inns 50

* chain under test
xdiv vdd 0 inp inn ib fb fb_divider
xload fb 0 cparasitic c=5f  $ detector input buffer

* the same chain split over three supplies for the block currents
vcml vdd_cml 0 {vdd}
vconv vdd_conv 0 {vdd}
vtspc vdd_tspc 0 {vdd}
xcml vdd_cml 0 inps inns d2p d2n ibs cml_div2
xconv vdd_conv 0 d2p d2n c1 ibs cml_to_cmos
xt1 vdd_tspc 0 c1 q1 q1b tspc_div2
xt2 vdd_tspc 0 q1 q2 q2b tspc_div2
xt3 vdd_tspc 0 q2 q3 q3b tspc_div2
xt4 vdd_tspc 0 q3 fbs q4b tspc_div2
xcwp inps 0 cparasitic c=8f  $ as in fb_divider
xcwn inns 0 cparasitic c=8f
xcw2p d2p 0 cparasitic c=2f
xcw2n d2n 0 cparasitic c=2f
xcw3 c1 0 cparasitic c=2f
xcw4 q1 0 cparasitic c=1f
xcw5 q2 0 cparasitic c=1f
xcw6 q3 0 cparasitic c=1f
xcw7 fbs 0 cparasitic c=10f
xloads fbs 0 cparasitic c=5f

* start state, the next rising input crossing ripples through to a rising fb
* the converter's coupling cap starts at its running charge (x at its mean, g at the inverter threshold),
* otherwise the first fb period slips by up to seven input cycles
.ic v(xdiv.xcml.mp)={vdd} v(xdiv.xcml.mn)={vdd-0.4} v(xdiv.d2p)={vdd-0.4} v(xdiv.d2n)={vdd}
+ v(xdiv.q1b)={vdd} v(xdiv.q2b)={vdd} v(xdiv.q3b)={vdd} v(xdiv.q4b)={vdd}
+ v(xdiv.xt1.a)=0 v(xdiv.xt2.a)=0 v(xdiv.xt3.a)=0 v(xdiv.xt4.a)=0
+ v(xdiv.xt1.b)={vdd} v(xdiv.xt2.b)={vdd} v(xdiv.xt3.b)={vdd} v(xdiv.xt4.b)={vdd}
+ v(xdiv.xconv.x)={0.57*vdd} v(xdiv.xconv.g)={0.5*vdd}
.ic v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(d2p)={vdd-0.4} v(d2n)={vdd}
+ v(q1b)={vdd} v(q2b)={vdd} v(q3b)={vdd} v(q4b)={vdd}
+ v(xt1.a)=0 v(xt2.a)=0 v(xt3.a)=0 v(xt4.a)=0
+ v(xt1.b)={vdd} v(xt2.b)={vdd} v(xt3.b)={vdd} v(xt4.b)={vdd}
+ v(xconv.x)={0.57*vdd} v(xconv.g)={0.5*vdd}

* the whole start state as a guess for the ac operating point, where the latches would otherwise
* balance and the bias block's core does not converge
.nodeset v(xdiv.xcml.mp)={vdd} v(xdiv.xcml.mn)={vdd-0.4} v(xdiv.d2p)={vdd-0.4} v(xdiv.d2n)={vdd}
+ v(xdiv.q1b)={vdd} v(xdiv.q2b)={vdd} v(xdiv.q3b)={vdd} v(xdiv.q4b)={vdd}
+ v(xdiv.xt1.a)=0 v(xdiv.xt2.a)=0 v(xdiv.xt3.a)=0 v(xdiv.xt4.a)=0
+ v(xdiv.xt1.b)={vdd} v(xdiv.xt2.b)={vdd} v(xdiv.xt3.b)={vdd} v(xdiv.xt4.b)={vdd}
+ v(xdiv.xconv.x)={0.57*vdd} v(xdiv.xconv.g)={0.5*vdd}
.nodeset v(xcml.mp)={vdd} v(xcml.mn)={vdd-0.4} v(d2p)={vdd-0.4} v(d2n)={vdd}
+ v(q1b)={vdd} v(q2b)={vdd} v(q3b)={vdd} v(q4b)={vdd}
+ v(xt1.a)=0 v(xt2.a)=0 v(xt3.a)=0 v(xt4.a)=0
+ v(xt1.b)={vdd} v(xt2.b)={vdd} v(xt3.b)={vdd} v(xt4.b)={vdd}
+ v(xconv.x)={0.57*vdd} v(xconv.g)={0.5*vdd}

.control
set num_threads=1
let bad = 0
let sensitivity = vector(8)
let band_ghz = 4.3 + 0.2 * vector(8)

* sweep state, made before the first analysis so that it outlives each run's plot
let k = 0
let trial = 0
let amp_try = 0
let amp_pass = 0
let amp_fail = 0

* input capacitance per side at 5 GHz, wiring included
* The operating point of bias block and chain does not converge at the slow corner without a
* 100 Mohm shunt on every node. The reset before each transient run drops it again.
option rshunt=1e8
ac lin 1 5G 5G
let cin_ff = 1e15 * imag((v(srcp) - v(inp)) / 50 / v(inp)) / (2 * pi * 5e9)
print cin_ff

* full runs at 5.000 GHz and at the band edges
foreach f 5.00e9 5.45e9 4.55e9
  alterparam fin=$f
  alterparam amp=0.35
  reset
  let tstep = 1 / (50 * $f)
  let tstop = 2e-9 + 64 / $f
  tran $&tstep $&tstop 0 $&tstep
  let vmid = v(vdd)[0] / 2
  let tin = 1 / $f
  let vin = v(inp) - v(inn)
  let vd2 = v(xdiv.d2p) - v(xdiv.d2n)

  * fb period, second cycle, since the first edge comes from the start state
  let t_fb1 = -1
  let t_fb2 = -1
  let t_fb3 = -1
  meas tran t_fb1 when v(fb)=$&vmid rise=1
  meas tran t_fb2 when v(fb)=$&vmid rise=2
  meas tran t_fb3 when v(fb)=$&vmid rise=3
  let ratio = (t_fb3 - t_fb2) / tin
  let fb_freq_mhz = 1e-6 / (t_fb3 - t_fb2)

  * delay, walking back from the third fb edge to the input crossing that caused it
  let t_q3 = -1
  let t_q2 = -1
  let t_q1 = -1
  let t_c1 = -1
  let t_d2 = -1
  let t_in = -1
  let search = t_fb3 - 16 * tin + 5p
  meas tran t_q3 when v(xdiv.q3)=$&vmid rise=1 td=$&search
  let search = t_q3 - 8 * tin + 5p
  meas tran t_q2 when v(xdiv.q2)=$&vmid rise=1 td=$&search
  let search = t_q2 - 4 * tin + 5p
  meas tran t_q1 when v(xdiv.q1)=$&vmid rise=1 td=$&search
  let search = t_q1 - 2 * tin + 5p
  meas tran t_c1 when v(xdiv.c1)=$&vmid rise=1 td=$&search
  let search = t_c1 - 2 * tin + 5p
  meas tran t_d2 when vd2=0 rise=1 td=$&search
  let search = t_d2 - tin + 5p
  meas tran t_in when vin=0 rise=1 td=$&search
  let delay_ps = 1e12 * (t_fb3 - t_in)

  * converter duty cycle, one period after the third fb edge
  let t_r1 = -1
  let t_f1 = -1
  let t_r2 = -1
  meas tran t_r1 when v(xdiv.c1)=$&vmid rise=1 td=$&t_fb3
  meas tran t_f1 when v(xdiv.c1)=$&vmid fall=1 td=$&t_r1
  meas tran t_r2 when v(xdiv.c1)=$&vmid rise=1 td=$&t_f1
  let duty_pct = 100 * (t_f1 - t_r1) / (t_r2 - t_r1)

  * supply currents over two fb periods of the split chain
  let t_s1 = -1
  let t_s3 = -1
  meas tran t_s1 when v(fbs)=$&vmid rise=1
  meas tran t_s3 when v(fbs)=$&vmid rise=3
  let i_div = 1
  let i_cml = 1
  let i_conv = 1
  let i_tspc = 1
  meas tran i_div avg i(vdd) from=$&t_fb1 to=$&t_fb3
  meas tran i_cml avg i(vcml) from=$&t_s1 to=$&t_s3
  meas tran i_conv avg i(vconv) from=$&t_s1 to=$&t_s3
  meas tran i_tspc avg i(vtspc) from=$&t_s1 to=$&t_s3
  let i_cml_div2_ma = -1e3 * i_cml
  let i_cml_to_cmos_ma = -1e3 * i_conv
  let p_tspc_mw = -1e3 * i_tspc * v(vdd)[0]
  let i_fb_divider_ma = -1e3 * i_div


  if t_fb1 < 0 | t_fb2 < 0 | t_fb3 < 0 | t_q3 < 0 | t_q2 < 0 | t_q1 < 0 | t_c1 < 0 | t_d2 < 0 | t_in < 0
    echo divider failed at $f Hz
  else
    if t_r1 < 0 | t_f1 < 0 | t_r2 < 0 | t_s1 < 0 | t_s3 < 0 | i_div > 0 | i_cml > 0 | i_conv > 0 | i_tspc > 0
      echo divider failed at $f Hz
    else
      if $f = 5.00e9
        let fb_first_ns = 1e9 * t_fb1
        let ratio_first = (t_fb2 - t_fb1) / tin
        print fb_freq_mhz ratio delay_ps fb_first_ns ratio_first duty_pct
        print i_cml_div2_ma i_cml_to_cmos_ma p_tspc_mw i_fb_divider_ma
      end
      if $f = 5.45e9
        let fb_freq_hi_mhz = fb_freq_mhz
        let ratio_hi = ratio
        let delay_hi_ps = delay_ps
        let duty_hi_pct = duty_pct
        print fb_freq_hi_mhz ratio_hi delay_hi_ps duty_hi_pct
      end
      if $f = 4.55e9
        let fb_freq_lo_mhz = fb_freq_mhz
        let ratio_lo = ratio
        let delay_lo_ps = delay_ps
        let duty_lo_pct = duty_pct
        print fb_freq_lo_mhz ratio_lo delay_lo_ps duty_lo_pct
      end
    end
  end
end

* a sweep run passes when fb has three rising edges and its second period is 32 input periods
* edges are counted before any measure, so that a failing run leaves no failed measure behind

* sensitivity over the band, peak differential input
* Each frequency is bisected six times between 0.025 and 0.25 V peak a side, and the least passing
* amplitude is kept, which reads at most 7 mV high. When no trial passes, a last run at 0.25 V
* must pass, or the sweep fails.
let k = 0
foreach f 4.3e9 4.5e9 4.7e9 4.9e9 5.1e9 5.3e9 5.5e9 5.7e9
  let amp_pass = 0.25
  let amp_fail = 0.025
  let trial = 0
  while trial <= 6
    let amp_try = (amp_pass + amp_fail) / 2
    if trial = 6
      if amp_pass < 0.25
        break
      end
      let amp_try = amp_pass
    end
    alterparam fin=$f
    alterparam amp=$&amp_try
    reset
    let tstep = 1 / (50 * $f)
    let tstop = 2e-9 + 64 / $f
    tran $&tstep $&tstop 0 $&tstep
    let vmid = v(vdd)[0] / 2
    let high = v(fb) gt vmid
    let points = length(high)
    let rises = mean((high[1,points-1] - high[0,points-2]) gt 0) * (points - 1)
    let passed = 0
    if rises >= 3
      let t_fb2 = -1
      let t_fb3 = -1
      meas tran t_fb2 when v(fb)=$&vmid rise=2
      meas tran t_fb3 when v(fb)=$&vmid rise=3
      if t_fb2 > 0 & abs((t_fb3 - t_fb2) * $f - 32) < 0.01
        let passed = 1
      end
    end
    if trial = 6 & passed = 0
      let bad = 1
    end
    if passed = 1
      let amp_pass = amp_try
    else
      let amp_fail = amp_try
    end
    let trial = trial + 1
  end
  let sensitivity[k] = 2e3 * amp_pass
  let k = k + 1
end

* worst point of the band, the first of equal ones
let worst = 0
let index = 1
while index < 8
  if sensitivity[index] > sensitivity[worst]
    let worst = index
  end
  let index = index + 1
end
let sensitivity_mv = sensitivity[worst]
let sensitivity_ghz = band_ghz[worst]
if bad = 0 & vecmin(sensitivity) > 0
  let index = 0
  foreach label 4p3 4p5 4p7 4p9 5p1 5p3 5p5 5p7
    let value = sensitivity[index]
    echo "sensitivity_mv_at_$label = $&value"
    let index = index + 1
  end
  echo "sensitivity_mv = $&sensitivity_mv"
  echo "sensitivity_ghz = $&sensitivity_ghz"
else
  echo "divider sensitivity failed"
end

* top input frequency at 0.7 V peak differential
set highest = 0
foreach f 6.5e9 7.5e9 8.5e9 9.5e9 10.5e9
  alterparam fin=$f
  alterparam amp=0.35
  reset
  let tstep = 1 / (50 * $f)
  let tstop = 2e-9 + 64 / $f
  tran $&tstep $&tstop 0 $&tstep
  let vmid = v(vdd)[0] / 2
  let high = v(fb) gt vmid
  let points = length(high)
  let rises = mean((high[1,points-1] - high[0,points-2]) gt 0) * (points - 1)
  let passed = 0
  if rises >= 3
    meas tran t_fb2 when v(fb)=$&vmid rise=2
    meas tran t_fb3 when v(fb)=$&vmid rise=3
    if abs((t_fb3 - t_fb2) * $f - 32) < 0.01
      let passed = 1
    end
  end
  if passed = 0
    break
  end
  set highest = $f
end
let fmax_ghz = $highest / 1e9
if fmax_ghz > 0
  print fmax_ghz
end
.endc
.end
