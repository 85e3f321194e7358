* behavioural stand-ins for the divider bench, thresholds set by tests/test_divider_measures.py

.subckt cparasitic a b c=1f
c1 a b {c}
.ends cparasitic

* fb divides by 32 once the peak input a side reaches the threshold of its band point, else by 31
.subckt fb_divider vdd vss inp inn ib fb
.param threshold = {fin < 4.4e9 ? t4p3 : fin < 4.6e9 ? t4p5 : fin < 4.8e9 ? t4p7 : fin < 5.0e9 ? t4p9 :
+ fin < 5.2e9 ? t5p1 : fin < 5.4e9 ? t5p3 : fin < 5.6e9 ? t5p5 : t5p7}
.param ratio = {amp >= threshold ? 32 : ratio_below}
vfb fb vss pulse(0 {vdd} 0.5n 20p 20p {ratio / (2 * fin) - 20p} {ratio / fin})
rin inp inn 1k
.ends fb_divider
