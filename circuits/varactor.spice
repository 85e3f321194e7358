.subckt varactor outp outn vtune vdd vss

* ac coupling, so the oxide sees the gate bias and not the tank common mode of vdd
xccp outp gp cap_cmim w=18.2u l=18.2u  $ 500 fF, 2.4 times the varactor at full inversion
xccn outn gn cap_cmim w=18.2u l=18.2u  $ matched side

* inversion-mode varactors, channel on the common node
xvp com gp com vss sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1  $ 55 to 180 fF for 130 MHz/V at typical, l=0.25u keeps q near 16
xvn com gn com vss sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1  $ matched side
xrt vtune com vss rppd w=0.5u l=3.58u  $ 2 kohm, keeps the varactor out of the common-mode tank

* gate bias near 0.71 vdd
xrtop vdd vb vss rppd w=0.5u l=83.4u  $ 43.5 kohm, 8 uA divider
xrbot vb vss vss rppd w=0.5u l=204.5u  $ 106.5 kohm
xcb1 vb vss cap_cmim w=57.7u l=57.7u  $ 5 pF, with xcb2 filters divider noise above 0.5 MHz
xcb2 vb vss cap_cmim w=57.7u l=57.7u  $ 5 pF
xrgp vb gp vss rppd w=0.5u l=18.96u  $ 10 kohm, small loss against the 5 GHz swing
xrgn vb gn vss rppd w=0.5u l=18.96u  $ matched side

.ends varactor
