tank banks alone: capacitance steps over the 32 band codes, differential and common mode
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/tank_banks.spice

* vdd is the corner's own parameter: a .param vdd here would override it

vdd vdd 0 {vdd}

* keeper level and decoupling of the bias block's vbank output
* The bias block's divider gives 0.685 vdd, not 0.7 vdd, and 0.6855 vdd follows it within 4 mV at
* typ, slow and fast. The 10.3 kohm is its output resistance at typ (9.1 to 11.7 kohm over the corners).
vkeep keep 0 {0.6855*vdd}
rkeep keep vbank 10.3k
xcvk vbank 0 cap_cmim w=57.7u l=57.7u

* tank nodes at the coil's centre-tap level
vp outp 0 dc {vdd} ac 1
vn outn 0 dc {vdd} ac 1 180

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xbanks outp outn vdd 0 vbank b0 b1 b2 b3 b4 tank_banks

.control
set num_threads=1
let vsup = @vdd[dc]
let wdm = 2*pi*5e9
let wcm = 2*pi*10e9

* per-code results, made before the first analysis and preset to -1 so that a lost run shows
let cdm = vector(32)*0 - 1
let ccm = vector(32)*0 - 1

let code = 0
while code < 32
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))

  * antiphase at the carrier, 2 V between the tank nodes
  * Half the difference of the two currents is taken, so that a drawn bank that is not
  * quite symmetric is read in its differential mode.
  alter @vn[acphase] = 180
  ac lin 1 5e9 5e9
  let cdm[code] = imag(i(vn) - i(vp))/(4*wdm)
  destroy all

  * in phase at twice the carrier, where the common-mode tank resonates, per side
  alter @vn[acphase] = 0
  ac lin 1 10e9 10e9
  let ccm[code] = imag(-i(vp) - i(vn))/(2*wcm)
  destroy all

  let code = code + 1
end

* every code read, and both banks rising with the code
set failed = 0
let lowest = vecmin(cdm)
if lowest <= 0
  echo "error: the differential run failed at one or more codes"
  set failed = 1
end
let lowest = vecmin(ccm)
if lowest <= 0
  echo "error: the common-mode run failed at one or more codes"
  set failed = 1
end

if $failed = 0
  let cdmf = cdm*1e15
  let ccmf = ccm*1e15
  let stepdm = cdmf[1,31] - cdmf[0,30]
  let stepcm = ccmf[1,31] - ccmf[0,30]
  let meandm = mean(stepdm)
  let meancm = mean(stepcm)
  if meandm <= 0
    echo "error: the differential capacitance does not rise with the code"
    set failed = 1
  end
  if meancm <= 0
    echo "error: the common-mode capacitance does not rise with the code"
    set failed = 1
  end
end

* worst step of each bank, reported by its lower code
if $failed = 0
  let devdm = abs(stepdm - meandm)/meandm
  let devcm = abs(stepcm - meancm)/meancm
  let dnldm = -1
  let dnlcm = -1
  let worstdm = -1
  let worstcm = -1
  let k = 0
  while k < 31
    if devdm[k] > dnldm
      let dnldm = devdm[k]
      let worstdm = k
    end
    if devcm[k] > dnlcm
      let dnlcm = devcm[k]
      let worstcm = k
    end
    let k = k + 1
  end
  if worstdm < 0 | worstcm < 0
    echo "error: no worst step found"
    set failed = 1
  end
end

if $failed = 0
  let c0 = cdmf[0]
  let c31 = cdmf[31]
  let cm0 = ccmf[0]
  let cm31 = ccmf[31]
  let smin = vecmin(stepdm)
  let smax = vecmax(stepdm)
  let cmmin = vecmin(stepcm)
  let cmmax = vecmax(stepcm)
  echo "step_dnl_lsb = $&dnldm"
  echo "worst_step_code = $&worstdm"
  echo "mean_step_ff = $&meandm"
  echo "step_min_ff = $&smin"
  echo "step_max_ff = $&smax"
  echo "c_dm_code0_ff = $&c0"
  echo "c_dm_code31_ff = $&c31"
  echo "cm_step_dnl_lsb = $&dnlcm"
  echo "cm_worst_step_code = $&worstcm"
  echo "cm_mean_step_ff = $&meancm"
  echo "cm_step_min_ff = $&cmmin"
  echo "cm_step_max_ff = $&cmmax"
  echo "c_cm_code0_ff = $&cm0"
  echo "c_cm_code31_ff = $&cm31"
else
  echo "error: no figures printed"
end
.endc

.end
