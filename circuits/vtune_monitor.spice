.subckt vtune_monitor vdd vss vtune ib vt_low vt_high

* reference current from ib
xni1 pb ib ni1 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ four in series at l = 0.5 um give 5.6 uA, about one ninth of the unit
xni2 ni1 ib ni2 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ 1 um wide, narrower stacks drift 8% with process
xni3 ni2 ib ni3 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ third of the stack
xni4 ni3 ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1  $ bottom of the stack
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1  $ long for a low output conductance in the mirrors

* thresholds as current times rppd
xpr vth pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1  $ 5.6 uA into the chain, saturated with vth at 0.85 V and vdd at 1.14 V
xrh vth vtl vss rppd w=1u l=349u  $ 91 kohm, 0.5 V between the thresholds at 5.6 uA
xrl vtl vss vss rppd w=1u l=240u  $ 62 kohm, 9 mV below 0.35 V to cancel the comparator offset

* low comparator, pmos pair for the 0.35 V input
xlt lt pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1  $ 2.8 uA tail
xl1 ld vtune lt vdd sg13_lv_pmos w=0.5u l=0.5u ng=1  $ small gate, about 2 fF on vtune
xl2 lo vtl lt vdd sg13_lv_pmos w=0.5u l=0.5u ng=1  $ matched to xl1
xl3 ld ld vss vss sg13_lv_nmos w=1u l=2u ng=1  $ long mirror load for gain
xl4 lo ld vss vss sg13_lv_nmos w=1u l=2u ng=1  $ matched to xl3
xlin vt_low lo vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ long to limit crowbar current near the trip point
xlip vt_low lo vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  $ drives a standard-cell input

* high comparator, nmos pair for the 0.85 V input
xht1 ht ib hn vss sg13_lv_nmos w=0.4u l=0.5u ng=1  $ narrow stack, about 4.5 uA, only sets speed and offset
xht2 hn ib vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1  $ lower half of the stack
xh1 ho vtune ht vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ small gate, about 2 fF on vtune
xh2 hd vth ht vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ matched to xh1
xh3 hd hd vdd vdd sg13_lv_pmos w=2u l=2u ng=1  $ long mirror load for gain, wide enough to keep xh2 saturated
xh4 ho hd vdd vdd sg13_lv_pmos w=2u l=2u ng=1  $ matched to xh3
xhin vt_high ho vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ long to limit crowbar current near the trip point
xhip vt_high ho vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  $ drives a standard-cell input
.ends vtune_monitor
