.subckt vco_phase vtune phase vss f0=5e9 kvco=110e6 v0=0.6

* excess phase in oscillator cycles
* The node holds the phase against f0 rather than the whole phase, so it stays small
* and keeps its precision under the simulator's relative tolerances. The current is
* held off at time zero so that the operating point leaves the phase at 0 V (or at its .ic).
bexcess vss phase i = 1n * kvco * (v(vtune) - v0) * (time > 0 ? 1 : 0)
cphase phase vss 1n
rphase phase vss 1e12

.ends vco_phase
