tank banks: capacitance per code in the differential and common modes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/tank_banks.spice

* vdd is the corner's own parameter: a .param vdd here would override it

* tank nodes held at the coil's dc level of vdd
vp outp 0 dc {vdd} ac 1
vn outn 0 dc {vdd} ac 1 180

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* supply and keeper level from the bias block
vsup sup 0 {vdd}
vpdbias pdbias 0 0
xbias sup 0 pdbias ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias

xbanks outp outn sup 0 vbank b0 b1 b2 b3 b4 tank_banks

.control
set num_threads=1
let vsup = @vp[dc]
let w5 = 2*pi*5e9
let w10 = 2*pi*10e9
let cdm = vector(32)
let ccm = vector(32)
let qdm = vector(32)
let qcm = vector(32)

let code = 0
while code < 32
  let bit0 = floor(code/1) - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  alter vb0 dc = bit0*vsup
  alter vb1 dc = bit1*vsup
  alter vb2 dc = bit2*vsup
  alter vb3 dc = bit3*vsup
  alter vb4 dc = bit4*vsup

  * differential drive, c = c_dm + c_cm/2 as the differential tank sees it
  alter @vn[acphase] = 180
  ac lin 1 5e9 5e9
  let ydm = -i(vp)/2
  let cdm[code] = imag(ydm)/w5
  let qdm[code] = imag(ydm)/real(ydm)

  * common-mode drive at twice the carrier
  alter @vn[acphase] = 0
  ac lin 1 10e9 10e9
  let ycm = -i(vp)
  let ccm[code] = imag(ycm)/w10
  let qcm[code] = imag(ycm)/real(ycm)
  let code = code + 1
end

* effective bank values, c_dm separated from the common-mode share
let cdmf = (cdm - ccm/2)*1e15
let ccmf = ccm*1e15
let steps_dm = cdmf[1,31] - cdmf[0,30]
let steps_cm = ccmf[1,31] - ccmf[0,30]
let ratios = steps_dm/steps_cm
let lsb_dm_ff = (cdmf[31] - cdmf[0])/31
let lsb_cm_ff = (ccmf[31] - ccmf[0])/31
let step_ratio = lsb_dm_ff/lsb_cm_ff
let step_ratio_min = vecmin(ratios)
let step_ratio_max = vecmax(ratios)
let cdm_c0_ff = cdmf[0]
let cdm_c31_ff = cdmf[31]
let ccm_c0_ff = ccmf[0]
let ccm_c31_ff = ccmf[31]
let q_dm_c0 = qdm[0]
let q_dm_c31 = qdm[31]
let q_cm_c0 = qcm[0]
let q_cm_c31 = qcm[31]
echo "cdm_c0_ff = $&cdm_c0_ff"
echo "cdm_c31_ff = $&cdm_c31_ff"
echo "ccm_c0_ff = $&ccm_c0_ff"
echo "ccm_c31_ff = $&ccm_c31_ff"
echo "lsb_dm_ff = $&lsb_dm_ff"
echo "lsb_cm_ff = $&lsb_cm_ff"
echo "step_ratio = $&step_ratio"
echo "step_ratio_min = $&step_ratio_min"
echo "step_ratio_max = $&step_ratio_max"
echo "q_dm_c0 = $&q_dm_c0"
echo "q_dm_c31 = $&q_dm_c31"
echo "q_cm_c0 = $&q_cm_c0"
echo "q_cm_c31 = $&q_cm_c31"
.endc

.end
