.subckt varactor outp outn vtune vdd vss

* lower slice: nmos, channel on vtune, gate held at 0.63 vdd, steepest near vtune 0.4 V
xcap outp ga cap_cmim w=13.1u l=13.1u  $ 260 fF, ac coupling so the oxide sees the gate bias and not the tank
xcan outn gb cap_cmim w=13.1u l=13.1u  $ matched side
xvap com ga com vss sg13_lv_nmos w=22u l=0.25u ng=22 rfmode=1  $ inversion-mode varactor, l=0.25u keeps q near 16
xvan com gb com vss sg13_lv_nmos w=22u l=0.25u ng=22 rfmode=1  $ matched side
xrt vtune com vss rppd w=0.5u l=3.58u  $ 2 kohm, keeps the slice out of the common-mode tank

* gate bias of the lower slice
xrtop vdd vb vss rppd w=0.5u l=107.4u  $ 56 kohm, 8 uA divider
xrbot vb vss vss rppd w=0.5u l=180.5u  $ 94 kohm
xcb1 vb vss cap_cmim w=57.7u l=57.7u  $ 5 pF, with xcb2 filters divider noise above 0.5 MHz
xcb2 vb vss cap_cmim w=57.7u l=57.7u  $ 5 pF
xrga vb ga vss rppd w=0.5u l=18.96u  $ 10 kohm, small loss against the 5 GHz swing
xrgb vb gb vss rppd w=0.5u l=18.96u  $ matched side

* upper slice: pmos, gate on vtune, channel and well near vdd, steepest near vtune 0.75 V
* no body effect, so its transition sits higher in the window than an nmos slice could
xcbp outp gc cap_cmim w=16.6u l=16.6u  $ 415 fF, scaled with the slice
xcbn outn gd cap_cmim w=16.6u l=16.6u  $ matched side
xvbp vc gc vc vc sg13_lv_pmos w=27u l=0.25u ng=27 rfmode=1  $ inversion-mode varactor in its own well, 27 fingers hold the gain and the loop bandwidth at the top of the window at slow
xvbn vc gd vc vc sg13_lv_pmos w=27u l=0.25u ng=27 rfmode=1  $ matched side
xrc vdd vc vss rppd w=0.5u l=18.96u  $ 10 kohm, keeps the slice out of the common-mode tank
xrgc vtune gc vss rppd w=0.5u l=9.3u  $ 5 kohm, tuning pole near 65 MHz with the 415 fF coupling cap and the gate
xrgd vtune gd vss rppd w=0.5u l=9.3u  $ matched side

* oxide clamp of the upper slice
* with vtune near 0 V the channel would sit a full vdd above the gate. A pmos diode from vc into a
* pmos follower on vtune pulls vc down to about vtune + 0.9 V. Only gates touch vtune, so the clamp puts no
* current on the loop filter, and in the window it is off.
xcl1 vc ncl ncl vc sg13_lv_pmos w=20u l=0.13u ng=10  $ wide, so vsg stays near the threshold
xcl2 ncl vtune vss ncl sg13_lv_pmos w=20u l=0.13u ng=10  $ follower on vtune

.ends varactor
