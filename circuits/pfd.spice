.subckt pfd vdd vss ref fb en up upb dn dnb

* input buffers, ref and fb identical
xbr1n refi ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small first stage to load the pin lightly
xbr1p refi ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ 2:1 for a mid-rail trip point
xbr2n refd refi vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the flip-flop clock gates, fanout about 3
xbr2p refd refi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1 for equal rise and fall
xbf1n fbi fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as the ref path
xbf1p fbi fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as the ref path
xbf2n fbd fbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as the ref path
xbf2p fbd fbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as the ref path

* ref flip-flop
xur1 ur1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ series pair precharges xu while ref is low
xur2 xu refd ur1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xur1
xur3 xu rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ reset discharge, on the timed reset path
xur4 yu xu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ pulls yu up on reset, sets the up fall
xur5 yu refd ur2 vss sg13_lv_nmos w=2u l=0.13u ng=1  $ evaluates on the ref edge
xur6 ur2 xu vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xur5
xur7 ua yu vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ fast edge for both output paths
xur8 ua yu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ 2:1 for equal rise and fall
xur9 up vdd ua vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ always-on pass gate, narrow so up lags just enough to cancel the steering charge
xur10 up vss ua vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ same as xur9
xur11 upb ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ drives a 10 um pump switch
xur12 upb ua vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ 2:1 for equal rise and fall

* fb flip-flop
* The output stage differs from the ref flip-flop on purpose. In both pumps the dummy switch
* is driven through the pass gate and turns off first, so the up and dn pulses see the same
* steering glitch at their start and the glitch charge cancels at the output.
xdf1 df1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ input stages same as the ref flip-flop
xdf2 xd fbd df1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xur2
xdf3 xd rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xur3
xdf4 yd xd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ same as xur4
xdf5 yd fbd df2 vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xur5
xdf6 df2 xd vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xur6
xdf7 dn yd vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ drives a 10 um pump switch and the reset gate
xdf8 dn yd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ 2:1 for equal rise and fall
xdf9 dnb vdd yd vss sg13_lv_nmos w=2u l=0.13u ng=1  $ always-on pass gate, dnb leads dn like up leads upb
xdf10 dnb vss yd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ same as xdf9

* reset from up and dn
xra1 rn ua vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum load on ua
xra2 rn dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum load on dn
xra3 rn ua ra vss sg13_lv_nmos w=1u l=0.13u ng=1  $ series pair
xra4 ra dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xra3

* reset delay
xrd1n rd1 rn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ narrow to charge xcd slowly
xrd1p rd1 rn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ same as xrd1n
xcd rd1 vss cap_cmim w=2u l=2u  $ about 6 fF, sets about half of the 150 ps
xrd2n rd2 rd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ restores the slow edge
xrd2p rd2 rd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xrd2n

* reset gate, also held by en low
xrg1 rst rd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ drives four reset gates
xrg2 rst en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ en low forces reset
xrg3 rst rd2 rg vss sg13_lv_nmos w=1u l=0.13u ng=1  $ series pair
xrg4 rg en vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xrg3
.ends pfd
