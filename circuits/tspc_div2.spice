.subckt tspc_div2 vdd vss clk q qb

* input p-latch, a follows qb inverted while clk is low
xm1 n1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ sized for 2.725 GHz clock at the slow corner
xm2 a clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xm1
xm3 a qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ single device against the two-high pmos stack

* precharged stage, b evaluates on the rising clk edge
xm4 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge within half a clock period
xm5 b a n2 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ discharge before xm8 settles qb
xm6 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as xm5

* output stage, qb is dynamic while clk is low
xm7 qb b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ rise time close to the fall of xm8 and xm9
xm8 qb clk n3 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ stacked pull-down
xm9 n3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as xm8

* static output
xm10 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ drives the next clock, about 6 fF
xm11 q qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ as xm10
.ends tspc_div2
