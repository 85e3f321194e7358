varactor: differential capacitance against vtune and oxide stress at full swing
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/varactor.spice

* vdd is the corner's own parameter: a .param vdd here would override it
* chgtol below the default keeps the nqs varactor model from a time-step collapse
.options method=trap chgtol=1e-16

vdd vdd 0 {vdd}
vtune vtune 0 0.6

* differential drive: ac for the capacitance, 0.4 V a side at 5 GHz for the oxide
vp outp 0 dc {vdd} ac 1 sin({vdd} 0.4 5e9)
vn outn 0 dc {vdd} ac 1 180 sin({vdd} -0.4 5e9)
xdm outp outn vtune vdd 0 varactor

* common-mode drive at twice the carrier
vc cm 0 dc {vdd} ac 1
xcm cm cm vtune vdd 0 varactor

.control
set num_threads=1
let vsup = @vdd[dc]
let w5 = 2*pi*5e9
let w10 = 2*pi*10e9

* small-signal capacitance, c_dm as the differential tank sees it
foreach tag 000 020 035 050 055 060 065 070 085 100 120
  let vt = $tag/100
  alter vtune dc = vt
  ac lin 1 5e9 5e9
  let cdm = imag(-i(vp))/(2*w5)*1e15
  echo "cvar_v{$tag}_ff = $&cdm"
  set c_$tag = "$&cdm"
  if $tag = 060
    ac lin 1 10e9 10e9
    let ccm = imag(-i(vc))/(2*w10)*1e15
    echo "ccm_v060_ff = $&ccm"
  end
end
let slope = ($c_065 - $c_055)*10
echo "dcdv_v060_ff_per_v = $&slope"

* dc current the varactor draws from vtune in the window, and the upper slice's channel level
* vtune feeds two instances here, so the current is halved
set itune = 0
foreach tag 035 060 085
  let vt = $tag/100
  alter vtune dc = vt
  op
  let ina = abs(i(vtune))/2*1e9
  if ina > $itune
    set itune = "$&ina"
  end
  let vc = v(xdm.vc)
  echo "vc_v{$tag}_v = $&vc"
end
echo "itune_max_na = $itune"

* oxide at either rail of vtune, largest of gate to channel of both slices on both sides
* the first cycles are left out, because the nqs varactor model starts with a spike of its own
set oxmax = 0
set oxfailed = 0
foreach vrail 0 $&vsup
  alter vtune dc = $vrail
  tran 2p 4n 0 2p
  let late = time gt 2n
  let ga = abs(v(xdm.ga) - v(xdm.com))
  let gb = abs(v(xdm.gb) - v(xdm.com))
  let gc = abs(v(xdm.vc) - v(xdm.gc))
  let gd = abs(v(xdm.vc) - v(xdm.gd))
  foreach m m1 m2 m3 m4
    let $m = -1
  end
  let m1 = vecmax(ga*late)
  let m2 = vecmax(gb*late)
  let m3 = vecmax(gc*late)
  let m4 = vecmax(gd*late)
  foreach m m1 m2 m3 m4
    if $m < 0
      set oxfailed = 1
    end
  end
  if m1 > $oxmax
    set oxmax = "$&m1"
  end
  if m2 > $oxmax
    set oxmax = "$&m2"
  end
  if m3 > $oxmax
    set oxmax = "$&m3"
  end
  if m4 > $oxmax
    set oxmax = "$&m4"
  end
end
if $oxfailed = 0
  echo "oxide_var_v = $oxmax"
else
  echo "error: an oxide node is missing"
end
.endc

.end
