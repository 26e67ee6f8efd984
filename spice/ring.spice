.subckt ring p1 p2 p3 p1_b p2_b p3_b rail en vdd vss
* enable
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrail_off rail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ no mirror current reaches the rail while en is low, so it is held at ground

* stages, two inverters each, on the rail
* the pmos length sets the rail's temperature coefficient: at l 0.2 the ring ran 1.41 times
* faster at 85 C than at -40 C, at l 0.35 about 1.2 times
xstage_n1 p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstage_p1 p2 p1 rail rail sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 as=0.638 ad=0.638 ps=4.98 pd=4.98
xstage_n1_b p2_b p1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstage_p1_b p2_b p1_b rail rail sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 as=0.638 ad=0.638 ps=4.98 pd=4.98
xstage_n2 p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstage_p2 p3 p2 rail rail sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 as=0.638 ad=0.638 ps=4.98 pd=4.98
xstage_n2_b p3_b p2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstage_p2_b p3_b p2_b rail rail sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 as=0.638 ad=0.638 ps=4.98 pd=4.98
xstage_n3 p1 p3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstage_p3 p1 p3 rail rail sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 as=0.638 ad=0.638 ps=4.98 pd=4.98
xstage_n3_b p1_b p3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstage_p3_b p1_b p3_b rail rail sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 as=0.638 ad=0.638 ps=4.98 pd=4.98

* latches that hold each pair in antiphase
* half the stage strength, so that the ring still runs at 3 uA
xlatch_n1 p1 p1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlatch_p1 p1 p1_b rail rail sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 as=0.186 ad=0.186 ps=1.86 pd=1.86
xlatch_n1_b p1_b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlatch_p1_b p1_b p1 rail rail sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 as=0.186 ad=0.186 ps=1.86 pd=1.86
xlatch_n2 p2 p2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlatch_p2 p2 p2_b rail rail sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 as=0.186 ad=0.186 ps=1.86 pd=1.86
xlatch_n2_b p2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlatch_p2_b p2_b p2 rail rail sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 as=0.186 ad=0.186 ps=1.86 pd=1.86
xlatch_n3 p3 p3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlatch_p3 p3 p3_b rail rail sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 as=0.186 ad=0.186 ps=1.86 pd=1.86
xlatch_n3_b p3_b p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlatch_p3_b p3_b p3 rail rail sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 as=0.186 ad=0.186 ps=1.86 pd=1.86

* stop, every node low while en is low
xstop_1 p1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstop_2 p2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstop_3 p3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstop_1_b p1_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstop_2_b p2_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstop_3_b p3_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* start kick
* the pair p1, p1_b carries equal gate loads, but p1_b's sits on en, whose rising edge lifts
* p1_b above p1 so that the ring starts in its antiphase mode; en is static once running
xkick_1 vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xkick_1_b en p1_b en en sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends
