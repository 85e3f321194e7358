oscillator assembly: frequency, amplitude, oxide stress, current and gain
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/vco_core.spice
.include ../circuits/tank_banks.spice
.include ../circuits/varactor.spice
.include ../circuits/coil_diff.spice
.include ../circuits/coil_cm.spice
.include ../circuits/cm_decap.spice
.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include ../circuits/cml_buffer.spice

.param vdd=1.2
* chgtol below the default keeps the nqs varactor model from a time-step collapse in the first cycle
.options method=trap chgtol=1e-16

* supply through 0.5 nH and 0.2 ohm of package and grid
vdd sup 0 {vdd}
lsup sup sup1 0.5n
rsup sup1 vdd 0.2

* unit bias reference, 50 uA into a diode-connected unit device
vbias bsup 0 {vdd}
ibias bsup ib 50u
xref ib ib 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

vtune vtune 0 0.6
vpd pd 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* the oscillator draws through its own meter, because the input stages share vdd
vmeter vdd vddosc 0
xvco vddosc 0 outp outn vtune ib pd b0 b1 b2 b3 b4 vco

* divider input stage as in the divider chain
xdiv vdd 0 outp outn d2p d2n ib cml_div2
xcwp outp 0 cparasitic c=8f  $ 80 um from the tank taps to the divider
xcwn outn 0 cparasitic c=8f  $ 80 um from the tank taps to the divider
xld2p d2p 0 cparasitic c=10f  $ converter input pair and 20 um of wire
xld2n d2n 0 cparasitic c=10f  $ converter input pair and 20 um of wire

* output buffer into the serializer clock load
xbuf vdd 0 outp outn clkp clkn ib cml_buffer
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
set preset = 13
set failed = 0
set oxpair = 0
set oxvar = 0
set oxbank = 0
set oxfailed = 0
set ampmin = 10
set ampmax = 0

* every ac run comes before the first transient, because ngspice keeps the
* coupled coil's integration state and returns a wrong operating point after one

* start-up margin at the preset code, pair conductance against the tank loss
let c = $preset
alter vb0 dc = vsup*(floor(c/1) - 2*floor(c/2))
alter vb1 dc = vsup*(floor(c/2) - 2*floor(c/4))
alter vb2 dc = vsup*(floor(c/4) - 2*floor(c/8))
alter vb3 dc = vsup*(floor(c/8) - 2*floor(c/16))
alter vb4 dc = vsup*(floor(c/16) - 2*floor(c/32))
ac lin 401 4e9 6e9
let yr = real(1/(v(outp) - v(outn)))
let yi = imag(1/(v(outp) - v(outn)))
let gon = 1
meas ac gon find yr when yi=0
set gon = "$&gon"
alter vpd dc = vsup
ac lin 401 4e9 6e9
let yr = real(1/(v(outp) - v(outn)))
let yi = imag(1/(v(outp) - v(outn)))
let goff = -1
meas ac goff find yr when yi=0
alter vpd dc = 0
if goff > 0 & $gon < 0
  let margin = 1 - $gon/goff
  echo "startup_margin = $&margin"
else
  echo "error: the pair does not cancel the tank loss"
  set failed = 1
end

* common-mode resonance at the quiescent point, core on
foreach code 0 15 31
  let c = $code
  alter vb0 dc = vsup*(floor(c/1) - 2*floor(c/2))
  alter vb1 dc = vsup*(floor(c/2) - 2*floor(c/4))
  alter vb2 dc = vsup*(floor(c/4) - 2*floor(c/8))
  alter vb3 dc = vsup*(floor(c/8) - 2*floor(c/16))
  alter vb4 dc = vsup*(floor(c/16) - 2*floor(c/32))
  ac lin 2001 7e9 13e9
  let pz = ph(v(outp) + v(outn))
  let fcm = -1
  meas ac fcm when pz=0
  if $code = 0
    set fcm_c0 = "$&fcm"
  end
  if $code = 15
    set fcm_c15 = "$&fcm"
  end
  if $code = 31
    set fcm_c31 = "$&fcm"
  end
end

* frequency at the window edges, gain at the preset code, amplitude and oxide stress
foreach code 0 $preset 15 31
  let c = $code
  alter vb0 dc = vsup*(floor(c/1) - 2*floor(c/2))
  alter vb1 dc = vsup*(floor(c/2) - 2*floor(c/4))
  alter vb2 dc = vsup*(floor(c/4) - 2*floor(c/8))
  alter vb3 dc = vsup*(floor(c/8) - 2*floor(c/16))
  alter vb4 dc = vsup*(floor(c/16) - 2*floor(c/32))
  set table = 1
  if $code = $preset
    set table = 0
  end
  set fcm = $fcm_c0
  if $code = 15
    set fcm = $fcm_c15
  end
  if $code = 31
    set fcm = $fcm_c31
  end

  * the table codes run at the window edges and the preset code around 0.6 V
  foreach tag 035 055 060 065 085
    set edge = 0
    if $tag = 035 | $tag = 085
      set edge = 1
    end
    if $edge = $table
      let vt = $tag/100
      alter vtune dc = vt
      tran 4p 20n 0 4p
      let vd = v(outp) - v(outn)
      let t1 = -1
      let t2 = -1
      meas tran t1 when vd=0 rise=1 td=8n
      meas tran t2 when vd=0 rise=51 td=8n
      meas tran amp max vd from=10n to=20n
      meas tran isup avg i(vmeter) from=10n to=20n

      * oxide across the pair, the varactor and the outer bank switches
      * the first nanoseconds are left out, because the nqs varactor model starts with a spike of its own
      let late = time gt 5n
      let gsp = abs(v(outn) - v(xvco.xcore.tail))
      let gsn = abs(v(outp) - v(xvco.xcore.tail))
      let gdx = abs(vd)
      let vgp = abs(v(xvco.xvar.gp) - v(xvco.xvar.com))
      let vgn = abs(v(xvco.xvar.gn) - v(xvco.xvar.com))
      let bda = abs(v(b4) - v(xvco.xbanks.da4))
      let bdb = abs(v(b4) - v(xvco.xbanks.db4))
      let bcp = abs(v(b4) - v(xvco.xbanks.cp4))
      let bda0 = abs(v(b0) - v(xvco.xbanks.da0))
      let bcp0 = abs(v(b0) - v(xvco.xbanks.cp0))
      * a node missing from the netlist leaves its maximum at -1, which fails the oxide figures
      foreach m m1 m2 m3 m4 m5 m6 m7 m8 m9 m10
        let $m = -1
      end
      let m1 = vecmax(gsp*late)
      let m2 = vecmax(gsn*late)
      let m3 = vecmax(gdx*late)
      let m4 = vecmax(vgp*late)
      let m5 = vecmax(vgn*late)
      let m6 = vecmax(bda*late)
      let m7 = vecmax(bdb*late)
      let m8 = vecmax(bcp*late)
      let m9 = vecmax(bda0*late)
      let m10 = vecmax(bcp0*late)
      foreach m m1 m2 m3 m4 m5 m6 m7 m8 m9 m10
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
      if amp < $ampmin
        set ampmin = "$&amp"
      end
      if amp > $ampmax
        set ampmax = "$&amp"
      end

      if t1 > 0 & t2 > t1
        let f = 50/(t2 - t1)/1e9
        set f_$tag = "$&f"
        if $table = 1
          echo "f_c{$code}_v{$tag}_ghz = $&f"
          set f_c{$code}_v{$tag} = "$&f"
          if $fcm > 0
            let align = ($fcm/(2e9*f) - 1)*100
            echo "align_c{$code}_v{$tag}_pct = $&align"
          else
            echo "error: no common-mode resonance at code $code"
            set failed = 1
          end
        end
        if $code = $preset & $tag = 060
          let ima = isup*1e3
          echo "f_preset_v060_ghz = $&f"
          echo "amp_vpk = $&amp"
          echo "i_core_ma = $&ima"
        end
      else
        echo "error: no oscillation at code $code, vtune $tag"
        set failed = 1
      end
    end
  end
end

* gain at the preset code
if $failed = 0
  let kvco = ($f_065 - $f_055)*1e4
  echo "kvco_mhz_per_v = $&kvco"
end

* band that reaches 5 GHz at this corner, from 1/f^2 linear in the code
if $failed = 0
  let x0 = 4/($f_c0_v035 + $f_c0_v085)^2
  let xp = 1/$f_060^2
  let x31 = 4/($f_c31_v035 + $f_c31_v085)^2
  let xt = 1/25
  if xt < xp
    let c = floor(0.5 + $preset*(xt - x0)/(xp - x0))
  else
    let c = floor(0.5 + $preset + (31 - $preset)*(xt - xp)/(x31 - xp))
  end
  echo "lock_code = $&c"
  alter vb0 dc = vsup*(floor(c/1) - 2*floor(c/2))
  alter vb1 dc = vsup*(floor(c/2) - 2*floor(c/4))
  alter vb2 dc = vsup*(floor(c/4) - 2*floor(c/8))
  alter vb3 dc = vsup*(floor(c/8) - 2*floor(c/16))
  alter vb4 dc = vsup*(floor(c/16) - 2*floor(c/32))
  foreach tag 055 060 065
    let vt = $tag/100
    alter vtune dc = vt
    tran 4p 20n 0 4p
    let vd = v(outp) - v(outn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 td=8n
    meas tran t2 when vd=0 rise=51 td=8n
    meas tran amp max vd from=10n to=20n
    if t1 > 0 & t2 > t1
      let f = 50/(t2 - t1)/1e9
      set g_$tag = "$&f"
      if $tag = 060
        echo "f_lock_v060_ghz = $&f"
        echo "amp_lock_vpk = $&amp"
      end
    else
      echo "error: no oscillation at the lock code, vtune $tag"
      set failed = 1
    end
  end
  if $failed = 0
    let klock = ($g_065 - $g_055)*1e4
    echo "kvco_lock_mhz_per_v = $&klock"
  end
end

* tuning voltage at either rail, for the varactor oxide, at the top band where the swing is largest
let c = 0
alter vb0 dc = vsup*(floor(c/1) - 2*floor(c/2))
alter vb1 dc = vsup*(floor(c/2) - 2*floor(c/4))
alter vb2 dc = vsup*(floor(c/4) - 2*floor(c/8))
alter vb3 dc = vsup*(floor(c/8) - 2*floor(c/16))
alter vb4 dc = vsup*(floor(c/16) - 2*floor(c/32))
foreach vt 0 $&vsup
  alter vtune dc = $vt
  tran 4p 20n 0 4p
  let late = time gt 5n
  let vgp = abs(v(xvco.xvar.gp) - v(xvco.xvar.com))
  let vgn = abs(v(xvco.xvar.gn) - v(xvco.xvar.com))
  let m4 = -1
  let m5 = -1
  let m4 = vecmax(vgp*late)
  let m5 = vecmax(vgn*late)
  if m4 < 0 | m5 < 0
    set oxfailed = 1
  end
  if m4 > $oxvar
    set oxvar = "$&m4"
  end
  if m5 > $oxvar
    set oxvar = "$&m5"
  end
end

if $oxfailed = 0
  echo "oxide_pair_v = $oxpair"
  echo "oxide_var_v = $oxvar"
  echo "oxide_bank_v = $oxbank"
else
  echo "error: an oxide node is missing"
end
echo "amp_min_vpk = $ampmin"
echo "amp_max_vpk = $ampmax"
.endc

.end
