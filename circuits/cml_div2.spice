.subckt cml_div2 vdd vss inp inn outp outn ib

* clock coupling and bias
* the tank common mode (vdd) leaves no headroom under the latch stack, so the clock is ac coupled
* and re-biased at 0.75 vdd, where the tail keeps about 0.2 V
xcp inp ckp cap_cmim w=8u l=8u  $ 97 fF against about 30 fF at the clock gates, 0.75 of the tank swing passes
xcn inn ckn cap_cmim w=8u l=8u  $ as xcp
xrp ckp vc vss rppd w=0.5u l=19u  $ 10 kohm feed, high-pass corner near 150 MHz
xrn ckn vc vss rppd w=0.5u l=19u  $ as xrp
xrt vdd vc vss rppd w=0.5u l=15u  $ with xrb sets vc = 0.75 vdd at 37 uA
xrb vc vss vss rppd w=0.5u l=46u  $ 24 kohm lower leg

* master latch, transparent while inn is high
xmt tm ib vss vss sg13_lv_nmos w=28u l=0.5u ng=14  $ 14 units of ib, 0.7 mA, since 12 units on the slow corner's unit needed 0.22 V of input at 5.7 GHz with the 14 um hold pair
xmck1 sm1 ckn tm vss sg13_lv_nmos w=8u l=0.13u ng=4  $ steers the tail with 0.12 V of clock at the slow corner
xmck2 sm2 ckp tm vss sg13_lv_nmos w=8u l=0.13u ng=4  $ as xmck1
xmd1 mn outn sm1 vss sg13_lv_nmos w=6u l=0.13u ng=3  $ track pair, low vgs for stack headroom
xmd2 mp outp sm1 vss sg13_lv_nmos w=6u l=0.13u ng=3  $ as xmd1
xmx1 mp mn sm2 vss sg13_lv_nmos w=14u l=0.13u ng=7  $ holds the state on the slow corner's 44 uA unit, where 10 um needed 0.27 V of input at 4.3 GHz
xmx2 mn mp sm2 vss sg13_lv_nmos w=14u l=0.13u ng=7  $ as xmx1
xrm1 vdd mp vss rppd w=2u l=6u  $ 810 ohm, 0.4 V swing at 0.5 mA
xrm2 vdd mn vss rppd w=2u l=6u  $ as xrm1

* slave latch, transparent while inp is high
xst ts ib vss vss sg13_lv_nmos w=28u l=0.5u ng=14  $ as xmt
xsck1 ss1 ckp ts vss sg13_lv_nmos w=8u l=0.13u ng=4  $ as xmck1
xsck2 ss2 ckn ts vss sg13_lv_nmos w=8u l=0.13u ng=4  $ as xmck1
xsd1 outn mp ss1 vss sg13_lv_nmos w=6u l=0.13u ng=3  $ as xmd1
xsd2 outp mn ss1 vss sg13_lv_nmos w=6u l=0.13u ng=3  $ as xmd1
xsx1 outp outn ss2 vss sg13_lv_nmos w=14u l=0.13u ng=7  $ as xmx1
xsx2 outn outp ss2 vss sg13_lv_nmos w=14u l=0.13u ng=7  $ as xmx1
xrs1 vdd outp vss rppd w=2u l=6u  $ as xrm1
xrs2 vdd outn vss rppd w=2u l=6u  $ as xrm1
.ends cml_div2
