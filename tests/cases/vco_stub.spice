* ideal stand-in for the oscillator assembly, parameters set by tests/test_osc_measures.py

.subckt vco vdd vss outp outn vtune ib pd vbank b0 b1 b2 b3 b4

bcode code vss v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4))/{vdd}

* carrier in GHz, 1/f^2 linear in the code and f linear in vtune
bfreq freq vss v = 1/sqrt({xzero} + {xstep}*v(code)) + {ktune}*(1 + v(code)/31)*(v(vtune) - 0.6) + {kbow}*(v(vtune) - 0.6)^2
bamp amp vss v = {azero} + {aslope}*v(code) + {atune}*(v(vtune) - 0.6)

* one chosen code and vtune stops oscillating at 2 ns and keeps a small offset
bdead dead vss v = (abs(v(code) - {deadcode}) < 0.5 && abs(v(vtune) - {deadtune}) < 0.01) ? 1 : 0
* the carrier drifts by kdrift GHz/s at code 17, scaled by kdcode for each code away from it, and stops at tquit
bdrift rate vss v = {kdrift}*(1 + {kdcode}*(v(code) - 17))
bswing swing vss v = sin(2*pi*1e9*(v(freq)*time + 0.5*v(rate)*time^2))*(1 - v(dead)*u(time - 2n))*(1 - u(time - {tquit}))
+ + 0.05*v(dead)*u(time - 2n)

* the ac probe current is mirrored into the network below, which is at rest in the transient
vsensp outp drivep 0
vsensn outn driven 0
bdrivep drivep vss v = {vdd} + 0.5*v(amp)*v(swing) + v(netp)
bdriven driven vss v = {vdd} - 0.5*v(amp)*v(swing) + v(netn)
fnetp vss netp vsensp 1
fnetn vss netn vsensn 1

* common-mode tank on each side
rcmp netp vss {rcm}
lcmp netp vss {lcm}
ccmp netp vss {ccm}
rcmn netn vss {rcm}
lcmn netn vss {lcm}
ccmn netn vss {ccm}

* bank capacitance switched by the bits, as a cap whose far end follows the tank while its bit is low
blowp lowp vss v = v(netp)*(1 - (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/(15*{vdd}))
clowp netp lowp {15*cunit}
bmsbp msbp vss v = v(netp)*(1 - v(b4)/{vdd})
cmsbp netp msbp {16*cunit*cmsb}
blown lown vss v = v(netn)*(1 - (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/(15*{vdd}))
clown netn lown {15*cunit}
bmsbn msbn vss v = v(netn)*(1 - v(b4)/{vdd})
cmsbn netn msbn {16*cunit*cmsb}

* differential tank and a negative conductance present at the operating point with pd low only
rdm netp netn {rdm}
cdm netp netn {cdm}
vgate gate vss pwl(0 1 1p 0)
bneg netp netn i = -{gneg}*(1 + {gcode}*v(code))*v(gate)*(v(pd) < 0.5*{vdd} ? 1 : 0)*v(netp, netn)

* supply and bias loads
icore vdd vss {icore}
rib ib vss 10k

* stress nodes, each with a 3 V spike at 1 ns that the oxide figures must leave out, once in every run
vspike spike vss pulse(0 3 1n 50p 50p 500p 1u)
xcore outp outn spike vss core_stub
xvar outp outn vtune spike vss varactor_stub
xbanks outp outn b0 b4 spike vss bank_stub

.ends vco

.subckt core_stub outp outn spike vss
btail tail vss v = {taildc} + {tailgain}*(v(outp) - {vdd}) + v(spike)
.ends core_stub

.subckt varactor_stub outp outn vtune spike vss
bcom com vss v = v(vtune)
bga ga vss v = {gatedc} + {gainga}*(v(outp) - {vdd}) + v(spike)
bgb gb vss v = {gatedc} + {gaingb}*(v(outn) - {vdd}) + v(spike)
bvc vc vss v = {upperdc}
bgc gc vss v = v(vtune) + {gaingc}*(v(outp) - {vdd}) - v(spike)
bgd gd vss v = v(vtune) + {gaingd}*(v(outn) - {vdd}) - v(spike)
.ends varactor_stub

.subckt bank_stub outp outn b0 b4 spike vss
bda4 da4 vss v = {rda4}*(v(outp) - {vdd}) + v(spike)
bdb4 db4 vss v = {rdb4}*(v(outn) - {vdd}) + v(spike)
bcp4 cp4 vss v = {rcp4}*(v(outp) - {vdd}) + v(spike)
bda0 da0 vss v = {rda0}*(v(outp) - {vdd}) + v(spike)
bcp0 cp0 vss v = {rcp0}*(v(outp) - {vdd}) + v(spike)
.ends bank_stub
