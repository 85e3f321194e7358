.subckt pfd vdd vss ref fb en up upb dn dnb phase_ok

* flip-flop clocks
erefd refd vss ref vss 1
efbd fbd vss fb vss 1

* requests and reset
* Each request rises at the 0.6 V crossing of its own input and falls 300 ps after the later one.
* A request longer than half a period is held for the whole run, as an unanswered edge would be.
vup up vss pulse(0 {vdd} {tref + 10p} 20p 20p {max(tfb - tref, 0) + 280p} {tfb - tref > 3n ? 1 : 6.4n})
vdn dn vss pulse(0 {vdd} {tfb + 10p} 20p 20p {max(tref - tfb, 0) + 280p} {tref - tfb > 3n ? 1 : 6.4n})
eupb upb vss vdd up 1
ednb dnb vss vdd dn 1
vrn rn vss pulse({vdd} 0 {max(tref, tfb) + 10p} 20p 20p 200p 6.4n)
vrst rst vss pulse(0 {vdd} {max(tref, tfb) + 160p} 20p 20p 100p 6.4n)

* phase test passing
vok phase_ok vss {vdd}

* 60 uA supply
rsupply vdd vss 20k

.ends pfd
