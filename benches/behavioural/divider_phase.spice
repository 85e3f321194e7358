.subckt divider_phase vdd vss phase fb f0=5e9 ratio=32 delay=300p edge=50p rout=200

* 10 to 90% of the tanh edge spans 2.197 in its argument
.param steep = {2.197 * ratio / (6.283185307179586 * edge * f0)}

* feedback from the oscillator phase
* The delay acts on the f0 part of the phase only, so an oscillator away from f0 moves
* the edge by (f - f0) delay / f0 (0.6 ps at 10 MHz off and 300 ps).
* An .ic of p cycles on the phase node brings every fb edge p / f0 earlier.
bfb drive vss v = v(vdd, vss) / 2 * (1 + tanh(steep * sin(2 * pi * (f0 * (time - delay) + v(phase)) / ratio)))
rout drive fb {rout}

.ends divider_phase
