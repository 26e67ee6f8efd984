differential frequency after a full-scale step, core and buffers
.include ../spice/bias.spice
.include ../spice/transconductor.spice
.include ../spice/ring.spice
.include ../spice/phase_buffer.spice

.param t_step=400n

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
ven en 0 dc {vdd} pwl 0 0 20n 0 20.1n {vdd}

* -125 mV to +125 mV through the source resistance, 100 ps edge
vdiff diff 0 dc -0.125 ac 1 pwl 0 -0.125 {t_step} -0.125 {t_step+100p} 0.125
vcm cm 0 1.1
einp inp_src cm diff 0 0.5
einn cm inn_src diff 0 0.5
rinp inp_src inp 200
rinn inn_src inn 200

xbias ibias en nbias pbias pcasc timer_feed vdd 0 bias
rtimer timer_feed 0 40k
xgm inp inn feed_p feed_n nbias pbias pcasc vdd 0 transconductor
vsense_p feed_p rail_p 0
vsense_n feed_n rail_n 0
xring_p p1 p2 p3 rail_p en vdd 0 ring
xring_n n1 n2 n3 rail_n en vdd 0 ring
xbuf_p1 p1 ph_p1 rail_p vdd 0 phase_buffer
xbuf_p2 p2 ph_p2 rail_p vdd 0 phase_buffer
xbuf_p3 p3 ph_p3 rail_p vdd 0 phase_buffer
xbuf_n1 n1 ph_n1 rail_n vdd 0 phase_buffer
xbuf_n2 n2 ph_n2 rail_n vdd 0 phase_buffer
xbuf_n3 n3 ph_n3 rail_n vdd 0 phase_buffer
cpin_p1 ph_p1 0 45f
cpin_p2 ph_p2 0 45f
cpin_p3 ph_p3 0 45f
cpin_n1 ph_n1 0 45f
cpin_n2 ph_n2 0 45f
cpin_n3 ph_n3 0 45f

.model edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aedge [ph_p1 ph_p2 ph_p3 ph_n1 ph_n2 ph_n3] [d_p1 d_p2 d_p3 d_n1 d_n2 d_n3] edge

.control
* the p-side load carries its least current at -125 mV, where this operating point is taken;
* the pole is read on the mirror's output current into ring p
op
ac dec 40 1meg 3g
let feed_db = db(i(vsense_p))
meas ac feed_low find feed_db at=1meg
let corner_db = feed_low-3
meas ac pole_hz when feed_db=corner_db fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
save diff
tran 1n 620n
eprvcd d_p1 d_p2 d_p3 d_n1 d_n2 d_n3 > rings.vcd
set wr_singlescale
set wr_vecnames
linearize diff
wrdata input.txt diff
.endc
.end
