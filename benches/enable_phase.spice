count window of the whole circuit after enable, for an enable edge at any phase of the clock
.include ../spice/topvcoq.spice
.include logic.inc

* en rises en_lead before the clock edge at 200 ns; two windows follow by 1250 ns when the first edge is
* taken at 400 ns or at 600 ns
.param en_lead=50n

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
vclk clk 0 pulse 0 {vdd} 200n 100p 100p 100n 200n
ven en 0 pwl 0 0 {200n-en_lead} 0 {200n-en_lead+100p} {vdd}
vmode1 mode1 0 0
vmode0 mode0 0 0

vcm cm 0 1.1
vinp inp_src cm 0.0625
vinn cm inn_src 0.0625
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
save vdd
* ngspice tightens its truncation tolerance from 7 to the value of xtrtol, 1 by default, when a deck
* holds XSPICE models, which made a 400 ns run at tt three times longer; 7 is the tolerance of every
* analog-only bench.
* Its effect, measured once against tighter runs, is given in the design notes
set xtrtol=7
tran 1n 1250n
eprvcd d_en d_clk d_t1 d_t2 d_t3 d_t1_b d_t2_b d_t3_b d_window
+ d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 > frames.vcd
.endc
.end
