.subckt coil_diff outp outn ct vss

* halves of the centre-tapped coil, ld = 2 lh (1 + k) = 1.0 nH with lh = 0.3333 nH and k = 0.5
* The coupled halves are written as their T equivalent: legs of lh (1 + k) and -k lh from their
* junction to the centre tap. ngspice 45's mutual inductor keeps pointers to freed memory after its
* first analysis (MUTtemp), which corrupts the heap of every deck that runs more than one analysis.
r1 outp n1 1.4309 tc1=1e-3  $ q = 11 at 5 GHz and 25 C, referred to tnom = 27 C
l1 n1 mid 0.5n  $ lh (1 + k)
r2 n2 outn 1.4309 tc1=1e-3  $ matched half
l2 n2 mid 0.5n  $ matched half
lm mid ct -0.16665n  $ -k lh, leaves lh (1 - k) / 2 = 0.0833 nH to the common mode

* pi-model shunt to substrate
c1 outp vss 10f  $ half the turn capacitance, counted in c_cm
c2 outn vss 10f  $ matched end

.ends coil_diff
