.subckt cp vdd vss ib up upb dn dnb vout vsense

* pump currents against vout
bup vdd vout i = v(up, vss) / v(vdd, vss) * pwl(v(vout, vss), 0.35, {up_low}, 0.6, {up_mid}, 0.85, {up_high})
bdn vout vss i = v(dn, vss) / v(vdd, vss) * pwl(v(vout, vss), 0.35, {dn_low}, 0.6, {dn_mid}, 0.85, {dn_high})
ileak vss vout {leak}

* 400 uA supply besides the up current
rsupply vdd vss 3k

.ends cp
