ring and its buffers against rail current, the block run behind the frequency plan
.include ../spice/ring.spice
.include ../spice/phase_buffer.spice

vdd vdd 0 {vdd}
ven en 0 pwl 0 0 5n 0 5.1n {vdd}
irail vdd rail 15u
rrail vdd rail 10meg

xring p1 p2 p3 rail en vdd 0 ring
xbuf_1 p1 ph1 rail vdd 0 phase_buffer
xbuf_2 p2 ph2 rail vdd 0 phase_buffer
xbuf_3 p3 ph3 rail vdd 0 phase_buffer
cpin_1 ph1 0 45f
cpin_2 ph2 0 45f
cpin_3 ph3 0 45f

.control
save vdd ph1 rail
tran 1n 300n
meas tran low_start when v(ph1)=0.9 rise=5
meas tran low_stop when v(ph1)=0.9 rise=25
meas tran rail_15_v avg v(rail) from=100n to=300n
let f15_mhz = 20/(low_stop-low_start)/1e6
print f15_mhz
alter irail 25u
tran 1n 300n
meas tran mid_start when v(ph1)=0.9 rise=5
meas tran mid_stop when v(ph1)=0.9 rise=25
meas tran rail_25_v avg v(rail) from=100n to=300n
let f25_mhz = 20/(mid_stop-mid_start)/1e6
print f25_mhz
alter irail 35u
tran 1n 300n
meas tran high_start when v(ph1)=0.9 rise=5
meas tran high_stop when v(ph1)=0.9 rise=25
meas tran rail_35_v avg v(rail) from=100n to=300n
let f35_mhz = 20/(high_stop-high_start)/1e6
let mhz_per_ua = (f35_mhz-tran1.f15_mhz)/20
print f35_mhz mhz_per_ua
.endc
.end
