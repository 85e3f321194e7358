.subckt cml_buffer vdd vss inp inn outp outn ib

* input stage
xm1 midn inp tail1 vss sg13_lv_nmos w=6u l=0.13u ng=3  $ about 11 fF of gate on each tank side
xm2 midp inn tail1 vss sg13_lv_nmos w=6u l=0.13u ng=3  $ matched to xm1
xm3 tail1 ib vss vss sg13_lv_nmos w=80u l=0.5u ng=40  $ 40 units, 2.0 mA nominal for a fast first stage
xr1 vdd midn vss rppd w=4u l=4.8u  $ 330 ohm, 0.6 V settled into the output pair, large area for matching
xr2 vdd midp vss rppd w=4u l=4.8u  $ matched to xr1

* output stage
xm4 outn midp tail2 vss sg13_lv_nmos w=30u l=0.13u ng=15  $ steers the tail on 0.5 V of drive without loading the first stage further
xm5 outp midn tail2 vss sg13_lv_nmos w=30u l=0.13u ng=15  $ matched to xm4
xm6 tail2 ib vss vss sg13_lv_nmos w=180u l=0.5u ng=90  $ 90 units, 4.5 mA nominal, about 3.7 mA at 0.2 V of drain
xr3 vdd outn vss rppd w=8u l=4.96u  $ 170 ohm for about 0.6 V single-ended into 90 fF
xr4 vdd outp vss rppd w=8u l=4.96u  $ matched to xr3

* estimated wiring
xcw1 inp vss cparasitic c=2f  $ 20 um from the tank taps
xcw2 inn vss cparasitic c=2f  $ 20 um from the tank taps
xcw3 midn vss cparasitic c=3f  $ 30 um between stages
xcw4 midp vss cparasitic c=3f  $ 30 um between stages

.ends cml_buffer
