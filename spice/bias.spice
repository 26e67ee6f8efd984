.subckt bias ibias en nbias pbias pcasc timer_feed vdd vss
* enable
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* input diode
* nmos unit: sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* the diode stays connected with en low so that the ibias pin never floats
xlevel ibias gate_ref vss sky130_fd_pr__res_high_po w=0.35 l=36 $ holds the reference drain near 0.35 V, where the tails sit
xcasc_in gate_ref ibias tap_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xref tap_in gate_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ saturated at 0.25 V at ss, -40 C

* nbias switch
xnb_pass gate_ref en nbias vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ almost no overdrive at ss, 1.62 V, -40 C, so it is wide to settle in time
xnb_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* pmos reference
* pmos unit: sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pmos cascode: sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink tap_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_sink pcasc ibias tap_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ in triode at 1.62 V, where pcasc falls to 0.27 V
xshift pbias pcasc vss sky130_fd_pr__res_high_po w=0.35 l=6
xpref_1 tap_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ vsg reaches 1.28 V at ss, -40 C, which leaves pbias 0.34 V at 1.62 V
xpref_2 tap_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcasc_1 pbias pcasc tap_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short channel lowers its vsg, so the unit keeps about 0.3 V
xpcasc_2 pbias pcasc tap_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pmos lines pulled up with en low; xcasc_sink, its gate on the diode, still sinks through xshift,
* so pbias and pcasc stay below vdd and the block draws supply current: en low is no power-down
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpcasc_off pcasc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* internal nodes held while en is low
xoff_ref tap_ref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_sink tap_sink en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* timer feed, eight units, so that the timer stays above 170 MHz at every corner
xtimer_1 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_2 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_3 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_4 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_5 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_6 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_7 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_8 timer_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
