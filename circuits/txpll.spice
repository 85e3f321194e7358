.subckt txpll vdd vss ref pd en preset b0 b1 b2 b3 b4 outp outn vt_low vt_high clk_ref2 clk_fb2 clk_fb2b phase_ok

* bias and references
xbias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias

* detector, pump and filter
xpfd vdd vss ref fb en up upb dn dnb phase_ok pfd
xcp vdd vss ib_cp up upb dn dnb vtune vint cp
xfilter vdd vss vtune preset vref_mid vint loop_filter
xmon vdd vss vtune ib_cp vt_low vt_high vtune_monitor

* class-f2 oscillator
xvco vdd vss tankp tankn vtune ib_vco pd vbank b0 b1 b2 b3 b4 vco

* feedback divider and output buffer, both loading the tank
xdiv vdd vss tankp tankn ib_cml fb fb_divider
xbuf vdd vss tankp tankn outp outn ib_buf cml_buffer

* halved clocks for the control logic
* Each halving stage is clocked through its own buffer. Its clock input load changes with its state,
* and on ref or fb directly that moved every other detector edge by about 1.7 ps.
xrh1n refh1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same small load as the detector's input buffer
xrh1p refh1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ 2:1 for a mid-rail trip point
xrh2n refh refh1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the halving stage's 7 fF clock load
xrh2p refh refh1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1 for equal rise and fall
xfh1n fbh1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as the ref path
xfh1p fbh1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as the ref path
xfh2n fbh fbh1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as the ref path
xfh2p fbh fbh1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as the ref path
xref2 vdd vss refh clk_ref2 clk_ref2b tspc_div2
xfb2 vdd vss fbh clk_fb2 clk_fb2b tspc_div2
.ends txpll
