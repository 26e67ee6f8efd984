.subckt input_switch source hold on vdd vss
* gate driver
xinv_p a on vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xinv_n a on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbuf_p gate_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbuf_n gate_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long channel delays gate_n to match gate_p
xdly_p gate_p vss a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1 $ always-on pass gate aligns gate_p with gate_n
xdly_n gate_p vdd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* transmission gate
* the n-well is tied to the source side to keep body effect out of the low end of the range
* a hold node more than about 0.5 V above its source forward-biases the pmos drain junction
xpass_p hold gate_p source source sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 as=4.35 ad=2.18 ps=31.16 pd=15.58 $ 2.4 kohm at 1.0375 V at ss, -40 C
xpass_n hold gate_n source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ conducts only at high supply, kept small for charge injection

cw_source source vss 2f $ wire load estimate
cw_hold hold vss 2f $ wire load estimate
cw_on on vss 1f $ wire load estimate
.ends
