* ideal stand-in for the bias block, parameters set by tests/test_bias_measures.py

.subckt bias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank

* on once the supply passes vstart with pd low, then settles with a 100 ns time constant
bon on vss v = (v(vdd) > {vstart} && v(pd) < 0.5*{vdd} && ({latch} == 0 || time < 5u)) ? {vgate} : 0
rlag on lag 1k
clag lag vss 100p

* outputs, with an optional leakage that follows the supply while the block is off
bunit unit vss v = v(lag) + {vleak}*v(vdd)/{vdd}
bcp ib_cp vss v = v(unit)
bvco ib_vco vss v = 0.98*v(unit)
bcml ib_cml vss v = 1.02*v(unit)
bbuf ib_buf vss v = 1.04*v(unit)
bmid vref_mid vss v = {vmid}*v(lag)/{vgate}
bbank vbank vss v = 0.7*v(vdd)*v(lag)/{vgate}
bsupply vdd vss i = {isupply}*v(lag)/{vgate} + {ileak}

.ends bias
