transconductor input noise from 1 khz to 2.5 mhz, outputs held at the rails' oscillating means
.include ../spice/bias.spice
.include ../spice/vco_core.spice
.include ../spice/phase_buffer.spice
.include ../spice/transconductor.spice

* .noise needs the sparse solver, because this ngspice's klu does not run it
.options sparse

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
ven en 0 pwl 0 0 20n 0 20.1n {vdd}

* the hold capacitors drive the pair, so the source is noiseless here
vdiff diff 0 0 ac 1
vcm cm 0 1.1
einp inp cm diff 0 0.5
einn cm inn diff 0 0.5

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
* the noise comes from this schematic instance, on its own bias, while the rail means come from the core;
* its outputs are held at those means, because a ring's own operating point is metastable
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

* differential current into the held rails as a voltage, 1 V per mA
hsense_p out mid vhold_p 1k
hsense_n mid 0 vhold_n -1k

.control
save rail_p rail_n
tran 1n 250n
meas tran rail_p_v avg v(rail_p) from=150n to=250n
meas tran rail_n_v avg v(rail_n) from=150n to=250n
alter vhold_p dc = rail_p_v
alter vhold_n dc = rail_n_v

* .noise writes nothing while a save list stands
delete all
op
print i(vhold_p) i(vhold_n)
noise v(out) vdiff dec 20 1k 2.5meg 1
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
