sampler track residual

.include ../spice/sampler.spice

.param cm=1.1 half=0.0625 edge=100p
.param t1=200n t2=400n t3=600n t4=800n track=50n

vsupply vdd 0 {vdd}

* input steps from -125 mV to +125 mV and back, then held at -125 mV
vinp inp_source 0 pwl(0 {cm-half} 100n {cm-half} {100n+edge} {cm+half} 300n {cm+half} {300n+edge} {cm-half})
vinn inn_source 0 pwl(0 {cm+half} 100n {cm+half} {100n+edge} {cm-half} 300n {cm-half} {300n+edge} {cm+half})
vrefp refp_source 0 {cm+half}
vrefn refn_source 0 {cm-half}
rinp inp_source inp 200
rinn inn_source inn 200
rrefp refp_source refp 200
rrefn refn_source refn 200

* track phases
* take_in starts high so that the operating point charges the hold capacitors to -125 mV
vtake_in take_in 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+track} {vdd} {t1+track+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+track} {vdd} {t2+track+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+track} {vdd} {t3+track+edge} 0)
vtake_zero take_zero 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t3+track} {vdd} {t3+track+edge} 0)
vtake_ref take_ref 0 pwl(0 0 {t4} 0 {t4+edge} {vdd} {t4+track} {vdd} {t4+track+edge} 0)

xsampler inp inn refp refn hold_p hold_n take_in take_zero take_ref vdd 0 sampler

* transconductor gate, next stage's load estimate
cload_p hold_p 0 0.3p
cload_n hold_n 0 0.3p

.control
save v(hold_p) v(hold_n) v(inp_source) v(inn_source) v(refp_source) v(refn_source)
tran 0.1n 900n

let lsb = 0.25/256
let held = v(hold_p) - v(hold_n)
let input = v(inp_source) - v(inn_source)
let reference = v(refp_source) - v(refn_source)
let error_input = held - input
let error_reference = held - reference

* residual at the end of each track
meas tran error_up find error_input at=250n > /dev/null
meas tran error_down find error_input at=450n > /dev/null
meas tran error_zero_to_reference find error_reference at=850n > /dev/null
let residual_lsb = max(max(abs(error_up), abs(error_down)), abs(error_zero_to_reference)) / lsb

* settling of the falling hold node, which ends where the switch is slowest
meas tran up_90 when v(hold_n)=1.05 fall=1 from=200n > /dev/null
meas tran up_99 when v(hold_n)=1.03875 fall=1 from=200n > /dev/null
meas tran down_90 when v(hold_p)=1.05 fall=1 from=400n > /dev/null
meas tran down_99 when v(hold_p)=1.03875 fall=1 from=400n > /dev/null
let tau_ns = max(up_99 - up_90, down_99 - down_90) / ln(10) * 1e9

print residual_lsb
print tau_ns
.endc

.end
