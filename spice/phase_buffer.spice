.subckt phase_buffer in out rail vdd vss
* complement on the ring rail
xcomp_p in_b in rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcomp_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* level restorer
* the nmos must overcome the cross-coupled pmos with only the rail on its gate (0.6 V at ff, 85 C, 3 uA)
xrestore_n pull in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrestore_nb pull_b in_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrestore_p pull pull_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ strong enough for 300 MHz at ss, -40 C
xrestore_pb pull_b pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* driver
xdrive_p out pull vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_n out pull vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

cw_out out vss 5f $ wire load estimate
.ends
