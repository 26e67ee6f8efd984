startup of the analog top from enable, from power-up and again after the rings have run
.include ../spice/topvcoq.spice

* en rises at 100 ns from the power-up state, falls at 400 ns with every ring running,
* and rises again at 500 ns
.param t_enable=100n
.param t_disable=400n
.param t_restart=500n

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 10u
ribias ibias 0 100meg

* inputs at zero, through their source impedance
vinp inp_src 0 1.1
vinn inn_src 0 1.1
vrefp refp_src 0 1.1625
vrefn refn_src 0 1.0375
rinp inp_src inp 200
rinn inn_src inn 200
rrefp refp_src refp 200
rrefn refn_src refn 200

* enable and sampler controls
* the logic keeps the input switches closed while en is low, so the hold capacitors start at the input
ven en 0 pwl 0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_disable} {vdd} {t_disable+100p} 0
+ {t_restart} 0 {t_restart+100p} {vdd}
vtake_in take_in 0 pwl 0 {vdd} {t_enable} {vdd} {t_enable+100p} 0 {t_disable} 0 {t_disable+100p} {vdd}
+ {t_restart} {vdd} {t_restart+100p} 0
vtake_zero take_zero 0 0
vtake_ref take_ref 0 0

xdut inp inn refp refn ibias en take_in take_zero take_ref
+ ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
+ ph_t1 ph_t2 ph_t3 ph_t1_b ph_t2_b ph_t3_b vdd 0 topvcoq

* edge capture
.model edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aedge [en ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
+ ph_t1 ph_t2 ph_t3 ph_t1_b ph_t2_b ph_t3_b]
+ [d_en d_p1 d_p2 d_p3 d_p1_b d_p2_b d_p3_b d_n1 d_n2 d_n3 d_n1_b d_n2_b d_n3_b
+ d_t1 d_t2 d_t3 d_t1_b d_t2_b d_t3_b] edge

* device bypass, off by default in this ngspice, skips a transistor whose terminals have not moved
* and takes a quarter off the run; over the code bench at tt (design-time runs, 25/0.25 input pair)
* it read the count at full-scale reference as 182.25 against 183.25 and the code error as 0.263
* against 0.174 LSB; linearity and settling run without it, as it doubled the linearity figure
.options bypass=1

.control
* the core is simulated from its extracted netlist, where the transconductor's nets are flat
* (xgm_shunt_p), and signoff renames no probe of a drawn cell that sits below the top level
save ibias xdut.rail_t xdut.xcore.xgm_shunt_p xdut.xcore.xgm_source_p xdut.xcore.xgm_load_p
+ xdut.rail_p xdut.rail_n ph_t1 ph_t1_b xdut.t1 xdut.t1_b
* ngspice takes its truncation tolerance from xtrtol, 1 by default, when a deck holds XSPICE
* models; at 7, the tolerance of the analog-only decks, this run takes a third of the time, and at tt
* the start read 64.45 ns against 65.06 ns and the timer 211.59 MHz against 211.20 MHz
set xtrtol=7
tran 1n 800n
meas tran ibias_off_v avg v(ibias) from=20n to=90n
meas tran ibias_off_v avg v(ibias) from=420n to=490n
eprvcd d_en d_p1 d_p2 d_p3 d_p1_b d_p2_b d_p3_b d_n1 d_n2 d_n3 d_n1_b d_n2_b d_n3_b
+ d_t1 d_t2 d_t3 d_t1_b d_t2_b d_t3_b > startup.vcd
set wr_singlescale
set wr_vecnames
linearize xdut.rail_t xdut.xcore.xgm_shunt_p xdut.xcore.xgm_source_p xdut.xcore.xgm_load_p
+ xdut.rail_p xdut.rail_n ph_t1 ph_t1_b xdut.t1 xdut.t1_b
wrdata disabled.txt xdut.rail_t xdut.xcore.xgm_shunt_p xdut.xcore.xgm_source_p xdut.xcore.xgm_load_p
+ xdut.rail_p xdut.rail_n ph_t1 ph_t1_b xdut.t1 xdut.t1_b
.endc
.end
