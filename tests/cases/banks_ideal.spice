* ideal stand-in for tank_banks, parameters set by tests/test_banks_bench.py

* switch closed above 0.5 V on its control, 1 mohm on and 1e15 ohm off
* ngspice's own sw element is not used, because its ac analysis read it as open whatever its control.
.subckt bitswitch a b control vss
bsw a b i = v(a, b)*(v(control, vss) > 0.5 ? 1e3 : 1e-15)
.ends bitswitch

* one unit of the differential bank: the switch joins the two plates' far ends
.subckt unit_dm outp outn vss vbank bit cunit=1f
ca outp a {cunit}
cb outn b {cunit}
xsab a b bit vss bitswitch
ra a vbank 1g
rb b vbank 1g
.ends unit_dm

* one unit of the common-mode bank, each side to vss through its own switch
.subckt unit_cm outp outn vss vbank bit cunit=1f
cp outp p {cunit}
cn outn n {cunit}
xsp p vss bit vss bitswitch
xsn n vss bit vss bitswitch
rp p vbank 1g
rn n vbank 1g
.ends unit_cm

* planted step, present from code "at" up (sense 1) or below it (sense -1)
* cdm joins outp and outn and is unseen in common mode; ccm hangs from the midpoint of a 1 pF pair
* and is unseen in antiphase; cside loads outp alone
.subckt planted outp outn vss b0 b1 b2 b3 b4 at=99 sense=1 cdm=0 ccm=0 cside=0
bsel sel vss v = ((v(b0) > 0.6 ? 1 : 0) + (v(b1) > 0.6 ? 2 : 0) + (v(b2) > 0.6 ? 4 : 0)
+ + (v(b3) > 0.6 ? 8 : 0) + (v(b4) > 0.6 ? 16 : 0) - {at} + 0.5)*{sense} > 0 ? 1 : 0
xsdm outp x sel vss bitswitch
cdm x outn {cdm + 1e-21}
rx x vss 1g
cpm outp m 1p
cnm outn m 1p
xsm m g sel vss bitswitch
cg g vss {ccm + 1e-21}
rm m vss 1g
rg g vss 1g
xss outp s sel vss bitswitch
cs s vss {cside + 1e-21}
rs s vss 1g
.ends planted

.subckt tank_banks outp outn vdd vss vbank b0 b1 b2 b3 b4

cfloat outp outn {cfloat}
cfixp outp vss {cfixed}
cfixn outn vss {cfixed}

* bit levels to the units, inverted for a bank that falls with the code
bc0 c0 vss v = {invert} > 0 ? {vdd} - v(b0) : v(b0)
bc1 c1 vss v = {invert} > 0 ? {vdd} - v(b1) : v(b1)
bc2 c2 vss v = {invert} > 0 ? {vdd} - v(b2) : v(b2)
bc3 c3 vss v = {invert} > 0 ? {vdd} - v(b3) : v(b3)
bc4 c4 vss v = {invert} > 0 ? {vdd} - v(b4) : v(b4)

xd0 outp outn vss vbank c0 unit_dm cunit={1*dunit}
xd1 outp outn vss vbank c1 unit_dm cunit={2*dunit}
xd2 outp outn vss vbank c2 unit_dm cunit={4*dunit}
xd3 outp outn vss vbank c3 unit_dm cunit={8*dunit}
xd4 outp outn vss vbank c4 unit_dm cunit={16*dunit}

xc0 outp outn vss vbank c0 unit_cm cunit={1*cunit}
xc1 outp outn vss vbank c1 unit_cm cunit={2*cunit}
xc2 outp outn vss vbank c2 unit_cm cunit={4*cunit}
xc3 outp outn vss vbank c3 unit_cm cunit={8*cunit}
xc4 outp outn vss vbank c4 unit_cm cunit={16*cunit}

xfirst outp outn vss b0 b1 b2 b3 b4 planted at={at1} sense={sense1} cdm={cdm1} ccm={ccm1} cside={cside1}
xsecond outp outn vss b0 b1 b2 b3 b4 planted at={at2} sense={sense2} cdm={cdm2} ccm={ccm2} cside={cside2}

* a run that cannot solve from code "failat" up
bfail fail vss v = ln(1.2*{failat} - 0.6 - v(b0) - 2*v(b1) - 4*v(b2) - 8*v(b3) - 16*v(b4))
rfail fail vss 1k

.ends tank_banks
