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

* estimated wire loads
xcwrefd refd vss cparasitic c=2f  $ 10 um to the ref flip-flop, same as fbd
xcwfbd fbd vss cparasitic c=2f  $ 10 um to the fb flip-flop, same as refd
xcwrst rst vss cparasitic c=3f  $ 15 um to both flip-flops

* ref flip-flop
xur1 ur1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ series pair precharges xu while ref is low
xur2 xu refd ur1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xur1
xur3 xu rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ reset discharge, on the timed reset path
xur4 yu xu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ pulls yu up on reset, sets the up fall
xur5 yu refd ur2 vss sg13_lv_nmos w=2u l=0.13u ng=1  $ evaluates on the ref edge
xur6 ur2 xu vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xur5
xur7 ua yu vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ up request, also feeds the reset gate
xur8 ua yu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1 for equal rise and fall
xur9 yut vdd yu vss sg13_lv_nmos w=1u l=0.13u ng=1  $ always-on pass gate, same delay as xur7 and xur8
xur10 yut vss yu vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xur9

* up steering drive
* The cross-coupled nor pair lets neither upb nor up rise before the other has fallen, so one
* pump switch is always on and sp never floats during a transition.
xuo1 uo1 ua vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ narrower than xud1, trims the up width to match dn
xuo2 upb up uo1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ same as xuo1
xuo3 upb ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ turns the output switch on fast
xuo4 upb up vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xuo3
xud1 ud1 yut vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ series pair, 2x for the stack
xud2 up upb ud1 vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ same as xud1
xud3 up yut vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ drives a 10 um pump switch
xud4 up upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xud3

* fb flip-flop, same as the ref flip-flop
xdf1 df1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xur1
xdf2 xd fbd df1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xur2
xdf3 xd rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xur3
xdf4 yd xd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ same as xur4
xdf5 yd fbd df2 vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xur5
xdf6 df2 xd vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as xur6
xdf7 da yd vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xur7
xdf8 da yd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xur8
xdf9 ydt vdd yd vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xur9
xdf10 ydt vss yd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xur10

* dn steering drive
* The nand pair mirrors the nor pair for the nmos switches, with the pass gate on the output
* side this time, so both pumps switch at the same logic depth.
xdo1 dn ydt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ turns the output switch on fast
xdo2 dn dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xdo1
xdo3 dn ydt do3 vss sg13_lv_nmos w=4u l=0.13u ng=1  $ series pair, 2x for the stack
xdo4 do3 dnb vss vss sg13_lv_nmos w=4u l=0.13u ng=1  $ same as xdo3
xdd1 dnb da vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ drives a 10 um pump switch
xdd2 dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xdd1
xdd3 dnb da dd3 vss sg13_lv_nmos w=4u l=0.13u ng=1  $ series pair, 2x for the stack
xdd4 dd3 dn vss vss sg13_lv_nmos w=4u l=0.13u ng=1  $ same as xdd3

* reset when both requests are high
xra1 rn ua vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum load on ua
xra2 rn da vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum load on da
xra3 rn ua ra vss sg13_lv_nmos w=1u l=0.13u ng=1  $ series pair
xra4 ra da vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xra3

* reset delay
xrd1n rd1 rn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ narrow to charge xcd slowly
xrd1p rd1 rn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ same as xrd1n
xcd rd1 vss cap_cmim w=1.3u l=1.3u  $ about 3 fF, brings the reset delay to about 150 ps
xrd2n rd2 rd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ restores the slow edge
xrd2p rd2 rd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xrd2n

* reset gate, also held by en low
xrg1 rst rd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ drives four reset gates
xrg2 rst en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ en low forces reset
xrg3 rst rd2 rg vss sg13_lv_nmos w=1u l=0.13u ng=1  $ series pair
xrg4 rg en vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xrg3
.ends pfd
