oscillator assembly: start-up margin, amplitude, gain on the lock bands, alignment and oxide stress
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/vco_core.spice
.include ../circuits/tank_banks.spice
.include ../circuits/varactor.spice
.include ../circuits/coil_diff.spice
.include ../circuits/coil_cm.spice
.include ../circuits/cm_decap.spice
.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include ../circuits/cml_buffer.spice

* vdd is the corner's own parameter: a .param vdd here would override it
* chgtol below the default keeps the nqs varactor model from a time-step collapse in the first cycle
.options method=trap chgtol=1e-16

* supply through 0.5 nH and 0.2 ohm of package and grid
vdd sup 0 {vdd}
lsup sup sup1 0.5n
rsup sup1 vdd 0.2

* bias block, as at the top level
vpdbias pdbias 0 0
xbias vdd 0 pdbias ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias

vtune vtune vstep 0.6

* tune points of the settled run on each candidate band, 20 ns each after 800 ns at 0.6 V
* Every other transient of the deck ends long before the first step, so it sees vtune alone.
vstep vstep 0 pwl(0 0 800n 0 800.1n -0.25 820n -0.25 820.1n -0.15 840n -0.15 840.1n -0.05 860n -0.05
+ 860.1n 0.05 880n 0.05 880.1n 0.15 900n 0.15 900.1n 0.25 920n 0.25)

vpd pd 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* the oscillator draws through its own meter, because the input stages share vdd
vmeter vdd vddosc 0
xvco vddosc 0 outp outn vtune ib_vco pd vbank b0 b1 b2 b3 b4 vco

* divider input stage as in the divider chain
xdiv vdd 0 outp outn d2p d2n ib_cml cml_div2
xcwp outp 0 cparasitic c=8f  $ 80 um from the tank taps to the divider
xcwn outn 0 cparasitic c=8f  $ 80 um from the tank taps to the divider
xld2p d2p 0 cparasitic c=10f  $ converter input pair and 20 um of wire
xld2n d2n 0 cparasitic c=10f  $ converter input pair and 20 um of wire

* output buffer into the serializer clock load
xbuf vdd 0 outp outn clkp clkn ib_buf cml_buffer
xlclkp clkp 0 cparasitic c=90f  $ serializer clock pins and 150 um of top metal
xlclkn clkn 0 cparasitic c=90f  $ serializer clock pins and 150 um of top metal

* ac probes, open in the transient: 1 A common mode into each side and 1 A differential
iip 0 outp dc 0 ac 1
iin 0 outn dc 0 ac 1
idp 0 outp dc 0 ac 1
idn outn 0 dc 0 ac 1

* start at full amplitude: 50 mV across the tank puts about 17 mA in the coil, enough energy for one swing
.ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}

.control
set num_threads=1
let vsup = @vdd[dc]
set failed = 0
set oxpair = 0
set oxvar = 0
set oxbank = 0
set oxfailed = 0
set ampmax = 0

* per-code results, made before the first analysis so that every plot sees them
let margin = vector(32)
let fscan = vector(32)
let ascan = vector(32)
let iscan = vector(32)
let candidate = vector(32)*0
let fsweep = vector(6)
let asweep = vector(6)
let code = 0
let k = 0
let j = 0
let full = 0
let nlock = 0
let gmin = 1e9
let gmax = -1e9
let alockmin = 1e9
let alockmax = -1e9
let mlock = 1e9
let stepmax = 0
let step = 0
let bestcode = -1
let bestv = -1
let bestdist = 1e9
let v5 = -1
let drift = vector(32)
let settled = vector(32)*0
let driftmax = -1

* settled runs, as set by vstep: drift windows of 80 ns ending 100 ns apart, samples kept from 600 ns
let tsettle = 800n
let tplateau = 20n
let tstop = 920n
let trecord = 600n
let twindow = vector(4)
let twindow[0] = 620n
let twindow[1] = 700n
let twindow[2] = 720n
let twindow[3] = 800n

* every ac run comes before the first transient, because ngspice keeps the
* coupled coil's integration state and returns a wrong operating point after one

* start-up margin at every code, pair conductance against the tank loss
let code = 0
while code < 32
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  ac lin 201 4e9 6e9
  let yr = real(1/(v(outp) - v(outn)))
  let yi = imag(1/(v(outp) - v(outn)))
  let gon = 1e3
  meas ac gon find yr when yi=0
  set gon = "$&gon"
  alter vpd dc = vsup
  ac lin 201 4e9 6e9
  let yr = real(1/(v(outp) - v(outn)))
  let yi = imag(1/(v(outp) - v(outn)))
  let goff = -1
  meas ac goff find yr when yi=0
  alter vpd dc = 0
  if goff > 0 & $gon < 1e2
    let margin[code] = 1 - $gon/goff
  else
    echo "error: no tank resonance in the small-signal run at code $&code"
    set failed = 1
    let margin[code] = -1
  end
  destroy all
  let code = code + 1
end
if $failed = 0
  let m0 = margin[0]
  let m31 = margin[31]
  let mall = vecmin(margin)
  echo "startup_margin_c0 = $&m0"
  echo "startup_margin_c31 = $&m31"
  echo "startup_margin_min = $&mall"
end

* common-mode resonance at the quiescent point, core on
foreach tcode 0 15 31
  let code = $tcode
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  ac lin 2001 7e9 13e9
  let pz = ph(v(outp) + v(outn))
  let fcm = -1
  meas ac fcm when pz=0
  set fcm_c{$tcode} = "$&fcm"
  destroy all
end

* amplitude and frequency at vtune 0.6 V on every code, 7 ns from the start-up kick
alter vtune dc = 0.6
let code = 0
while code < 32
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  tran 4p 7n 0 4p
  let vd = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  let amp = -1
  meas tran t1 when vd=0 rise=1 td=3n
  meas tran t2 when vd=0 rise=11 td=3n
  meas tran amp max vd from=4n to=7n
  let isup = 0
  meas tran isup avg i(vmeter) from=4n to=7n
  if t1 > 0 & t2 > t1 & amp > 0
    let fscan[code] = 10/(t2 - t1)/1e9
    let ascan[code] = amp
    let iscan[code] = isup
  else
    echo "error: no oscillation at code $&code, vtune 060"
    set failed = 1
    let fscan[code] = 0
  end

  * oxide across the pair and the outer bank switches
  * the first nanoseconds are left out, because the nqs varactor model starts with a spike of its own
  let late = time gt 2n
  let gsp = abs(v(outn) - v(xvco.xcore.tail))
  let gsn = abs(v(outp) - v(xvco.xcore.tail))
  let gdx = abs(vd)
  let bda = abs(v(b4) - v(xvco.xbanks.da4))
  let bdb = abs(v(b4) - v(xvco.xbanks.db4))
  let bcp = abs(v(b4) - v(xvco.xbanks.cp4))
  let bda0 = abs(v(b0) - v(xvco.xbanks.da0))
  let bcp0 = abs(v(b0) - v(xvco.xbanks.cp0))
  * a node missing from the netlist leaves its maximum at -1, which fails the oxide figures
  foreach m m1 m2 m3 m6 m7 m8 m9 m10
    let $m = -1
  end
  let m1 = vecmax(gsp*late)
  let m2 = vecmax(gsn*late)
  let m3 = vecmax(gdx*late)
  let m6 = vecmax(bda*late)
  let m7 = vecmax(bdb*late)
  let m8 = vecmax(bcp*late)
  let m9 = vecmax(bda0*late)
  let m10 = vecmax(bcp0*late)
  foreach m m1 m2 m3 m6 m7 m8 m9 m10
    if $m < 0
      set oxfailed = 1
    end
  end
  if m1 > $oxpair
    set oxpair = "$&m1"
  end
  if m2 > $oxpair
    set oxpair = "$&m2"
  end
  if m3 > $oxpair
    set oxpair = "$&m3"
  end
  if m6 > $oxbank
    set oxbank = "$&m6"
  end
  if m7 > $oxbank
    set oxbank = "$&m7"
  end
  if m8 > $oxbank
    set oxbank = "$&m8"
  end
  if m9 > $oxbank
    set oxbank = "$&m9"
  end
  if m10 > $oxbank
    set oxbank = "$&m10"
  end
  if amp > $ampmax
    set ampmax = "$&amp"
  end

  * keep one transient in memory at a time
  destroy all
  let code = code + 1
end
if $failed = 0
  let amin = vecmin(ascan)
  echo "amp_min_vpk = $&amin"
end

* candidate lock bands: every code within 40 MHz of 5 GHz at vtune 0.6 V
* (the window adds about 30 MHz either side), the table codes are measured anyway
set candidates = ( )
let code = 0
while code < 32
  if abs(fscan[code] - 5) < 0.04
    let candidate[code] = 1
    if code <> 0 & code <> 15 & code <> 31
      set candidates = ( $candidates $&code )
    end
  end
  let code = code + 1
end

* tune window at the table codes, 10 ns at each window edge from the start-up kick, and across the
* window at the candidates in one settled run each
foreach tcode 0 15 31 $candidates
  let code = $tcode
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  let full = candidate[code]
  let k = 0
  while k < 6
    let fsweep[k] = 0
    let k = k + 1
  end

  * run 0 is the settled run, the others start from the kick at one window edge
  foreach run 0 035 085
    set skip = 0
    if full > 0 & $run > 0
      set skip = 1
    end
    if full = 0 & $run = 0
      set skip = 1
    end
    if $skip = 0
      if $run = 0
        alter vtune dc = 0.6
        tran 4p $&tstop $&trecord 4p
      else
        let vt = $run/100
        alter vtune dc = vt
        tran 4p 10n 0 4p
      end
      let vd = v(outp) - v(outn)

      * periods of the settled run, a least-squares fit to the rising crossings of each window:
      * the two drift windows, then the last 6.5 ns of every tune point
      * The crossings are interpolated here from the samples, because meas keeps 7 digits of a
      * time, which is 0.1 ps at 800 ns and would move a tune point by 0.1 MHz.
      if $run = 0
        let size = length(vd) - 1
        let va = vd[0,size - 1]
        let vb = vd[1,size]
        let ta = time[0,size - 1]
        let tb = time[1,size]
        let rising = (va lt 0)*(vb ge 0)
        let tc = ta - va*(tb - ta)/(vb - va + 1 - rising)
        let wfrom = vector(8)
        let wto = vector(8)
        let wfreq = vector(8)*0
        let wtime = vector(8)
        let wfrom[0] = twindow[0]
        let wto[0] = twindow[1]
        let wfrom[1] = twindow[2]
        let wto[1] = twindow[3]
        let w = 2
        while w < 8
          let wto[w] = tsettle + (w - 1)*tplateau
          let wfrom[w] = wto[w] - 6.5n
          let w = w + 1
        end
        let w = 0
        while w < 8
          let inside = rising*(tc gt wfrom[w])*(tc lt wto[w])
          let count = mean(inside)*size
          if count > 20
            let first = vecmin(tc*inside + 1 - inside)
            let last = vecmax(tc*inside)
            let cycle = floor((tc - first)/((last - first)/(count - 1)) + 0.5)*inside
            let tmean = mean(tc*inside)*size/count
            let cmean = mean(cycle)*size/count
            let slope = mean(inside*(cycle - cmean)*(tc - tmean))/mean(inside*(cycle - cmean)^2)
            let wfreq[w] = 1/slope/1e9
            let wtime[w] = tmean
          end
          let w = w + 1
        end

        * drift between the two windows
        if wfreq[0] > 0 & wfreq[1] > 0
          let dr = (wfreq[1] - wfreq[0])*1e3/((wtime[1] - wtime[0])*1e6)
          let drift[code] = dr
          let settled[code] = 1
          echo "drift_c{$tcode}_mhz_per_us = $&dr"
        else
          echo "error: no oscillation in the drift windows at code $tcode"
          set failed = 1
        end
      end

      * oxide across the pair, the varactor and the outer bank switches
      let late = time gt 2n
      let gsp = abs(v(outn) - v(xvco.xcore.tail))
      let gsn = abs(v(outp) - v(xvco.xcore.tail))
      let gdx = abs(vd)
      let vga = abs(v(xvco.xvar.ga) - v(xvco.xvar.com))
      let vgb = abs(v(xvco.xvar.gb) - v(xvco.xvar.com))
      let vgc = abs(v(xvco.xvar.vc) - v(xvco.xvar.gc))
      let vgd = abs(v(xvco.xvar.vc) - v(xvco.xvar.gd))
      let bda = abs(v(b4) - v(xvco.xbanks.da4))
      let bdb = abs(v(b4) - v(xvco.xbanks.db4))
      let bcp = abs(v(b4) - v(xvco.xbanks.cp4))
      let bda0 = abs(v(b0) - v(xvco.xbanks.da0))
      let bcp0 = abs(v(b0) - v(xvco.xbanks.cp0))
      foreach m m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12
        let $m = -1
      end
      let m1 = vecmax(gsp*late)
      let m2 = vecmax(gsn*late)
      let m3 = vecmax(gdx*late)
      let m4 = vecmax(vga*late)
      let m5 = vecmax(vgb*late)
      let m11 = vecmax(vgc*late)
      let m12 = vecmax(vgd*late)
      let m6 = vecmax(bda*late)
      let m7 = vecmax(bdb*late)
      let m8 = vecmax(bcp*late)
      let m9 = vecmax(bda0*late)
      let m10 = vecmax(bcp0*late)
      foreach m m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12
        if $m < 0
          set oxfailed = 1
        end
      end
      if m1 > $oxpair
        set oxpair = "$&m1"
      end
      if m2 > $oxpair
        set oxpair = "$&m2"
      end
      if m3 > $oxpair
        set oxpair = "$&m3"
      end
      if m4 > $oxvar
        set oxvar = "$&m4"
      end
      if m5 > $oxvar
        set oxvar = "$&m5"
      end
      if m11 > $oxvar
        set oxvar = "$&m11"
      end
      if m12 > $oxvar
        set oxvar = "$&m12"
      end
      if m6 > $oxbank
        set oxbank = "$&m6"
      end
      if m7 > $oxbank
        set oxbank = "$&m7"
      end
      if m8 > $oxbank
        set oxbank = "$&m8"
      end
      if m9 > $oxbank
        set oxbank = "$&m9"
      end
      if m10 > $oxbank
        set oxbank = "$&m10"
      end

      * frequency and amplitude at each tune point, after the start-up kick or late in its step
      foreach tag 035 045 055 065 075 085
        set measured = 1
        if $run > 0 & $tag <> $run
          set measured = 0
        end
        if $measured = 1
          let k = floor(($tag/100 - 0.35)*10 + 0.5)
          let f = -1
          let amp = -1
          if $run = 0
            let tto = tsettle + (k + 1)*tplateau
            let tfrom = tto - 6n
            meas tran amp max vd from=$&tfrom to=$&tto
            let f = wfreq[k + 2]
          else
            let t1 = -1
            let t2 = -1
            meas tran t1 when vd=0 rise=1 td=3.5n
            meas tran t2 when vd=0 rise=25 td=3.5n
            meas tran amp max vd from=4n to=10n
            if t1 > 0 & t2 > t1
              let f = 24/(t2 - t1)/1e9
            end
          end
          if amp > $ampmax
            set ampmax = "$&amp"
          end

          if f > 0 & amp > 0
            let fsweep[k] = f
            let asweep[k] = amp
            echo "f_c{$tcode}_v{$tag}_ghz = $&f"
            set edge = 0
            if $tag = 035 | $tag = 085
              set edge = 1
            end
            if $tcode = 0 | $tcode = 15 | $tcode = 31
              if $edge = 1
                set fcm = $fcm_c0
                if $tcode = 15
                  set fcm = $fcm_c15
                end
                if $tcode = 31
                  set fcm = $fcm_c31
                end
                if $fcm > 0
                  let align = ($fcm/(2e9*f) - 1)*100
                  echo "align_c{$tcode}_v{$tag}_pct = $&align"
                else
                  echo "error: no common-mode resonance at code $tcode"
                  set failed = 1
                end
              end
            end
          else
            echo "error: no oscillation at code $tcode, vtune $tag"
            set failed = 1
          end
        end
      end
      destroy all
    end
  end

  * a lock band reaches 5 GHz inside the window
  if full > 0 & fsweep[0] > 0 & fsweep[5] > 0
    if fsweep[0] <= 5 & fsweep[5] >= 5
      let nlock = nlock + 1
      let slopes = (fsweep[1,5] - fsweep[0,4])/0.1*1e3
      if vecmin(slopes) < gmin
        let gmin = vecmin(slopes)
      end
      if vecmax(slopes) > gmax
        let gmax = vecmax(slopes)
      end
      if vecmin(asweep) < alockmin
        let alockmin = vecmin(asweep)
      end
      if vecmax(asweep) > alockmax
        let alockmax = vecmax(asweep)
      end
      if margin[code] < mlock
        let mlock = margin[code]
      end
      if settled[code] > 0 & abs(drift[code]) > driftmax
        let driftmax = abs(drift[code])
      end

      * band step to either neighbour at vtune 0.6 V
      if code > 0
        let step = abs(fscan[code] - fscan[code - 1])*1e3
        if step > stepmax
          let stepmax = step
        end
      end
      if code < 31
        let step = abs(fscan[code + 1] - fscan[code])*1e3
        if step > stepmax
          let stepmax = step
        end
      end

      * tune voltage at 5 GHz, for the band nearest the window centre
      let j = 0
      while j < 5
        if fsweep[j] <= 5 & fsweep[j + 1] >= 5
          let v5 = 0.35 + 0.1*j + 0.1*(5 - fsweep[j])/(fsweep[j + 1] - fsweep[j])
          if abs(v5 - 0.6) < bestdist
            let bestdist = abs(v5 - 0.6)
            let bestcode = code
            let bestv = v5
          end
        end
        let j = j + 1
      end
    end
  end
end

if $failed = 0
  if nlock > 0
    let ima = iscan[bestcode]*1e3
    let ratio = gmin*0.5/stepmax
    echo "lock_bands = $&nlock"
    echo "lock_code = $&bestcode"
    echo "lock_vtune_v = $&bestv"
    echo "gain_min_mhz_per_v = $&gmin"
    echo "gain_max_mhz_per_v = $&gmax"
    echo "band_step_mhz = $&stepmax"
    echo "window_over_step = $&ratio"
    echo "startup_margin_lock = $&mlock"
    echo "amp_lock_min_vpk = $&alockmin"
    echo "amp_lock_max_vpk = $&alockmax"
    echo "i_core_ma = $&ima"
    if driftmax >= 0
      echo "drift_mhz_per_us = $&driftmax"
    else
      echo "error: no settled run on a lock band"
    end
  else
    echo "error: no band reaches 5 GHz inside the window"
  end
end

* tuning voltage at either rail, for the varactor oxide, at the top band where the swing is largest
let code = 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
foreach vt 0 $&vsup
  alter vtune dc = $vt
  tran 4p 6n 0 4p
  let late = time gt 2n
  let vga = abs(v(xvco.xvar.ga) - v(xvco.xvar.com))
  let vgb = abs(v(xvco.xvar.gb) - v(xvco.xvar.com))
  let vgc = abs(v(xvco.xvar.vc) - v(xvco.xvar.gc))
  let vgd = abs(v(xvco.xvar.vc) - v(xvco.xvar.gd))
  foreach m m4 m5 m11 m12
    let $m = -1
  end
  let m4 = vecmax(vga*late)
  let m5 = vecmax(vgb*late)
  let m11 = vecmax(vgc*late)
  let m12 = vecmax(vgd*late)
  foreach m m4 m5 m11 m12
    if $m < 0
      set oxfailed = 1
    end
  end
  if m4 > $oxvar
    set oxvar = "$&m4"
  end
  if m5 > $oxvar
    set oxvar = "$&m5"
  end
  if m11 > $oxvar
    set oxvar = "$&m11"
  end
  if m12 > $oxvar
    set oxvar = "$&m12"
  end
  destroy all
end

if $oxfailed = 0
  echo "oxide_pair_v = $oxpair"
  echo "oxide_var_v = $oxvar"
  echo "oxide_bank_v = $oxbank"
else
  echo "error: an oxide node is missing"
end
echo "amp_max_vpk = $ampmax"
.endc

.end
