calibrated code of the whole circuit: zero mode, reference mode, +62.5 mV and -62.5 mV
.include ../spice/topvcoq.spice
.include logic.inc

* mode and input change only at falling clock edges; a mode takes effect one frame later
* en rises 90 ns before the first clock edge at 100 ns, and the first result is the sample at 500 ns;
* zero mode until 1000 ns (samples 500 to 1100), reference mode until 1800 ns (samples 1300 to 1900),
* then normal mode at +62.5 mV (samples 2100 to 2700) and -62.5 mV (samples 2900 to 3500)
* the timer starts up to 65 ns after en and then the logic waits 32 of its cycles, so en rises early
* enough for that to end before the edge at 300 ns at the slowest timer
.param en_lead=90n

vdd vdd 0 {vdd}
vbench bench 0 3.3
iibias bench ibias 10u
ribias ibias 0 100meg
vclk clk 0 pulse 0 {vdd} 100n 100p 100p 100n 200n
ven en 0 pwl 0 0 {100n-en_lead} 0 {100n-en_lead+100p} {vdd}
vmode1 mode1 0 pwl 0 0 1000n 0 1000.1n {vdd} 1800n {vdd} 1800.1n 0
vmode0 mode0 0 pwl 0 {vdd} 1000n {vdd} 1000.1n 0

* the zero mode sees +62.5 mV on the pins, which it must ignore
vdiff diff 0 pwl 0 0.0625 2800n 0.0625 2800.1n -0.0625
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
save diff
* ngspice tightens its truncation tolerance from 7 to the value of xtrtol, 1 by default, when a deck
* holds XSPICE models, which made a 400 ns run at tt three times longer; 7 is the tolerance of every
* analog-only bench.
* Its effect, measured once against tighter runs, is given in the design notes
set xtrtol=7
tran 1n 3700n
eprvcd d_clk d_mode1 d_mode0 d_valid
+ d_p1 d_p2 d_p3 d_p1_b d_p2_b d_p3_b d_n1 d_n2 d_n3 d_n1_b d_n2_b d_n3_b
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 > frames.vcd
set wr_singlescale
set wr_vecnames
linearize diff
wrdata input.txt diff
.endc
.end
