conversion of the whole circuit from enable: full scale, then 1.5 times full scale and back
.include ../spice/topvcoq.spice
.include logic.inc

* en rises en_lead before the first clock edge at 100 ns, and the first result is the sample at 500 ns
* the timer starts up to 65 ns after en and then the logic waits 32 of its cycles, so en rises early
* enough for that to end before the edge at 300 ns at the slowest timer
.param en_lead=90n

* supply, bias and clock
vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
vclk clk 0 pulse 0 {vdd} 100n 100p 100p 100n 200n
ven en 0 pwl 0 0 {100n-en_lead} 0 {100n-en_lead+100p} {vdd}
vmode1 mode1 0 0
vmode0 mode0 0 0

* input steps at falling clock edges, between a sample and the next track: samples 500 to 1100 ns
* at +125 mV and 1300 to 2100 ns at -125 mV, the first of them a full-scale step; then one each at
* +187.5, +125, -187.5 and -125 mV (2300 to 2900 ns), so that the ring stopped by an over-range input
* restarts at its lowest in-range current, and full-scale steps every frame at 3100 to 3500 ns
vdiff diff 0 pwl 0 0.125 1200n 0.125 1200.1n -0.125 2200n -0.125 2200.1n 0.1875 2400n 0.1875
+ 2400.1n 0.125 2600n 0.125 2600.1n -0.1875 2800n -0.1875 2800.1n -0.125 3000n -0.125
+ 3000.1n 0.125 3200n 0.125 3200.1n -0.125 3400n -0.125 3400.1n 0.125
vcm cm 0 1.1
einp inp_src cm diff 0 0.5
einn cm inn_src diff 0 0.5
vrefp refp_src 0 1.1625
vrefn refn_src 0 1.0375
rinp inp_src inp 200
rinn inn_src inn 200
rrefp refp_src refp 200
rrefn refn_src refn 200

xdut inp inn refp refn ibias en take_in take_zero take_ref
+ ph_p1 ph_p2 ph_p3 ph_p1_b ph_p2_b ph_p3_b ph_n1 ph_n2 ph_n3 ph_n1_b ph_n2_b ph_n3_b
+ ph_t1 ph_t2 ph_t3 ph_t1_b ph_t2_b ph_t3_b vdd 0 topvcoq

* device bypass, off by default in this ngspice, skips a transistor whose terminals have not moved
* and takes a quarter off the run; over the code bench at tt (design-time runs, 25/0.25 input pair)
* it read the count at full-scale reference as 182.25 against 183.25 and the code error as 0.263
* against 0.174 LSB; linearity and settling run without it, as it doubled the linearity figure
.options bypass=1

.control
save vdd i(vdd) diff
* ngspice tightens its truncation tolerance from 7 to the value of xtrtol, 1 by default, when a deck
* holds XSPICE models, which made a 400 ns run at tt three times longer; 7 is the tolerance of every
* analog-only bench.
* Its effect, measured once against tighter runs, is given in the design notes
set xtrtol=7
tran 1n 3700n
meas tran supply_a avg i(vdd) from=500n to=2200n
meas tran supply_v avg v(vdd) from=500n to=2200n
let analog_mw = -supply_a*supply_v*1000
print analog_mw
set wr_singlescale
set wr_vecnames
linearize diff
wrdata input.txt diff
eprvcd d_en d_clk d_mode1 d_mode0
+ d_p1 d_p2 d_p3 d_p1_b d_p2_b d_p3_b d_n1 d_n2 d_n3 d_n1_b d_n2_b d_n3_b
+ d_t1 d_t2 d_t3 d_t1_b d_t2_b d_t3_b
+ d_take_in d_take_zero d_take_ref d_valid d_window
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 > frames.vcd
.endc
.end
