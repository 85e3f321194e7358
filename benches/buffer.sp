cml_buffer into the serializer clock load
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/cml_buffer.spice
* vdd comes from the corner's header
.options method=trap

vdd vdd 0 {vdd}

* bias block on a supply of its own, so that i(vdd) is the buffer alone
vddb vddb 0 {vdd}
vpd pd 0 0
xbias vddb 0 pd ib_cp ib_vco ib_cml ib vref_mid vbank bias

* tank stand-in
* the 10 GHz common mode is phased to peak at the differential zero crossings, where it moves the duty cycle most
vcm cm 0 sin({vdd} 0.1 10G 0 0 90)
vsrcp srcp cm sin(0 0.35 5G 0 0 0) ac 0.5
vsrcn srcn cm sin(0 0.35 5G 0 0 180) ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

xdut vdd 0 inp inn outp outn ib cml_buffer

* serializer clock load
xcloadp outp 0 cparasitic c=90f  $ 2:1 mux latch clock pins and 150 um of top metal
xcloadn outn 0 cparasitic c=90f  $ 2:1 mux latch clock pins and 150 um of top metal

.control
set num_threads=1

* input capacitance per side
ac lin 1 5G 5G
let cin_ff = -1e15 * imag(i(vsrcp) / v(inp)) / (2 * pi * 5e9)
print cin_ff
alter @vsrcn[acphase] = 0
ac lin 1 10G 10G
let cin_cm_ff = -1e15 * imag(i(vsrcp) / v(inp)) / (2 * pi * 10e9)
print cin_cm_ff

* 100 steps a cycle read the duty cycle within 0.001 points of steps of 0.5 ps
tran 2p 6n
let vd = v(outp) - v(outn)
let bad = 0

* swing and supply current
let vd_max = -1
let vd_min = 1
meas tran vd_max max vd from=1.6n to=5.6n > /dev/null
meas tran vd_min min vd from=1.6n to=5.6n > /dev/null
let swing_vpp_diff = vd_max - vd_min
let i_avg = 1
meas tran i_avg avg i(vdd) from=1.6n to=5.6n > /dev/null
let i_buf_ma = -1e3 * i_avg

* 20-80 % edges of the differential output
let v20 = vd_min + 0.2 * swing_vpp_diff
let v80 = vd_min + 0.8 * swing_vpp_diff
let t_a = -1
let t_b = -1
meas tran t_a when vd=$&v20 rise=1 td=3n > /dev/null
meas tran t_b when vd=$&v80 rise=1 td=$&t_a > /dev/null
let rise_ps = 1e12 * (t_b - t_a)
if t_a < 0 | t_b < 0
  let bad = 1
end
let t_a = -1
let t_b = -1
meas tran t_a when vd=$&v80 fall=1 td=3n > /dev/null
meas tran t_b when vd=$&v20 fall=1 td=$&t_a > /dev/null
let fall_ps = 1e12 * (t_b - t_a)
if t_a < 0 | t_b < 0
  let bad = 1
end

* duty cycle over 20 periods
let t_first = -1
meas tran t_first when vd=0 rise=1 td=1.6n > /dev/null
if t_first < 0
  let bad = 1
end
let high_sum = 0
let t_rise = t_first
let cycle = 1
while cycle <= 20
  let t_fall = -1
  meas tran t_fall when vd=0 fall=1 td=$&t_rise > /dev/null
  let t_next = -1
  meas tran t_next when vd=0 rise=1 td=$&t_fall > /dev/null
  if t_fall <= t_rise | t_next <= t_fall
    let bad = 1
  end
  let high_sum = high_sum + t_fall - t_rise
  let t_rise = t_next
  let cycle = cycle + 1
end
let duty_pct = 100 * high_sum / (t_rise - t_first)

* a dead output crosses zero on numerical noise, so the period and swing are checked too
let period_ps = 1e12 * (t_rise - t_first) / 20
if period_ps < 199 | period_ps > 201 | swing_vpp_diff < 0.2
  let bad = 1
end
if vd_max < 0 | vd_min > 0 | i_avg > 0
  let bad = 1
end
if bad = 0
  echo "swing_vpp_diff = $&swing_vpp_diff"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "i_buf_ma = $&i_buf_ma"
  echo "duty_pct = $&duty_pct"
else
  echo "buffer measures failed"
end
.endc
.end
