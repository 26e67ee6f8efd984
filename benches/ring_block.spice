ring and its three phase buffers from the lowest to the highest rail current the quantizer reaches
.include ../spice/ring.spice
.include ../spice/phase_buffer.spice

vdd vdd 0 {vdd}
ven en 0 pwl 0 0 5n 0 5.1n {vdd}
irail vdd rail 4u

xring p1 p2 p3 p1_b p2_b p3_b rail en vdd 0 ring

* wiring of a ring node inside the drawn core and out to its buffer, as for the timer ring
cw_1 p1 0 8f
cw_2 p2 0 8f
cw_3 p3 0 8f
cw_1_b p1_b 0 8f
cw_2_b p2_b 0 8f
cw_3_b p3_b 0 8f
cw_rail rail 0 10f
xbuf_1 p1 p1_b ph1 ph1_b en vdd 0 phase_buffer
xbuf_2 p2 p2_b ph2 ph2_b en vdd 0 phase_buffer
xbuf_3 p3 p3_b ph3 ph3_b en vdd 0 phase_buffer
cpin_1 ph1 0 25f
cpin_2 ph2 0 25f
cpin_3 ph3 0 25f
cpin_1_b ph1_b 0 25f
cpin_2_b ph2_b 0 25f
cpin_3_b ph3_b 0 25f

* the slowest point needs the longest record; the longest step shrinks with the period,
* which keeps each interpolated edge time within about a picosecond; each run ends 1 ns past a
* round time, because a run to exactly 200 ns stopped at its last point with 'timestep too small'
* at tt once the buffers had low-threshold pull-downs
.control
save ph1 ph2 ph3 ph1_b ph2_b ph3_b rail vdd
set wr_singlescale
set wr_vecnames
foreach current 4 8 16 32 48 64
  let amps = $current * 1e-6
  alter irail dc = $&amps
  let longest = 640p / $current
  if $current < 10
    tran 1n 301n 0 $&longest
  else
    tran 1n 201n 0 $&longest
  end
  wrdata ring_{$current}ua.txt ph1 ph2 ph3 ph1_b ph2_b ph3_b
end
meas tran buffer_low_v min v(ph1) from=100n to=200n
meas tran buffer_high_v max v(ph1) from=100n to=200n
meas tran rail_64ua_v avg v(rail) from=100n to=200n
meas tran supply_v avg v(vdd) from=100n to=200n
let buffer_high_share = buffer_high_v / supply_v
print buffer_high_share
.endc
.end
