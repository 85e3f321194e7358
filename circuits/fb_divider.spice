.subckt fb_divider vdd vss inp inn ib fb

xcml vdd vss inp inn d2p d2n ib cml_div2
xconv vdd vss d2p d2n c1 ib cml_to_cmos
xt1 vdd vss c1 q1 q1b tspc_div2
xt2 vdd vss q1 q2 q2b tspc_div2
xt3 vdd vss q2 q3 q3b tspc_div2
xt4 vdd vss q3 fb q4b tspc_div2

* estimated wiring at about 0.1 fF/um
xcwp inp vss cparasitic c=8f  $ 80 um from the tank taps
xcwn inn vss cparasitic c=8f  $ 80 um from the tank taps
xcw2p d2p vss cparasitic c=2f  $ 20 um to the converter
xcw2n d2n vss cparasitic c=2f  $ 20 um to the converter
xcw3 c1 vss cparasitic c=2f  $ 20 um to the first tspc stage
xcw4 q1 vss cparasitic c=1f  $ 10 um between stages
xcw5 q2 vss cparasitic c=1f  $ 10 um between stages
xcw6 q3 vss cparasitic c=1f  $ 10 um between stages
xcw7 fb vss cparasitic c=10f  $ 100 um to the detector and the halving stage
.ends fb_divider
