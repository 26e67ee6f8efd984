linearity of the differential frequency at 17 dc inputs, sampler in track, core and buffers
.include ../spice/bias.spice
.include ../spice/sampler.spice
.include ../spice/vco_core.spice
.include ../spice/phase_buffer.spice

* 17 levels from -125 mV to +125 mV, 100 ns each after a 250 ns start: the post reads each level
* from 25 ns after its step to 2 ns before the next, 73 ns, which holds two periods of a ring down to
* 27 MHz; the slowest reached, ring P at -125 mV at ss with low-resistance passives, 1.62 V, -40 C,
* runs at 35 MHz, where 80 ns levels read from 40 ns left one rising edge in a window
.param t_first=250n
.param t_level=100n
.param step=15.625m

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
ven en 0 pwl 0 0 20n 0 20.1n {vdd}

vdiff diff 0 pwl 0 -0.125
+ {t_first+0*t_level} {-0.125+0*step} {t_first+0*t_level+100p} {-0.125+1*step}
+ {t_first+1*t_level} {-0.125+1*step} {t_first+1*t_level+100p} {-0.125+2*step}
+ {t_first+2*t_level} {-0.125+2*step} {t_first+2*t_level+100p} {-0.125+3*step}
+ {t_first+3*t_level} {-0.125+3*step} {t_first+3*t_level+100p} {-0.125+4*step}
+ {t_first+4*t_level} {-0.125+4*step} {t_first+4*t_level+100p} {-0.125+5*step}
+ {t_first+5*t_level} {-0.125+5*step} {t_first+5*t_level+100p} {-0.125+6*step}
+ {t_first+6*t_level} {-0.125+6*step} {t_first+6*t_level+100p} {-0.125+7*step}
+ {t_first+7*t_level} {-0.125+7*step} {t_first+7*t_level+100p} {-0.125+8*step}
+ {t_first+8*t_level} {-0.125+8*step} {t_first+8*t_level+100p} {-0.125+9*step}
+ {t_first+9*t_level} {-0.125+9*step} {t_first+9*t_level+100p} {-0.125+10*step}
+ {t_first+10*t_level} {-0.125+10*step} {t_first+10*t_level+100p} {-0.125+11*step}
+ {t_first+11*t_level} {-0.125+11*step} {t_first+11*t_level+100p} {-0.125+12*step}
+ {t_first+12*t_level} {-0.125+12*step} {t_first+12*t_level+100p} {-0.125+13*step}
+ {t_first+13*t_level} {-0.125+13*step} {t_first+13*t_level+100p} {-0.125+14*step}
+ {t_first+14*t_level} {-0.125+14*step} {t_first+14*t_level+100p} {-0.125+15*step}
+ {t_first+15*t_level} {-0.125+15*step} {t_first+15*t_level+100p} {-0.125+16*step}
vcm cm 0 1.1
einp inp_src cm diff 0 0.5
einn cm inn_src diff 0 0.5
vref refs 0 1.1
rinp inp_src inp 200
rinn inn_src inn 200
rrefp refs refp 200
rrefn refs refn 200
vtake_in take_in 0 {vdd}
vtake_zero take_zero 0 0
vtake_ref take_ref 0 0

xbias ibias en nbias pbias pcasc timer_feed vdd 0 bias
rtimer timer_feed 0 40k
xsampler inp inn refp refn hold_p hold_n take_in take_zero take_ref vdd 0 sampler
xcore hold_p hold_n nbias pbias pcasc en p1 p2 p3 p1_b p2_b p3_b n1 n2 n3 n1_b n2_b n3_b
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

* the ring edges are read from these traces between time points, so the frequency error comes from
* the time step alone; at tt (design-time runs, 50/0.5 input pair, schematic buffers) a truncation
* tolerance of 3 read 0.104 % and a 60 ps step bound 0.032 % against 0.056 % at 1 and a relative
* tolerance of 1e-3; 2e-3 read 0.051 % in half the time
.options reltol=2e-3 trtol=1

.control
save diff xcore.xgm.load_p xcore.xgm.load_n xcore.xgm.source_p xcore.xgm.source_n
save vdd ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
tran 1n 1950n
let pair_vds_p = v(xcore.xgm.load_p)-v(xcore.xgm.source_p)
let pair_vds_n = v(xcore.xgm.load_n)-v(xcore.xgm.source_n)
meas tran pair_p_min min pair_vds_p from=100n to=1950n
meas tran pair_n_min min pair_vds_n from=100n to=1950n
meas tran tail_p_min min v(xcore.xgm.source_p) from=100n to=1950n
meas tran tail_n_min min v(xcore.xgm.source_n) from=100n to=1950n
let pair_vds_min_mv = 500*(pair_p_min+pair_n_min-abs(pair_p_min-pair_n_min))
let tail_vds_min_mv = 500*(tail_p_min+tail_n_min-abs(tail_p_min-tail_n_min))
print pair_vds_min_mv tail_vds_min_mv
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vdd) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p1_b) v(ph_p2_b) v(ph_p3_b) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n1_b) v(ph_n2_b) v(ph_n3_b)
linearize diff
wrdata input.txt diff
.endc
.end
