.subckt coil_cm ct vdd vss

l1 ct n1 0.15n  $ lcm, sets l_cm = 0.233 nH with the centre-tapped coil
r1 n1 vdd 0.8585 tc1=1e-3  $ q = 11 at 10 GHz and 25 C, referred to tnom = 27 C

* pi-model shunt to substrate
c1 ct vss 5f  $ half the turn capacitance
c2 vdd vss 5f  $ other end

.ends coil_cm
