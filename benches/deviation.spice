deviation of each ring from its zero-input frequency at +125 mV and -125 mV, core with its bias and phase buffers
.include ../spice/bias.spice
.include ../spice/vco_core.spice
.include ../spice/phase_buffer.spice

* zero input, then +125 mV and -125 mV for about 150 ns each, which the post script reads once settled
.param t_plus=290n
.param t_minus=440n

vdd vdd 0 {vdd}
iibias vdd ibias 10u
ven en 0 pwl 0 0 20n 0 20.1n {vdd}

vdiff diff 0 pwl 0 0 {t_plus} 0 {t_plus+100p} 0.125 {t_minus} 0.125 {t_minus+100p} -0.125
vcm cm 0 1.1
einp inp_source cm diff 0 0.5
einn cm inn_source diff 0 0.5
rinp inp_source inp 200
rinn inn_source inn 200

xbias ibias en nbias pbias pcasc timer_feed vdd 0 bias
rtimer timer_feed 0 40k
xcore inp inn nbias pbias pcasc en p1 p2 p3 p1_b p2_b p3_b n1 n2 n3 n1_b n2_b n3_b rail_p rail_n vdd 0 vco_core

xbuf_p1 p1 p1_b ph_p1 ph_p1_b en vdd 0 phase_buffer
xbuf_p2 p2 p2_b ph_p2 ph_p2_b en vdd 0 phase_buffer
xbuf_p3 p3 p3_b ph_p3 ph_p3_b en vdd 0 phase_buffer
xbuf_n1 n1 n1_b ph_n1 ph_n1_b en vdd 0 phase_buffer
xbuf_n2 n2 n2_b ph_n2 ph_n2_b en vdd 0 phase_buffer
xbuf_n3 n3 n3_b ph_n3 ph_n3_b en vdd 0 phase_buffer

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

.control
save vdd ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
tran 50p 585n
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vdd) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p1_b) v(ph_p2_b) v(ph_p3_b) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n1_b) v(ph_n2_b) v(ph_n3_b)
.endc
.end
