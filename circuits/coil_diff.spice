.subckt coil_diff outp outn ct vss

* halves of the centre-tapped coil, ld = 2 lh (1 + k) = 1.0 nH
l1 outp n1 0.3333n  $ half of ld / (1 + k)
r1 n1 ct 1.4309 tc1=1e-3  $ q = 11 at 5 GHz and 25 C, referred to tnom = 27 C
l2 ct n2 0.3333n  $ matched half
r2 n2 outn 1.4309 tc1=1e-3  $ matched half
k12 l1 l2 0.5  $ coupling of the two halves

* pi-model shunt to substrate
c1 outp vss 10f  $ half the turn capacitance, counted in c_cm
c2 outn vss 10f  $ matched end

.ends coil_diff
