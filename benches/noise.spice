transconductor input noise from 1 khz to 2.5 mhz, rings at their operating point
.include ../spice/bias.spice
.include ../spice/transconductor.spice
.include ../spice/ring.spice
.include ../spice/phase_buffer.spice

* .noise needs the sparse solver, because this ngspice's klu does not run it
.options sparse

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
ven en 0 {vdd}

* the hold capacitors drive the pair, so the source is noiseless here
vdiff diff 0 0 ac 1
vcm cm 0 1.1
einp inp cm diff 0 0.5
einn cm inn diff 0 0.5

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

* differential ring current as a voltage, 1 V per mA
hsense_p out mid vsense_p 1k
hsense_n mid 0 vsense_n -1k

.control
op
print i(vsense_p) i(vsense_n)
noise v(out) vdiff dec 20 1k 2.5meg 1
setplot noise2
let input_noise_uv = inoise_total*1e6
let output_noise_na = onoise_total*1e6
* a zero or nan result means the analysis did not run; leave the figure out so that the row fails
if input_noise_uv > 1e-3
  print input_noise_uv output_noise_na
else
  echo "noise analysis gave no finite, nonzero result"
end
.endc
.end
