.subckt cm_decap vdd vss

* 50 pF from the common-mode coil's supply end to the banks' ground
* the 10 GHz common-mode current returns here, so the supply wiring stays out of l_cm
xc1 vdd vss cap_cmim w=64.5u l=64.5u  $ 6.25 pF unit, under the 5,625 um2 limit of one mim
xc2 vdd vss cap_cmim w=64.5u l=64.5u  $ unit
xc3 vdd vss cap_cmim w=64.5u l=64.5u  $ unit
xc4 vdd vss cap_cmim w=64.5u l=64.5u  $ unit
xc5 vdd vss cap_cmim w=64.5u l=64.5u  $ unit
xc6 vdd vss cap_cmim w=64.5u l=64.5u  $ unit
xc7 vdd vss cap_cmim w=64.5u l=64.5u  $ unit
xc8 vdd vss cap_cmim w=64.5u l=64.5u  $ unit

.ends cm_decap
