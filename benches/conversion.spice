conversion of the whole circuit from enable: full scale, then 1.5 times full scale and back
.include ../spice/topvcoq.spice
.include logic.inc

* en rises en_lead before the clock edge at 200 ns
.param en_lead=50n

* supply, bias and clock
vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
vclk clk 0 pulse 0 {vdd} 200n 100p 100p 100n 200n
ven en 0 pwl 0 0 {200n-en_lead} 0 {200n-en_lead+100p} {vdd}
vmode1 mode1 0 0
vmode0 mode0 0 0

* input steps at falling clock edges, between a sample and the next track: samples 1000 to 1800 ns
* at +125 mV (five, so that four remain when a late timer delays the first) and 2000 to 2600 ns at -125 mV,
* then one each at +187.5, +125, -187.5 and -125 mV (2800 to 3400 ns), so that the ring stopped by
* an over-range input restarts at its lowest in-range current
vdiff diff 0 pwl 0 0.125 1900n 0.125 1900.1n -0.125 2700n -0.125 2700.1n 0.1875 2900n 0.1875
+ 2900.1n 0.125 3100n 0.125 3100.1n -0.1875 3300n -0.1875 3300.1n -0.125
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

.control
save vdd i(vdd) diff
* ngspice tightens its truncation tolerance from 7 to the value of xtrtol, 1 by default, when a deck
* holds XSPICE models, which made a 400 ns run at tt three times longer; 7 is the tolerance of every
* analog-only bench.
* Its effect, measured once against tighter runs, is given in the design notes
set xtrtol=7
tran 1n 3650n
meas tran supply_a avg i(vdd) from=1000n to=2700n
meas tran supply_v avg v(vdd) from=1000n to=2700n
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
