.subckt phase_buffer in in_b out out_b en vdd vss
* level shift: a cross-coupled pair with long, weak pull-ups, which a ring node at its rail
* overpowers at every corner; only the fast fall of mid is counted, as the rise of out
* low-threshold pull-downs: with standard ones the shift stuck at 4 and 8 uA of ring current at
* fs, 1.98 V, 85 C, where the ring's rail is lowest against a fast pull-up; a wider standard device
* would load the ring node more
xpull_n mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpull_n_b mid_b in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcross mid mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcross_b mid_b mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhold mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhold_b mid_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* drivers
xdrive_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrive_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdrive_p_b out_b mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrive_n_b out_b mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
