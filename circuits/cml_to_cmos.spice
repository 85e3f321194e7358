.subckt cml_to_cmos vdd vss inp inn out ib

* differential pair with mirror load
xmt t ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4  $ 4 units of ib, 0.2 mA
xm1 d inp t vss sg13_lv_nmos w=4u l=0.13u ng=2  $ fully switched by 0.3 V differential
xm2 x inn t vss sg13_lv_nmos w=4u l=0.13u ng=2  $ as xm1
xm3 d d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ mirror pole above 10 GHz
xm4 x d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as xm3

* self-biased inverter
* x does not swing about the inverter threshold at every corner, so it is ac coupled and the
* inverter is held at its own threshold through xrf, which sets the duty cycle near 50%
xcc x g cap_cmim w=6u l=6u  $ 55 fF, ten times the inverter gate
xrf y g vss rppd w=0.5u l=40u  $ 20 kohm feedback, corner near 150 MHz
xm5 y g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1 for a mid-rail threshold
xm6 y g vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as xm5

* output inverter
xm7 out y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ drives the first tspc clock, about 8 fF
xm8 out y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ as xm7
.ends cml_to_cmos
