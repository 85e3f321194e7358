.subckt vco vdd vss outp outn vtune ib pd vbank b0 b1 b2 b3 b4

xcore vdd vss outp outn ib pd vco_core
xbanks outp outn vdd vss vbank b0 b1 b2 b3 b4 tank_banks
xvar outp outn vtune vdd vss varactor
xcoil outp outn ct vss coil_diff
xcmcoil ct vdd vss coil_cm
xdecap vdd vss cm_decap

* tank wiring
xcwp outp vss cparasitic c=10f  $ 100 um joining core, banks, varactor and coil
xcwn outn vss cparasitic c=10f  $ matched side

.ends vco
