.subckt vco_core vdd vss outp outn ib pd

* cross-coupled pair
xm1 outp outn tail vss sg13_lv_nmos w=40u l=0.13u ng=20  $ negative conductance 1.9 times the tank loss at typical, 1.3 times at slow
xm2 outn outp tail vss sg13_lv_nmos w=40u l=0.13u ng=20  $ matched to xm1

* tail mirror from the unit bias
xtail tail gate vss vss sg13_lv_nmos w=136u l=0.5u ng=68  $ 68 units of 50 uA, 3.4 mA for 0.67 V peak differential at the preset code and at most 0.8 V at fast
xrf ib gate vss rppd w=0.5u l=9.3u  $ 5 kohm, with xcf filters bias noise above 16 MHz
xcf gate vss cap_cmim w=36.5u l=36.5u  $ 2 pF tail gate decoupling
xpd gate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pulls the tail gate low in power-down

.ends vco_core
