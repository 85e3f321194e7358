.subckt cp vdd vss ib up upb dn dnb vout vsense

* pmos reference from one ib unit
* The receiver's drain is held near 0.6 V by a cascode, so the unit is copied at the drain voltage
* the bias block is trimmed at and not at pg, which rises with the supply (4% more current at fast).
xbn bn ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ one 50 uA unit of ib
xbc pg gc bn vss sg13_lv_nmos w=20u l=0.5u ng=4  $ wide, holds bn near 0.6 V, in triode at the slow corner where pg is low anyway
xbf vss ib gc gc sg13_lv_pmos w=4u l=0.5u ng=1  $ follower, lifts ib by one vsg for the cascode gate
xbi gc pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2  $ about 8 uA for the follower
xbp pg pg vdd vdd sg13_lv_pmos w=60u l=1u ng=12  $ 1:5 to the up source, low vov for headroom
xcg pg vdd cap_cmim w=26u l=26u  $ about 1 pF, holds pg when sp jumps on a long steering pulse

* up source and steering
xup sp pg vdd vdd sg13_lv_pmos w=300u l=1u ng=60  $ 250 uA, vov low enough to stay out of triode at vout = 0.85 V and 1.14 V
xupo vout upb sp sp sg13_lv_pmos w=10u l=0.13u ng=5  $ keeps sp low enough for xup at the top of the window
xupd dum up sp sp sg13_lv_pmos w=10u l=0.13u ng=5  $ same as xupo

* down sink and steering
xdno vout dn sn vss sg13_lv_nmos w=10u l=0.13u ng=5  $ same gate area as xupo so up and dn see equal loads
xdnd dum dnb sn vss sg13_lv_nmos w=10u l=0.13u ng=5  $ same as xdno
xdn sn nbias vss vss sg13_lv_nmos w=10u l=1u ng=5  $ vgs near 0.65 V keeps xsb saturated at vout = 0.85 V

* estimated wire loads
xcwup up vss cparasitic c=5f  $ 30 um from the detector
xcwupb upb vss cparasitic c=5f  $ 30 um from the detector
xcwdn dn vss cparasitic c=5f  $ 30 um from the detector
xcwdnb dnb vss cparasitic c=5f  $ 30 um from the detector
xcwsp sp vss cparasitic c=3f  $ 15 um across the up source and its switches
xcwsn sn vss cparasitic c=3f  $ 15 um across the down sink and its switches

* replica branch at one fifth
xrp rp pg vdd vdd sg13_lv_pmos w=60u l=1u ng=12  $ one fifth of xup
xrpo rep vss rp rp sg13_lv_pmos w=2u l=0.13u ng=1  $ one fifth of xupo, always on
xrno rep vdd rn vss sg13_lv_nmos w=2u l=0.13u ng=1  $ one fifth of xdno, always on
xrn rn nbias vss vss sg13_lv_nmos w=2u l=1u ng=1  $ one fifth of xdn

* replica servo, drives nbias until rep equals vout
xst sa ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ 50 uA tail, one ib unit
xsa sd rep sa vss sg13_lv_nmos w=10u l=0.5u ng=2  $ near weak inversion so the pair works at vout = 0.35 V
* The servo's reference is vsense, the filter's integrating node C1, which carries vtune's level
* without the jump of each pump pulse. Sensing vtune itself, the jump moved nbias and the down
* current within the same cycle, and part of the down side's charge did not reach the filter.
xsb nbias vsense sa vss sg13_lv_nmos w=10u l=0.5u ng=2  $ same as xsa
xsc sd sd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  $ wide for low vsg, keeps xsa saturated up to vout = 0.85 V at 1.14 V
xsd nbias sd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  $ same as xsc
xcs nbias vss cap_cmim w=12u l=12u  $ about 0.22 pF, holds nbias against the steering kicks on sn

* servo compensation
* The servo is a two-stage loop (ota, then xrn into the high-impedance rep node), so it is Miller
* compensated across xrn, with xrz in series to place the zero of xcc.
xcc nbias cz cap_cmim w=36u l=36u  $ about 2 pF, sets the servo bandwidth
xrz cz rep vss rppd w=1u l=15u  $ about 4 kohm, damps the servo at the slow corner where 2 kohm rings

* dummy buffer, holds dum at vout
* A single-stage follower sat 10 to 17 mV off vout at the window edges, because its pair drains sit
* at different voltages, and that offset on the steering nodes moved the static offset by about
* 1 ps per mV. The second stage takes the pair's output at the diode's own level.
xft fa ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ 50 uA tail, one ib unit
xfa fd dum fa vss sg13_lv_nmos w=10u l=0.5u ng=2  $ same pair as the servo, feedback on the diode side
xfb fo vout fa vss sg13_lv_nmos w=10u l=0.5u ng=2  $ same as xfa
xfc fd fd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  $ same as xsc
xfd fo fd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  $ same as xsc
xfo dum fo vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8  $ twice xfc, so it carries the sink's 50 uA with fo at the diode's level
xfs dum ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ 50 uA sink, one ib unit
xfm fo fz cap_cmim w=36u l=36u  $ about 2 pF, miller across the second stage
xfz fz dum vss rppd w=1u l=15u  $ about 4 kohm, zero for the miller capacitor
* While one pump leads, dum carries the other pump's whole current and the buffer cannot follow
* within the pulse. With 0.6 pF dum moved 20 mV against vout, and the up current that both
* switches divided during an edge went to the lower node, which cost the share about 0.08 at 0.85 V.
xcf dum vss cap_cmim w=56.6u l=56.6u  $ about 4.7 pF, holds dum within about 4 mV of its level over a 60 ps lead
.ends cp
