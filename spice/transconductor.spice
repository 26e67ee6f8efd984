.subckt transconductor inp inn out_p out_n nbias pbias pcasc en vdd vss
* input pair
* l 0.25, whose threshold is 40 to 50 mV above l 0.5, so the sources sit lower: at sf, 1.62 V,
* -40 C the drawn pair keeps 75 mV at full scale and reads 0.35 % nonlinearity, where 50/0.5 kept
* 36 mV and read 1.34 % and 25/0.25 kept 65 mV and read 0.43 %; the narrow pair raises the input
* noise to about 92 uV at 85 C, and the tails keep 0.28 V at that corner
xpair_p load_p inp source_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=10 as=2.9 ad=2.9 ps=25.8 pd=25.8
xpair_n load_n inn source_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=10 as=2.9 ad=2.9 ps=25.8 pd=25.8

* degeneration in two matched halves about the centre
xdegen_p source_p centre vss sky130_fd_pr__res_high_po w=2 l=17.5 $ 2.8 kohm each, about twice the pair's 2/gm
xdegen_n source_n centre vss sky130_fd_pr__res_high_po w=2 l=17.5

* split tails, four bias units each
xtail_p source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=36.6 pd=36.6
xtail_n source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=36.6 pd=36.6

* diode loads and ring mirrors
* l 0.5 holds the mirror ratio within 5% from 1.62 to 1.98 V, where l 0.25 moved it by 40%
* 7 um fingers: with 10 um ones the drawn load node's capacitance put a pole near 50 MHz and the
* extracted core settled to 0.84% in 10 ns; 7 um ones give 0.20%, while the pair's least
* drain-source voltage fell from 105 to 89 mV at ss, 1.62 V, -40 C with the earlier 50/0.5 pair
xload_p load_p load_p vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 as=10.15 ad=10.15 ps=145.8 pd=145.8
xload_n load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 as=10.15 ad=10.15 ps=145.8 pd=145.8
xmirror_p out_p load_p vdd vdd sky130_fd_pr__pfet_01v8 w=154 l=0.5 nf=22 as=22.33 ad=22.33 ps=320.76 pd=320.76 $ 2.2 times the load current
xmirror_n out_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=154 l=0.5 nf=22 as=22.33 ad=22.33 ps=320.76 pd=320.76

* shunt sources, three units (15 uA) each
xshunt_p shunt_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xshunt_n shunt_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xshunt_casc_p load_p pcasc shunt_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xshunt_casc_n load_n pcasc shunt_n vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74

* ring-side sinks, 1.3 units (13 uA) each
* the ring gets about 2.2 x 25 - 13 = 42 uA at zero input, less at 1.62 V, where the mirrors sit
* 0.3 V from vdd; the sink keeps the lower ring above 6 uA at full scale at ff, -40 C, where the
* low-resistance corner modulates the rings most
xsink_p out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 as=1.51 ad=1.51 ps=10.98 pd=10.98
xsink_n out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 as=1.51 ad=1.51 ps=10.98 pd=10.98

* off state
* with en low nbias is grounded and pbias and pcasc are pulled up, though not to vdd (see the
* bias block), so these pull the floating nodes to vdd: the pair
* then sees its sources above its gates and the mirrors see no gate drive
xoff_centre centre en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_load_p load_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_load_n load_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_shunt_p shunt_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_shunt_n shunt_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends
