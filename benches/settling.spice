differential frequency after a full-scale step, core and buffers, and the mirror pole
.include ../spice/bias.spice
.include ../spice/vco_core.spice
.include ../spice/phase_buffer.spice
.include ../spice/transconductor.spice

.param t_step=280n

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
ven en 0 pwl 0 0 20n 0 20.1n {vdd}

* -125 mV to +125 mV through the source resistance, 100 ps edge
vdiff diff 0 dc -0.125 ac 1 pwl 0 -0.125 {t_step} -0.125 {t_step+100p} 0.125
vcm cm 0 1.1
einp inp_src cm diff 0 0.5
einn cm inn_src diff 0 0.5
rinp inp_src inp 200
rinn inn_src inn 200

* core and buffers
xbias ibias en nbias pbias pcasc timer_feed vdd 0 bias
rtimer timer_feed 0 40k
xcore inp inn nbias pbias pcasc en p1 p2 p3 p1_b p2_b p3_b n1 n2 n3 n1_b n2_b n3_b
+ rail_p rail_n vdd 0 vco_core
xbuf_p1 p1 p1_b ph_p1 ph_p1_b en vdd 0 phase_buffer
xbuf_p2 p2 p2_b ph_p2 ph_p2_b en vdd 0 phase_buffer
xbuf_p3 p3 p3_b ph_p3 ph_p3_b en vdd 0 phase_buffer
xbuf_n1 n1 n1_b ph_n1 ph_n1_b en vdd 0 phase_buffer
xbuf_n2 n2 n2_b ph_n2 ph_n2_b en vdd 0 phase_buffer
xbuf_n3 n3 n3_b ph_n3 ph_n3_b en vdd 0 phase_buffer

* route from the core's ring nodes to their buffers, as in the top level
cw_p1 p1 0 2f
cw_p2 p2 0 2f
cw_p3 p3 0 2f
cw_p1_b p1_b 0 2f
cw_p2_b p2_b 0 2f
cw_p3_b p3_b 0 2f
cw_n1 n1 0 2f
cw_n2 n2 0 2f
cw_n3 n3 0 2f
cw_n1_b n1_b 0 2f
cw_n2_b n2_b 0 2f
cw_n3_b n3_b 0 2f

* counter clock pins
cpin_p1 ph_p1 0 25f
cpin_p2 ph_p2 0 25f
cpin_p3 ph_p3 0 25f
cpin_p1_b ph_p1_b 0 25f
cpin_p2_b ph_p2_b 0 25f
cpin_p3_b ph_p3_b 0 25f
cpin_n1 ph_n1 0 25f
cpin_n2 ph_n2 0 25f
cpin_n3 ph_n3 0 25f
cpin_n1_b ph_n1_b 0 25f
cpin_n2_b ph_n2_b 0 25f
cpin_n3_b ph_n3_b 0 25f

* held transconductor
* the pole comes from this schematic instance, on its own bias, while the step runs on the core;
* its outputs are held at the rails' oscillating means, because a ring's own operating point is metastable
vbench_held bench_held 0 3.3
iibias_held bench_held ibias_held 10u
ribias_held ibias_held 0 100meg
ven_held en_held 0 {vdd}
einp_held inp_held cm diff 0 0.5
einn_held cm inn_held diff 0 0.5
xbias_held ibias_held en_held nbias_held pbias_held pcasc_held timer_held vdd 0 bias
rtimer_held timer_held 0 40k
xgm_held inp_held inn_held held_p held_n nbias_held pbias_held pcasc_held en_held vdd 0 transconductor
vhold_p held_p 0 0.9
vhold_n held_n 0 0.9

* a truncation tolerance of 3 read the error at tt within 1e-5 % of a run at 1, with 57 % of its time
* points (design-time runs, 50/0.5 input pair, schematic buffers)
.options trtol=3

.control
save diff rail_p rail_n vhold_p#branch
save vdd ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
tran 1n 460n

* rail means at -125 mV, before the step
meas tran rail_p_v avg v(rail_p) from=130n to=275n
meas tran rail_n_v avg v(rail_n) from=130n to=275n
alter vhold_p dc = rail_p_v
alter vhold_n dc = rail_n_v
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vdd) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p1_b) v(ph_p2_b) v(ph_p3_b) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n1_b) v(ph_n2_b) v(ph_n3_b)
linearize diff
wrdata input.txt diff

* the p-side load carries its least current at -125 mV, where this operating point is taken;
* the pole is read on the mirror's output current into the held rail p
ac dec 40 1meg 3g
let feed_db = db(i(vhold_p))
meas ac feed_low find feed_db at=1meg
let corner_db = feed_low-3
meas ac pole_hz when feed_db=corner_db fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
.endc
.end
