.subckt loop_filter vdd vss vtune preset vref_mid c1

* zero resistor and c1
* c1 is 60 pF, twice the plan's 30 pF. The damping grows with the square root of c1 while the
* bandwidth hardly moves, and on ff transistors at 125 C, where the oscillator gain falls to about
* 85 MHz/V at the window's top and the pump keeps less of its charge, 30 pF left 1.8 to 1.9 dB of peaking.
xr1 vtune c1 vss rppd w=1u l=62u  $ 16.0 kohm, 1 um wide like every bias rppd so icp times r tracks the sheet
xc1a c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1 (one mim stays below 5625 um2)
xc1b c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1
xc1c c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1
xc1d c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1
xc1e c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1
xc1f c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1
xc1g c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1
xc1h c1 vss cap_cmim w=70.7u l=70.7u  $ 7.5 pF, one eighth of c1

* c2 on vtune
* c2 is about 1.4 pF in all, the mim and about 0.17 pF of the node itself. Each pump pulse lifts
* vtune by its charge over c2, and the pump's switch nodes carry part of that jump's charge away,
* so a larger c2 keeps more of the pump's charge on the filter at the ends of the window. Its pole
* with r lowers the phase margin where the loop gain is highest (ss at -40 C): 2.0 pF there gave
* 2.3 dB of peaking, 1.2 pF keeps it near 1.3 dB.
xc2 vtune vss cap_cmim w=28.3u l=28.3u  $ 1.2 pF
xcw1 vtune vss cparasitic c=5f  $ 50 um of vtune wire to the pump and monitor

* preset complement
xinvn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives only the two pmos switch gates
xinvp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos width for a balanced edge

* preset switches to vref_mid
xsc1n c1 preset vref_mid vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 1.2 kohm with the pmos at mid-rail, where both devices have only 0.6 V of gate drive
xsc1p c1 presetb vref_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ twice the nmos width for the weaker pmos
xsvn vtune preset vref_mid vss sg13_lv_nmos w=1u l=0.13u ng=1  $ small, vtune carries only c2
xsvp vtune presetb vref_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ small to keep leakage and load off vtune
.ends loop_filter
