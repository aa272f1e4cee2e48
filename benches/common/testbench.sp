* included by the channel decks; the deck defines vdd, idiff (1 V = 1 A), clk and the controller inputs

* sense mirror, 50 uA common mode
binp inp 0 i = 50u + 0.5*v(idiff)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 50u - 0.5*v(idiff)
rinn inn 0 100k
cinn inn 0 1p

* bench reference
iref vdd iref 20u

* adc input stage on its own supply, so that idd leaves the output currents out
vdda vdda 0 {vdd}
vmeasp vdda adcp_supply 0
xadcp adcp adcp adcp_supply adcp_supply sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
vmeasn vdda adcn_supply 0
xadcn adcn adcn adcn_supply adcn_supply sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn adcn 0 0.3p

* tester on the test pad
vpad pad 0 1.0
rpad pad test 1k
cpad test 0 5p

* controller
abridge_in [clk reset_n test_en test_side k2 k1 k0] [clk_d reset_d test_en_d side_d k2_d k1_d k0_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [clk_d reset_d test_en_d side_d k2_d k1_d k0_d] [track_d strobe_d sel1_d sel0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/sh_ctrl.vvp"] delay=100p
abridge_out [track_d strobe_d sel1_d sel0_d] [track strobe sel1 sel0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
