.subckt pfd vdd vss ref fb en up upb dn dnb phase_ok

* idle pump drive
vup up vss 0
vupb upb vss {vdd}
vdn dn vss 0
vdnb dnb vss {vdd}

* phase_ok
* It rises after the falling edge of ref in cycle 1 when en is high and the skew lies inside both
* thresholds, and in a hold run it is low from the falling edge in cycle 2 for held cycles.
.param ok_level = {ten < 1n ? (lag < thr_ref ? (-lag < thr_fb ? vdd : 0) : 0) : 0}
.param hold_level = {hold_ref + hold_fb > 0 ? 0 : ok_level}
.param t_rise = {10.82n + delay_rise}
.param t_fall = {17.22n + delay_fall}
.param t_back = {17.22n + held * 6.4n + delay_rise}
vok phase_ok vss pwl(0 0 {t_rise} 0 {t_rise + 20p} {ok_level} {t_fall} {ok_level} {t_fall + 20p} {hold_level}
+ {t_back} {hold_level} {t_back + 20p} {ok_level} 1 {ok_level})

.ends pfd
