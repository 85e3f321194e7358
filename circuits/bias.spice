.subckt bias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank

* power-down complement
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter, drives two gates
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos width

* current-mode bandgap core
xpc1 va pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1  $ 25 uA at vsg 0.63 V, still saturated with 0.34 V across it at 1.14 V and -40 C
xpc2 vb pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1  $ matched to xpc1
xq1 va va vss vss npn13G2 Nx=1  $ unit emitter
xq2a ve ve vss vss npn13G2 Nx=1  $ eight unit emitters give dvbe = vt ln 8
xq2b ve ve vss vss npn13G2 Nx=1  $ second of eight
xq2c ve ve vss vss npn13G2 Nx=1  $ third of eight
xq2d ve ve vss vss npn13G2 Nx=1  $ fourth of eight
xq2e ve ve vss vss npn13G2 Nx=1  $ fifth of eight
xq2f ve ve vss vss npn13G2 Nx=1  $ sixth of eight
xq2g ve ve vss vss npn13G2 Nx=1  $ seventh of eight
xq2h ve ve vss vss npn13G2 Nx=1  $ eighth of eight
xr2 vb ve vss rppd w=1u l=26u  $ ptat part, r1 / r2 set for a flat icp times r from -40 to 125 C
xr1a va vss vss rppd w=1u l=184.5u  $ ctat part, sets the 25 uA level with xr2
xr1b vb vss vss rppd w=1u l=175.3u  $ 5% below xr1a, so with both bipolars off vb sits below va and the amplifier raises the current

* core amplifier
xan1 an vb at vss sg13_lv_nmos w=2u l=1u ng=1  $ weak inversion at 2.5 uA, inputs sit at one vbe
xan2 pg va at vss sg13_lv_nmos w=2u l=1u ng=1  $ matched to xan1
xap1 an an vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1  $ same current density as xpc1 so pg sits at its own vsg
xap2 pg an vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1  $ matched to xap1
xat at nb vss vss sg13_lv_nmos w=2u l=1u ng=1  $ 5 uA tail, same as the nb diode
xcc pg vdd cap_cmim w=26u l=26u  $ 1 pF holds vsg through supply steps and sets the dominant pole

* internal nmos reference
xpnb nb pg vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1  $ one fifth of xpc1, 5 uA
xnb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1  $ 5 uA diode for the amplifier tails

* start-up
* holds pg low until the bipolar branch current, copied from pv, outruns a 1/16 copy of the
* core current. A sense on va alone lets pg go near va = 0.3 V, where the amplifier's offset
* under mismatch can outweigh the branches' imbalance.
xsu1 sup pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1  $ long weak pull-up, below 1 uA, starts sup with the core off
xsu7 sup pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1  $ 1/16 of the core current, 1.6 uA
xsu5 sn pv vdd vdd sg13_lv_pmos w=1u l=1u ng=1  $ 1/12 of pv, one sixth of the bipolar branch current, 1.5 uA
xsu6 sn sn vss vss sg13_lv_nmos w=1u l=1u ng=1  $ diode of the sense mirror
xsu2 sup sn vss vss sg13_lv_nmos w=4u l=1u ng=2  $ four times xsu6, releases pg at a bipolar share near 0.1
xsu3 pg sup vss vss sg13_lv_nmos w=0.5u l=2u ng=1  $ long, only pulls pg far enough to start the core
xsu4 sup pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds start-up off in power-down

* power-down clamps
xpdg pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ turns every pmos source off
xpdc ib_cp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pulls the bias node to vss
xpdv ib_vco pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pulls the bias node to vss
xpdm ib_cml pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pulls the bias node to vss
xpdb ib_buf pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pulls the bias node to vss

* unit outputs
xpoc ib_cp pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2  $ two core units, 50 uA
xnoc ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ unit diode every receiver mirrors
xpom ib_cml pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2  $ two core units, 50 uA
xnom ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ unit diode every receiver mirrors
xpob ib_buf pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2  $ two core units, 50 uA
xnob ib_buf ib_buf vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ unit diode every receiver mirrors

* ptat unit for the oscillator tail
* the tail follows absolute temperature, not the bandgap, so the pair's gm holds up at 125 C
* and the amplitude stays below 0.8 V at -40 C
xqv1 pv va vss vss npn13G2 Nx=1  $ copies the ptat current of xq1, about 9 uA
xqv2 pv va vss vss npn13G2 Nx=1  $ second copy
xpvd pv pv vdd vdd sg13_lv_pmos w=12u l=1u ng=3  $ ptat diode, wide so pv stays within 0.1 V of va at ss, 1.14 V and 125 C
xpvo ib_vco pv vdd vdd sg13_lv_pmos w=36u l=1u ng=9  $ three times the diode, 55 uA at typical
xpvu pv pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ power-down pull-up
xnov ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ unit diode the tail mirrors

* mid-rail reference
xpvr vr pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1  $ one core unit, 25 uA
xrvr vr vss vss rppd w=1u l=94.7u  $ 24 kohm, 25 uA gives 0.6 V that tracks the bandgap

* mid-rail buffer
xbn1 bd vr bt vss sg13_lv_nmos w=10u l=0.5u ng=2  $ wide for low vgs, keeps the tail out of triode
xbn2 vref_mid vref_mid bt vss sg13_lv_nmos w=10u l=0.5u ng=2  $ matched to xbn1
xbp1 bd bd vdd vdd sg13_lv_pmos w=8u l=1u ng=1  $ 25 uA, same density as the core
xbp2 vref_mid bd vdd vdd sg13_lv_pmos w=8u l=1u ng=1  $ matched to xbp1
xbt bt nb vss vss sg13_lv_nmos w=20u l=1u ng=4  $ ten times xnb, 50 uA so the filter's 60 pF slews 0.4 V in 0.5 us
xcr vref_mid vss cap_cmim w=36.5u l=36.5u  $ 2 pF keeps the buffer's unity-gain bandwidth below its mirror pole

* keeper level of the bank switch nodes
* kept apart from the varactor's bias, so that a bit switching off never kicks the tuning curve
xpvk vkt pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ opens the divider in power-down
xrvk1 vkt vbank vss rppd w=0.5u l=27.4u  $ 14.4 kohm, with xrvk2 and xpvk sets vbank at 0.685 vdd
xrvk2 vbank vss vss rppd w=0.5u l=64.3u  $ 33.6 kohm, 25 uA keeps the keepers' leakage droop small
xcvk vbank vss cap_cmim w=57.7u l=57.7u  $ 5 pF holds vbank against the keepers' carrier-rate current and slows the dip of a bit switching off
.ends bias
