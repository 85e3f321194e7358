* stand-ins for the blocks on the vtune node of the filter deck, with known steady currents
* into vtune: 1 Mohm from vdd in the varactor and 2 Mohm to vss in the pump, so
* (vdd - v) / 1 Mohm - v / 2 Mohm, +0.3 uA at 0.6 V and -0.15 uA at 0.9 V with vdd at 1.2 V

.subckt cparasitic a b c=1f
c1 a b {c}
.ends cparasitic

.subckt bias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank
vmid vref_mid vss 0.6
rcp ib_cp vss 1k
rvco ib_vco vss 1k
rcml ib_cml vss 1k
rbuf ib_buf vss 1k
rbank vbank vss 1k
.ends bias

.subckt pfd vdd vss ref fb en up upb dn dnb phase_ok
rup up vss 1k
rupb upb vdd 1k
rdn dn vss 1k
rdnb dnb vdd 1k
rok phase_ok vss 1k
.ends pfd

.subckt cp vdd vss ib up upb dn dnb vout vsense
rleak vout vss 2meg
.ends cp

.subckt loop_filter vdd vss vtune preset vref_mid c1
r1 vtune c1 16k
c1 c1 vss 30p
c2 vtune vss 0.8p
.ends loop_filter

.subckt vtune_monitor vdd vss vtune ib vt_low vt_high
blow vt_low vss v = v(vtune) < 0.35 ? v(vdd) : 0
bhigh vt_high vss v = v(vtune) > 0.85 ? v(vdd) : 0
.ends vtune_monitor

.subckt varactor outp outn vtune vdd vss
rleak vdd vtune 1meg
.ends varactor
