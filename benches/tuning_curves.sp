oscillator tuning curves with the divider and buffer input stages on the tank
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

vtune vtune 0 0.6
vpd pd 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xvco vdd 0 outp outn vtune ib_vco pd vbank b0 b1 b2 b3 b4 vco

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

* start at full amplitude: 50 mV across the tank puts about 17 mA in the coil, enough energy for one swing
.ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}

.control
set num_threads=1
let vsup = @vdd[dc]
set failed = 0
save v(outp) v(outn)

foreach code 0 7 13 14 21 31
  let c = $code
  alter vb0 dc = vsup*(floor(c/1) - 2*floor(c/2))
  alter vb1 dc = vsup*(floor(c/2) - 2*floor(c/4))
  alter vb2 dc = vsup*(floor(c/4) - 2*floor(c/8))
  alter vb3 dc = vsup*(floor(c/8) - 2*floor(c/16))
  alter vb4 dc = vsup*(floor(c/16) - 2*floor(c/32))

  foreach tag 020 030 035 040 050 060 070 080 085 090 100
    let vt = $tag/100
    alter vtune dc = vt
    tran 4p 12n 0 4p
    let vd = v(outp) - v(outn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 td=4n
    meas tran t2 when vd=0 rise=31 td=4n
    if t1 > 0 & t2 > t1
      let f = 30/(t2 - t1)/1e9
      echo "f_c{$code}_v{$tag}_ghz = $&f"
    else
      echo "error: no oscillation at code $code, vtune $tag"
      set failed = 1
    end

    * keep one transient in memory at a time
    destroy all
  end
end

if $failed = 1
  echo "error: tuning curves incomplete"
end
.endc

.end
