.subckt tank_banks outp outn vdd vss vbank b0 b1 b2 b3 b4

* fixed capacitance, trimmed for 5.000 GHz at code 14 and for f_cm = 2 f_dm on the extracted banks,
* whose wiring adds about 60 fF differential and 70 fF common mode a side at code 14
* Every switch node is pulled to vss while its bit is on and held at vbank by a small pmos keeper
* while it is off. A floating node is pumped by the swing and drifts the oscillator for microseconds.
xfd outp outn cap_cmim w=17.20u l=17.20u  $ floating part of c_dm
xfp outp vss cap_cmim w=2.17u l=2.17u  $ trim of c_cm, the drawn wiring carries the rest
xfn outn vss cap_cmim w=2.17u l=2.17u  $ matched side

* differential bank, bit 0
xdp0_0 outp da0 cap_cmim w=4.33u l=4.33u  $ lsb unit, 9% above 4.14 um for the switch node's fixed wiring
xdn0_0 outn db0 cap_cmim w=4.33u l=4.33u  $ matched side
xsd0 da0 b0 db0 vss sg13_lv_nmos w=12u l=0.13u ng=4  $ 12 um a unit, binary-weighted with its mims
xpda0 da0 b0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ weak pull-down, holds the switch node at vss when on
xkda0 da0 b0 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xpdb0 db0 b0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ matched side
xkdb0 db0 b0 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* common-mode bank, bit 0
xcp0_0 outp cp0 cap_cmim w=2.19u l=2.19u  $ lsb unit, 11% above 2.08 um for the switch node's fixed wiring
xcn0_0 outn cn0 cap_cmim w=2.19u l=2.19u  $ matched side
xscp0 cp0 b0 vss vss sg13_lv_nmos w=5u l=0.13u ng=2  $ 5 um a unit, binary-weighted with its mims
xkcp0 cp0 b0 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xscn0 cn0 b0 vss vss sg13_lv_nmos w=5u l=0.13u ng=2  $ matched side
xkcn0 cn0 b0 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* differential bank, bit 1
xdp1_0 outp da1 cap_cmim w=4.23u l=4.23u  $ 4% above 4.14 um, as bit 0
xdn1_0 outn db1 cap_cmim w=4.23u l=4.23u  $ matched side
xdp1_1 outp da1 cap_cmim w=4.23u l=4.23u  $ repeated lsb unit
xdn1_1 outn db1 cap_cmim w=4.23u l=4.23u  $ matched side
xsd1 da1 b1 db1 vss sg13_lv_nmos w=24u l=0.13u ng=8  $ 12 um a unit, binary-weighted with its mims
xpda1 da1 b1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ weak pull-down, holds the switch node at vss when on
xkda1 da1 b1 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xpdb1 db1 b1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ matched side
xkdb1 db1 b1 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* common-mode bank, bit 1
xcp1_0 outp cp1 cap_cmim w=2.13u l=2.13u  $ 5% above 2.08 um, as bit 0
xcn1_0 outn cn1 cap_cmim w=2.13u l=2.13u  $ matched side
xcp1_1 outp cp1 cap_cmim w=2.13u l=2.13u  $ repeated lsb unit
xcn1_1 outn cn1 cap_cmim w=2.13u l=2.13u  $ matched side
xscp1 cp1 b1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4  $ 5 um a unit, binary-weighted with its mims
xkcp1 cp1 b1 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xscn1 cn1 b1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4  $ matched side
xkcn1 cn1 b1 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* differential bank, bit 2
xdp2_0 outp da2 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn2_0 outn db2 cap_cmim w=4.14u l=4.14u  $ matched side
xdp2_1 outp da2 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn2_1 outn db2 cap_cmim w=4.14u l=4.14u  $ matched side
xdp2_2 outp da2 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn2_2 outn db2 cap_cmim w=4.14u l=4.14u  $ matched side
xdp2_3 outp da2 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn2_3 outn db2 cap_cmim w=4.14u l=4.14u  $ matched side
xsd2 da2 b2 db2 vss sg13_lv_nmos w=48u l=0.13u ng=16  $ 12 um a unit, binary-weighted with its mims
xpda2 da2 b2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ weak pull-down, holds the switch node at vss when on
xkda2 da2 b2 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xpdb2 db2 b2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ matched side
xkdb2 db2 b2 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* common-mode bank, bit 2
xcp2_0 outp cp2 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn2_0 outn cn2 cap_cmim w=2.08u l=2.08u  $ matched side
xcp2_1 outp cp2 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn2_1 outn cn2 cap_cmim w=2.08u l=2.08u  $ matched side
xcp2_2 outp cp2 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn2_2 outn cn2 cap_cmim w=2.08u l=2.08u  $ matched side
xcp2_3 outp cp2 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn2_3 outn cn2 cap_cmim w=2.08u l=2.08u  $ matched side
xscp2 cp2 b2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8  $ 5 um a unit, binary-weighted with its mims
xkcp2 cp2 b2 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xscn2 cn2 b2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8  $ matched side
xkcn2 cn2 b2 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* differential bank, bit 3
xdp3_0 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_0 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_1 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_1 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_2 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_2 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_3 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_3 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_4 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_4 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_5 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_5 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_6 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_6 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xdp3_7 outp da3 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn3_7 outn db3 cap_cmim w=4.14u l=4.14u  $ matched side
xsd3 da3 b3 db3 vss sg13_lv_nmos w=96u l=0.13u ng=32  $ 12 um a unit, binary-weighted with its mims
xpda3 da3 b3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ weak pull-down, holds the switch node at vss when on
xkda3 da3 b3 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xpdb3 db3 b3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ matched side
xkdb3 db3 b3 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* common-mode bank, bit 3
xcp3_0 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_0 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_1 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_1 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_2 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_2 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_3 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_3 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_4 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_4 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_5 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_5 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_6 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_6 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xcp3_7 outp cp3 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn3_7 outn cn3 cap_cmim w=2.08u l=2.08u  $ matched side
xscp3 cp3 b3 vss vss sg13_lv_nmos w=40u l=0.13u ng=16  $ 5 um a unit, binary-weighted with its mims
xkcp3 cp3 b3 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xscn3 cn3 b3 vss vss sg13_lv_nmos w=40u l=0.13u ng=16  $ matched side
xkcn3 cn3 b3 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* differential bank, bit 4
xdp4_0 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_0 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_1 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_1 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_2 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_2 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_3 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_3 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_4 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_4 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_5 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_5 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_6 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_6 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_7 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_7 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_8 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_8 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_9 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_9 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_10 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_10 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_11 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_11 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_12 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_12 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_13 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_13 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_14 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_14 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xdp4_15 outp da4 cap_cmim w=4.14u l=4.14u  $ repeated lsb unit
xdn4_15 outn db4 cap_cmim w=4.14u l=4.14u  $ matched side
xsd4 da4 b4 db4 vss sg13_lv_nmos w=192u l=0.13u ng=64  $ 12 um a unit, binary-weighted with its mims
xpda4 da4 b4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ weak pull-down, holds the switch node at vss when on
xkda4 da4 b4 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xpdb4 db4 b4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  $ matched side
xkdb4 db4 b4 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

* common-mode bank, bit 4
xcp4_0 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_0 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_1 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_1 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_2 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_2 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_3 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_3 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_4 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_4 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_5 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_5 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_6 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_6 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_7 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_7 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_8 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_8 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_9 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_9 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_10 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_10 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_11 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_11 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_12 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_12 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_13 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_13 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_14 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_14 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xcp4_15 outp cp4 cap_cmim w=2.08u l=2.08u  $ repeated lsb unit
xcn4_15 outn cn4 cap_cmim w=2.08u l=2.08u  $ matched side
xscp4 cp4 b4 vss vss sg13_lv_nmos w=80u l=0.13u ng=32  $ 5 um a unit, binary-weighted with its mims
xkcp4 cp4 b4 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ keeper, holds the node at vbank while the bit is off
xscn4 cn4 b4 vss vss sg13_lv_nmos w=80u l=0.13u ng=32  $ matched side
xkcn4 cn4 b4 vbank vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ matched side

.ends tank_banks
