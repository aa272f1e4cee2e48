droop: one sample held for 64 periods in test mode and read through the test pad
.include benches/common/testbench.sp
.include cells/channel.sp
xdut vdd 0 iref inp inn adcp adcn test clk track sel0 sel1 channel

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
save v(strobe) i(vpad) i(vmeasn) v(xdut.xcore.phi1)
tran 50p 2150n 0 200p
let strobe = v(strobe)
let itest = -i(vpad)
let ioutn = i(vmeasn)
let phi1 = v(xdut.xcore.phi1)
wrdata droop.dat strobe itest ioutn phi1
.endc
.end
