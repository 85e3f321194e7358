pump on the bias block: output currents against vtune, times an rppd of the filter's geometry
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/bias.spice
.include ../circuits/cp.spice
* vdd comes from the corner's header
.param vtune=0.6 tup=1n tdn=100n
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias

* switch gates, 40 ps edges through 100 ohm
vup ups 0 pulse(0 {vdd} {tup} 40p 40p 1 2)
vupb upbs 0 pulse({vdd} 0 {tup} 40p 40p 1 2)
vdn dns 0 pulse(0 {vdd} {tdn} 40p 40p 1 2)
vdnb dnbs 0 pulse({vdd} 0 {tdn} 40p 40p 1 2)
rup ups up 100
rupb upbs upb 100
rdn dns dn 100
rdnb dnbs dnb 100

* vtune held by the ammeter
vo vout 0 {vtune}
xcp vdd vss ib_cp up upb dn dnb vout vout cp

* rppd of the filter resistor's geometry
vrf rf 0 0.1
xrf rf 0 0 rppd w=1u l=62u

.control
set num_threads=1
let bad = 0
let iup = vector(3)
let idn = vector(3)
let rup = vector(3)
let rdn = vector(3)

* up alone, then dn alone, switched on at 1 ns and held
* The other side's dummy node rails on such a pulse and kicks the up source's gate, which takes
* some tens of nanoseconds to return, so the average is taken from 80 ns. Nothing switches after
* the first edge, so the runs step at up to 100 ps.
let k = 0
foreach vt 0.35 0.6 0.85
  alterparam vtune = $vt
  alterparam tup = 1n
  alterparam tdn = 100n
  reset
  tran 10p 96n 0 100p
  let i_avg = 1e30
  let i_r = 1e30
  meas tran i_avg avg i(vo) from=80n to=96n
  meas tran i_r avg i(vrf) from=80n to=96n
  if i_avg > 1e29 | i_r > -1e-9
    let bad = 1
    let i_r = -1
  end
  let iup[k] = 1e6 * i_avg
  let rup[k] = -0.1 / i_r

  alterparam tup = 100n
  alterparam tdn = 1n
  reset
  tran 10p 96n 0 100p
  let i_avg = 1e30
  let i_r = 1e30
  meas tran i_avg avg i(vo) from=80n to=96n
  meas tran i_r avg i(vrf) from=80n to=96n
  if i_avg > 1e29 | i_r > -1e-9
    let bad = 1
    let i_r = -1
  end
  let idn[k] = -1e6 * i_avg
  let rdn[k] = -0.1 / i_r
  let k = k + 1
end

* a dead or reversed pump leaves no product to judge
if vecmin(iup) <= 0 | vecmin(idn) <= 0
  let bad = 1
end

* each current times the resistor of its own run
let product_up = 1e-6 * iup * rup
let product_dn = 1e-6 * idn * rdn
let icp_r_min_v = vecmin(product_up)
let icp_r_max_v = vecmax(product_up)
if vecmin(product_dn) < icp_r_min_v
  let icp_r_min_v = vecmin(product_dn)
end
if vecmax(product_dn) > icp_r_max_v
  let icp_r_max_v = vecmax(product_dn)
end
let r_filter_kohm = 1e-3 * mean(rup)
let iup_ua_at_0p35 = iup[0]
let iup_ua_at_0p6 = iup[1]
let iup_ua_at_0p85 = iup[2]
let idn_ua_at_0p35 = idn[0]
let idn_ua_at_0p6 = idn[1]
let idn_ua_at_0p85 = idn[2]

if bad = 0
  echo "iup_ua_at_0p35 = $&iup_ua_at_0p35"
  echo "idn_ua_at_0p35 = $&idn_ua_at_0p35"
  echo "iup_ua_at_0p6 = $&iup_ua_at_0p6"
  echo "idn_ua_at_0p6 = $&idn_ua_at_0p6"
  echo "iup_ua_at_0p85 = $&iup_ua_at_0p85"
  echo "idn_ua_at_0p85 = $&idn_ua_at_0p85"
  echo "r_filter_kohm = $&r_filter_kohm"
  echo "icp_r_min_v = $&icp_r_min_v"
  echo "icp_r_max_v = $&icp_r_max_v"
else
  echo "pump measures failed"
end
.endc
.end
