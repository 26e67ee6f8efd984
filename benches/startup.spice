startup of the analog top from enable
.include ../spice/topvcoq.spice

.param t_enable=100n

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
ven en 0 pwl 0 0 {t_enable} 0 {t_enable+100p} {vdd}
vtake_in take_in 0 pwl 0 {vdd} {t_enable} {vdd} {t_enable+100p} 0
vtake_zero take_zero 0 0
vtake_ref take_ref 0 0

xdut inp inn refp refn ibias en take_in take_zero take_ref
+ ph_p1 ph_p2 ph_p3 ph_n1 ph_n2 ph_n3 ph_t1 ph_t2 ph_t3 vdd 0 topvcoq

* edge capture
.model edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aedge [en ph_p1 ph_p2 ph_p3 ph_n1 ph_n2 ph_n3 ph_t1 ph_t2 ph_t3]
+ [d_en d_p1 d_p2 d_p3 d_n1 d_n2 d_n3 d_t1 d_t2 d_t3] edge

.control
save ibias
tran 1n 700n
meas tran ibias_off_v avg v(ibias) from=20n to=90n
eprvcd d_en d_p1 d_p2 d_p3 d_n1 d_n2 d_n3 d_t1 d_t2 d_t3 > startup.vcd
.endc
.end
