.subckt vco_core vdd vss outp outn ib pd

* cross-coupled pair
xm1 outp outn tail vss sg13_lv_nmos w=100u l=0.13u ng=50  $ wide for gm at low overdrive, start-up margin 1.5 at code 31 at slow
xm2 outn outp tail vss sg13_lv_nmos w=100u l=0.13u ng=50  $ matched to xm1

* tail mirror from the ptat unit
xtail tail gate vss vss sg13_lv_nmos w=128u l=0.5u ng=64  $ 64 units, 3.6 mA at typical, 3.8 mA at slow and 3.5 mA at fast
xrf ib gate vss rppd w=0.5u l=9.3u  $ 5 kohm, with xcf filters bias noise above 16 MHz
xcf gate vss cap_cmim w=36.5u l=36.5u  $ 2 pF tail gate decoupling
xpd gate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pulls the tail gate low in power-down

.ends vco_core
