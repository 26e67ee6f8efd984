.include bias.spice
.include sampler.spice
.include vco_core.spice
.include phase_buffer.spice

.subckt topvcoq inp inn refp refn ibias en take_in take_zero take_ref
+ ph_p1 ph_p2 ph_p3 ph_n1 ph_n2 ph_n3 ph_t1 ph_t2 ph_t3 vdd vss
xbias ibias en nbias pbias pcasc rail_t vdd vss bias
xsampler inp inn refp refn hold_p hold_n take_in take_zero take_ref vdd vss sampler
xcore hold_p hold_n nbias pbias pcasc en p1 p2 p3 n1 n2 n3 rail_p rail_n vdd vss vco_core

* timer ring, a replica of the quantizer rings at their zero-input current
xring_t t1 t2 t3 rail_t en vdd vss ring

* phase buffers
xbuf_p1 p1 ph_p1 rail_p vdd vss phase_buffer
xbuf_p2 p2 ph_p2 rail_p vdd vss phase_buffer
xbuf_p3 p3 ph_p3 rail_p vdd vss phase_buffer
xbuf_n1 n1 ph_n1 rail_n vdd vss phase_buffer
xbuf_n2 n2 ph_n2 rail_n vdd vss phase_buffer
xbuf_n3 n3 ph_n3 rail_n vdd vss phase_buffer
xbuf_t1 t1 ph_t1 rail_t vdd vss phase_buffer
xbuf_t2 t2 ph_t2 rail_t vdd vss phase_buffer
xbuf_t3 t3 ph_t3 rail_t vdd vss phase_buffer

* counter clock pins, two edge counters of six flip-flops each, and their routing
cpin_p1 ph_p1 vss 45f $ clock pin load estimate
cpin_p2 ph_p2 vss 45f $ clock pin load estimate
cpin_p3 ph_p3 vss 45f $ clock pin load estimate
cpin_n1 ph_n1 vss 45f $ clock pin load estimate
cpin_n2 ph_n2 vss 45f $ clock pin load estimate
cpin_n3 ph_n3 vss 45f $ clock pin load estimate
cpin_t1 ph_t1 vss 45f $ clock pin load estimate
cpin_t2 ph_t2 vss 45f $ clock pin load estimate
cpin_t3 ph_t3 vss 45f $ clock pin load estimate
.ends
