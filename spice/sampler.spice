.include input_switch.spice

.subckt sampler inp inn refp refn hold_p hold_n take_in take_zero take_ref vdd vss
* side p
xin_p inp hold_p take_in vdd vss input_switch
xzero_p inn hold_p take_zero vdd vss input_switch
xref_p refp hold_p take_ref vdd vss input_switch
xhold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pF

* side n
xin_n inn hold_n take_in vdd vss input_switch
xzero_n inp hold_n take_zero vdd vss input_switch
xref_n refn hold_n take_ref vdd vss input_switch
xhold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pF

cw_inp inp vss 10f $ wire load estimate
cw_inn inn vss 10f $ wire load estimate
cw_refp refp vss 5f $ wire load estimate
cw_refn refn vss 5f $ wire load estimate
cw_hold_p hold_p vss 5f $ wire load estimate
cw_hold_n hold_n vss 5f $ wire load estimate
cw_take_in take_in vss 3f $ wire load estimate
cw_take_zero take_zero vss 3f $ wire load estimate
cw_take_ref take_ref vss 3f $ wire load estimate
.ends
