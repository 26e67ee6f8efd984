.subckt transconductor inp inn out_p out_n nbias pbias pcasc vdd vss
* input pair
* moderate inversion at 40 uA, so the low-side source stays above 0.29 V at ss, 1.62 V, -40 C
xpair_p load_p inp source_p vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 as=7.25 ad=7.25 ps=62.9 pd=62.9
xpair_n load_n inn source_n vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 as=7.25 ad=7.25 ps=62.9 pd=62.9

* degeneration in two matched halves about the centre
xdegen_p source_p centre vss sky130_fd_pr__res_high_po w=2 l=19 $ 3.3 kohm each, twice the pair's 2/gm, for 0.1% transconductor linearity
xdegen_n source_n centre vss sky130_fd_pr__res_high_po w=2 l=19

* split tails, four bias units each
xtail_p source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=36.6 pd=36.6
xtail_n source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=36.6 pd=36.6

* diode loads and ring mirrors
* l 0.5 holds the mirror ratio within 5% from 1.62 to 1.98 V, where l 0.25 moved it by 40%
xload_p load_p load_p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 as=14.5 ad=14.5 ps=205.8 pd=205.8
xload_n load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 as=14.5 ad=14.5 ps=205.8 pd=205.8
xmirror_p out_p load_p vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 as=20.3 ad=20.3 ps=288.1 pd=288.1 $ 1.4 times the load current
xmirror_n out_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 as=20.3 ad=20.3 ps=288.1 pd=288.1

* shunt sources, three units (15 uA) each
xshunt_p shunt_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xshunt_n shunt_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xshunt_casc_p load_p pcasc shunt_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xshunt_casc_n load_n pcasc shunt_n vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74

* ring-side sinks, one unit (10 uA) each
* the ring gets 1.4 x 25 - 10 = 25 uA at zero input, so the load keeps 11 uA or more at full scale
* and its mirror pole stays above 100 MHz
xsink_p out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink_n out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

cw_out_p out_p vss 15f $ wire load estimate
cw_out_n out_n vss 15f $ wire load estimate
cw_inp inp vss 5f $ wire load estimate
cw_inn inn vss 5f $ wire load estimate
.ends
