.include bias.spice
.include sampler.spice
.include vco_core.spice
.include phase_buffer.spice

.subckt topvcoq inp inn refp refn ibias en take_in take_zero take_ref
+ ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
+ ph_t1 ph_t2 ph_t3 ph_t1_b ph_t2_b ph_t3_b vdd vss
xbias ibias en nbias pbias pcasc rail_t vdd vss bias
xsampler inp inn refp refn hold_p hold_n take_in take_zero take_ref vdd vss sampler
xcore hold_p hold_n nbias pbias pcasc en p1 p2 p3 p1_b p2_b p3_b n1 n2 n3 n1_b n2_b n3_b
+ rail_p rail_n vdd vss vco_core

* core ring nodes to their phase buffers, outside the drawn core
cw_p1 p1 vss 2f $ wire load estimate
cw_p2 p2 vss 2f $ wire load estimate
cw_p3 p3 vss 2f $ wire load estimate
cw_p1_b p1_b vss 2f $ wire load estimate
cw_p2_b p2_b vss 2f $ wire load estimate
cw_p3_b p3_b vss 2f $ wire load estimate
cw_n1 n1 vss 2f $ wire load estimate
cw_n2 n2 vss 2f $ wire load estimate
cw_n3 n3 vss 2f $ wire load estimate
cw_n1_b n1_b vss 2f $ wire load estimate
cw_n2_b n2_b vss 2f $ wire load estimate
cw_n3_b n3_b vss 2f $ wire load estimate

* timer ring, a replica of the quantizer rings at their zero-input current
* it is not drawn with the core, so its nodes carry the wiring that the drawn rings show
* and the route to their buffers
xring_t t1 t2 t3 t1_b t2_b t3_b rail_t en vdd vss ring
cw_t1 t1 vss 8f $ wire load estimate
cw_t2 t2 vss 8f $ wire load estimate
cw_t3 t3 vss 8f $ wire load estimate
cw_t1_b t1_b vss 8f $ wire load estimate
cw_t2_b t2_b vss 8f $ wire load estimate
cw_t3_b t3_b vss 8f $ wire load estimate
cw_rail_t rail_t vss 10f $ wire load estimate

* phase buffers
xbuf_p1 p1 p1_b ph_p1 ph_p1_b en vdd vss phase_buffer
xbuf_p2 p2 p2_b ph_p2 ph_p2_b en vdd vss phase_buffer
xbuf_p3 p3 p3_b ph_p3 ph_p3_b en vdd vss phase_buffer
xbuf_n1 n1 n1_b ph_n1 ph_n1_b en vdd vss phase_buffer
xbuf_n2 n2 n2_b ph_n2 ph_n2_b en vdd vss phase_buffer
xbuf_n3 n3 n3_b ph_n3 ph_n3_b en vdd vss phase_buffer
xbuf_t1 t1 t1_b ph_t1 ph_t1_b en vdd vss phase_buffer
xbuf_t2 t2 t2_b ph_t2 ph_t2_b en vdd vss phase_buffer
xbuf_t3 t3 t3_b ph_t3 ph_t3_b en vdd vss phase_buffer

* counter clock pins, one edge counter of seven flip-flops each, and their routing
cpin_p1 ph_p1 vss 25f $ clock pin load estimate
cpin_p2 ph_p2 vss 25f $ clock pin load estimate
cpin_p3 ph_p3 vss 25f $ clock pin load estimate
cpin_p1_b ph_p1_b vss 25f $ clock pin load estimate
cpin_p2_b ph_p2_b vss 25f $ clock pin load estimate
cpin_p3_b ph_p3_b vss 25f $ clock pin load estimate
cpin_n1 ph_n1 vss 25f $ clock pin load estimate
cpin_n2 ph_n2 vss 25f $ clock pin load estimate
cpin_n3 ph_n3 vss 25f $ clock pin load estimate
cpin_n1_b ph_n1_b vss 25f $ clock pin load estimate
cpin_n2_b ph_n2_b vss 25f $ clock pin load estimate
cpin_n3_b ph_n3_b vss 25f $ clock pin load estimate
cpin_t1 ph_t1 vss 25f $ clock pin load estimate
cpin_t2 ph_t2 vss 25f $ clock pin load estimate
cpin_t3 ph_t3 vss 25f $ clock pin load estimate
cpin_t1_b ph_t1_b vss 25f $ clock pin load estimate
cpin_t2_b ph_t2_b vss 25f $ clock pin load estimate
cpin_t3_b ph_t3_b vss 25f $ clock pin load estimate
.ends
