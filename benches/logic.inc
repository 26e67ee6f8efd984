* logic of topvcoq in icarus, through bridges of a few ps
.model logic_bits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)
.model logic_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/topvcoq_logic.vvp"] delay=2p)

abits [en clk mode1 mode0
+ ph_p3_b ph_p2_b ph_p1_b ph_p3 ph_p2 ph_p1 ph_n3_b ph_n2_b ph_n1_b ph_n3 ph_n2 ph_n1
+ ph_t3_b ph_t2_b ph_t1_b ph_t3 ph_t2 ph_t1]
+ [d_en d_clk d_mode1 d_mode0
+ d_p3_b d_p2_b d_p1_b d_p3 d_p2 d_p1 d_n3_b d_n2_b d_n1_b d_n3 d_n2 d_n1
+ d_t3_b d_t2_b d_t1_b d_t3 d_t2 d_t1] logic_bits
alogic [d_en d_clk d_mode1 d_mode0
+ d_p3_b d_p2_b d_p1_b d_p3 d_p2 d_p1 d_n3_b d_n2_b d_n1_b d_n3 d_n2 d_n1
+ d_t3_b d_t2_b d_t1_b d_t3 d_t2 d_t1]
+ [d_take_in d_take_zero d_take_ref d_valid d_window
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0] logic
adrive [d_take_in d_take_zero d_take_ref] [take_in take_zero take_ref] logic_drive
