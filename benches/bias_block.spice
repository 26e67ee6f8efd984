bias block under its loads

.include ../spice/bias.spice

.param edge=100p t_enable=200n

vsupply vdd 0 {vdd}
vbias_supply vdd bias_vdd 0
iin vdd ibias 10u
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+edge} {vdd})

xbias ibias en nbias pbias pcasc timer_feed bias_vdd 0 bias

* tails, two of four units, drains held by a stand-in for the pair
vpair_a pair_a 0 0.35
vpair_b pair_b 0 0.35
xtail_a1 pair_a nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_a2 pair_a nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_a3 pair_a nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_a4 pair_a nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_b1 pair_b nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_b2 pair_b nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_b3 pair_b nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_b4 pair_b nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* shunt sources, two of three cascoded units, into the diode loads' level
vshunt_a shunt_a 0 {vdd-1.0}
vshunt_b shunt_b 0 {vdd-1.0}
xshunt_a1 tap_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshunt_a2 tap_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshunt_a3 tap_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_a1 shunt_a pcasc tap_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_a2 shunt_a pcasc tap_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_a3 shunt_a pcasc tap_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshunt_b1 tap_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshunt_b2 tap_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshunt_b3 tap_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_b1 shunt_b pcasc tap_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_b2 shunt_b pcasc tap_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcasc_b3 shunt_b pcasc tap_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58

* timer ring rail
vtimer timer_feed 0 1.0

.control
save v(ibias) i(vpair_a) i(vpair_b) i(vshunt_a) i(vshunt_b) i(vtimer) i(vbias_supply)
tran 0.1n 1000n

let tail = -(i(vpair_a) + i(vpair_b)) / 2
let shunt = (i(vshunt_a) + i(vshunt_b)) / 2
let timer = i(vtimer)
let legs = i(vbias_supply) - i(vtimer)

* en low
meas tran pin_off avg v(ibias) from=100n to=190n > /dev/null

* en high
meas tran tail_final avg tail from=900n to=1000n > /dev/null
meas tran shunt_final avg shunt from=900n to=1000n > /dev/null
meas tran timer_final avg timer from=900n to=1000n > /dev/null
meas tran legs_final avg legs from=900n to=1000n > /dev/null
let tail_error = abs(tail / tail_final - 1)
meas tran settled when tail_error=0.02 fall=last > /dev/null

let ibias_pin_off_v = pin_off
let tail_ua = tail_final * 1e6
let shunt_ua = shunt_final * 1e6
let timer_ua = timer_final * 1e6
let settle_ns = (settled - 200n) * 1e9
* the timer feed is an output and is left out of the supply figure
let supply_ua = legs_final * 1e6

print ibias_pin_off_v
print tail_ua
print shunt_ua
print timer_ua
print settle_ns
print supply_ua
.endc

.end
