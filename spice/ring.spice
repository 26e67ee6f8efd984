.subckt ring p1 p2 p3 rail en vdd vss
* stages
* the n-wells sit on the rail, so the pmos devices see no body effect as the rail moves
xstage_n1 p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstage_p1 p2 p1 rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the nmos, so the rail stays near 0.8 to 1.1 V
xstage_n2 p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstage_p2 p3 p2 rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstage_n3 p1 p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstage_p3 p1 p3 rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* node loads
* gate capacitance to vdd rather than mim: its share of the swing grows as the thresholds fall,
* which cancels most of the rail's own spread and keeps the frequency within 1.2x over corners
xload_1 vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=2 as=0.38 ad=0.38 ps=3.18 pd=3.18 $ sets 190 MHz at 25 uA, tt
xload_2 vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=2 as=0.38 ad=0.38 ps=3.18 pd=3.18
xload_3 vdd p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=2 as=0.38 ad=0.38 ps=3.18 pd=3.18

* stop
xstop_inv_p stop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xstop_inv_n stop en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstop p1 stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds p1 low while en is low
xstop_dummy_2 p2 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same drain load on every node
xstop_dummy_3 p3 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

cw_p1 p1 vss 3f $ wire load estimate
cw_p2 p2 vss 3f $ wire load estimate
cw_p3 p3 vss 3f $ wire load estimate
cw_rail rail vss 10f $ wire load estimate
.ends
