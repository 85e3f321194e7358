.subckt pfd vdd vss ref fb en up upb dn dnb phase_ok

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

* phase test
* One kit delay after a pump request rises (up or dn), a flip-flop samples whether that request
* is still alone, so a lead of more than the delay sets its flag. The requests are tapped at up
* and dn, not at ua and da: a tap of any size on da delays the end of the dn pulse through the
* nand pair and moves the offset. Each tap is about 3% of the pump gate and wire load.
xpu1n uab up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ smallest tap on up
xpu1p uab up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same as xpu1n
xpu2n uat uab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ copy of up for the phase test
xpu2p uat uab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpu2n
xpd1n dab dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ same tap on dn
xpd1p dab dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same as xpd1n
xpd2n dat dab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ copy of dn for the phase test
xpd2p dat dab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpd2n
xpudly cku uat vdd vss sg13g2_dlygate4sd3_1  $ sets the threshold
xpddly ckd dat vdd vss sg13g2_dlygate4sd3_1  $ same as xpudly
xpui1 uin uat pui vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ uin low while up is high and dn low
xpui2 pui dab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpui1
xpui3 uin uat vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpui1
xpui4 uin dab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpui1
xpdi1 din dat pdi vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ din low while dn is high and up low
xpdi2 pdi uab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpdi1
xpdi3 din dat vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpdi1
xpdi4 din uab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpdi1

* lead flags, high after a failing sample
xpu1 pua uin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ samples uin one delay after up rises
xpu2 pux cku pua vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpu1
xpu3 pux uin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpu1
xpu4 puy cku vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge while cku is low
xpu5 puy pux pub vss sg13_lv_nmos w=1u l=0.13u ng=1  $ evaluates on the rising edge
xpu6 pub cku vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpu5
xpu7 lu puy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ output stage, holds while cku is low
xpu8 lu cku puc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpu7
xpu9 puc puy vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpu7
xpd1 pda din vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ samples din one delay after dn rises
xpd2 pdx ckd pda vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpd1
xpd3 pdx din vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpd1
xpd4 pdy ckd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge while ckd is low
xpd5 pdy pdx pdb vss sg13_lv_nmos w=1u l=0.13u ng=1  $ evaluates on the rising edge
xpd6 pdb ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpd5
xpd7 ld pdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ output stage, holds while ckd is low
xpd8 ld ckd pdc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpd7
xpd9 pdc pdy vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpd7

* fail while either flag is set, either request is still alone, or en is low
* uin and din catch a request that never gets its partner, since no later edge comes to sample it.
xpg1 nolead lu pg1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ nor of the two flags
xpg2 pg1 ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpg1
xpg3 nolead lu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpg1
xpg4 nolead ld vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpg1
xpf1 fail nolead pf1 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ nand of nolead, uin, din and en
xpf2 pf1 uin pf2 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpf1
xpf3 pf2 din pf3 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpf1
xpf4 pf3 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpf1
xpf5 fail nolead vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpf1
xpf6 fail uin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpf1
xpf7 fail din vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpf1
xpf8 fail en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ same as xpf1

* retimed on the falling edge of ref and held for a second cycle
* A failing cycle keeps phase_ok low over the next two rising edges of ref, so the logic sees it
* whichever of the two its halved clock samples.
xprc1n refr1 refd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ smallest tap, refd must not slow
xprc1p refr1 refd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same as xprc1n
xprc2n refr2 refr1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ isolates refr1 from the clock load
xprc2p refr2 refr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ same as xprc2n
xprc3n refr refr2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ rises when ref falls, clocks both flip-flops
xprc3p refr refr2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xprc3n
xpfc1n fbr1 fbd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ dummy, keeps fbd loaded as refd
xpfc1p fbr1 fbd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same as xpfc1n
xpfc2n fbr2 fbr1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ same load on fbr1 as on refr1
xpfc2p fbr2 fbr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ same as xpfc2n
xps1 psa fail vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ latest cycle, ok1 high when it passed
xps2 psx refr psa vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xps1
xps3 psx fail vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xps1
xps4 psy refr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge while refr is low
xps5 psy psx psb vss sg13_lv_nmos w=1u l=0.13u ng=1  $ evaluates on the rising edge
xps6 psb refr vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xps5
xps7 ok1 psy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ output stage, holds while refr is low
xps8 ok1 refr psc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xps7
xps9 psc psy vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xps7
xpt1 pta ok1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ cycle before, fail2 high when it failed
xpt2 ptx refr pta vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpt1
xpt3 ptx ok1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as xpt1
xpt4 pty refr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge while refr is low
xpt5 pty ptx ptb vss sg13_lv_nmos w=1u l=0.13u ng=1  $ evaluates on the rising edge
xpt6 ptb refr vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpt5
xpt7 fail2 pty vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ output stage, holds while refr is low
xpt8 fail2 refr ptc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpt7
xpt9 ptc pty vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpt7

* phase_ok high when both cycles passed and en is high
xpo1 okn ok1 po1 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ nand of ok1 and en
xpo2 po1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpo1
xpo3 okn ok1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpo1
xpo4 okn en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xpo1
xpo5 phase_ok okn po5 vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ nor of okn and fail2, drives the pin
xpo6 po5 fail2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xpo5
xpo7 phase_ok okn vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpo5
xpo8 phase_ok fail2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xpo5
.ends pfd
