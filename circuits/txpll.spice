.subckt txpll vdd vss ref pd en preset b0 b1 b2 b3 b4 outp outn vt_low vt_high clk_ref2 clk_fb2 phase_ok

* bias and references
xbias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid bias

* detector, pump and filter
xpfd vdd vss ref fb en up upb dn dnb phase_ok pfd
xcp vdd vss ib_cp up upb dn dnb vtune cp
xfilter vdd vss vtune preset vref_mid loop_filter
xmon vdd vss vtune ib_cp vt_low vt_high vtune_monitor

* class-f2 oscillator
xvco vdd vss tankp tankn vtune ib_vco pd b0 b1 b2 b3 b4 vco

* feedback divider and output buffer, both loading the tank
xdiv vdd vss tankp tankn ib_cml fb fb_divider
xbuf vdd vss tankp tankn outp outn ib_buf cml_buffer

* halved clocks for the control logic
xref2 vdd vss ref clk_ref2 clk_ref2b tspc_div2
xfb2 vdd vss fb clk_fb2 clk_fb2b tspc_div2
.ends txpll
