droop_offset: droop of one held sample with opposite three-sigma offsets on ota-a and ota-b, both polarities
.include benches/common/testbench.sp
.include cells/channel.sp

* ota-a high and ota-b low on xdut, the reverse on xdut_neg
* both polarities run as two copies under one controller, because the icarus run behind d_cosim can't be reused after reset
* 12.5 mv is three times the 4.17 mv pooled sigma of the ota input offsets (benches/blocks/core_mismatch.sp at tt, seeds 1 to 30)
xdut vdd 0 iref inp inn adcp adcn test clk track sel0 sel1 gcp gcp gcn gcn gp gp gn gn cmp cmp cmn cmn
+ cmsa cmsa cmsb cmsb rgp rgp rgn rgn vgx vgx vg vga vgb channel_core
voffa vga vg dc 12.5m
voffb vgb vg dc -12.5m
xdut_neg vdd 0 iref_neg inp_neg inn_neg adcp_neg adcn_neg test_neg clk track sel0 sel1 gcp_neg gcp_neg gcn_neg gcn_neg
+ gp_neg gp_neg gn_neg gn_neg cmp_neg cmp_neg cmn_neg cmn_neg cmsa_neg cmsa_neg cmsb_neg cmsb_neg
+ rgp_neg rgp_neg rgn_neg rgn_neg vgx_neg vgx_neg vg_neg vga_neg vgb_neg channel_core
voffa_neg vga_neg vg_neg dc -12.5m
voffb_neg vgb_neg vg_neg dc 12.5m

* sources, loads and tester of the second copy
binp_neg inp_neg 0 i = 50u + 0.5*v(idiff)
rinp_neg inp_neg 0 100k
cinp_neg inp_neg 0 1p
binn_neg inn_neg 0 i = 50u - 0.5*v(idiff)
rinn_neg inn_neg 0 100k
cinn_neg inn_neg 0 1p
iref_neg vdd iref_neg 20u
vmeasp_neg vdda adcp_supply_neg 0
xadcp_neg adcp_neg adcp_neg adcp_supply_neg adcp_supply_neg sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp_neg adcp_neg 0 0.3p
vmeasn_neg vdda adcn_supply_neg 0
xadcn_neg adcn_neg adcn_neg adcn_supply_neg adcn_supply_neg sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn_neg adcn_neg 0 0.3p
vpad_neg pad_neg 0 1.0
rpad_neg pad_neg test_neg 1k
cpad_neg test_neg 0 5p

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
vreset reset_n 0 pwl(0 0 30n 0 30.2n {vdd})
vtest test_en 0 pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0)
vside test_side 0 0
vk2 k2 0 {vdd}
vk1 k1 0 {vdd}
vk0 k0 0 0

* the held +80 uA sample is taken near 390 ns; the input then reverses, so x swings away from vg
vid idiff 0 pwl(0 80u 450n 80u 450.2n -80u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(strobe) i(vpad) i(vmeasn) v(xdut.phi1) i(vpad_neg) i(vmeasn_neg) v(xdut_neg.phi1)
tran 50p 2150n 0 200p

let strobe = v(strobe)
let itest = -i(vpad)
let ioutn = i(vmeasn)
let phi1 = v(xdut.phi1)
wrdata droop_pos.dat strobe itest ioutn phi1

let itest = -i(vpad_neg)
let ioutn = i(vmeasn_neg)
let phi1 = v(xdut_neg.phi1)
wrdata droop_neg.dat strobe itest ioutn phi1
.endc
.end
