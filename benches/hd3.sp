hd3: 1.875 MHz at 80 uA differential peak, 64 held samples after start-up
.include benches/common/testbench.sp
.include cells/channel.sp
xdut vdd 0 iref inp inn adcp adcn test clk track sel0 sel1 channel

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
vreset reset_n 0 pwl(0 0 30n 0 30.2n {vdd})
vtest test_en 0 0
vside test_side 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0

* three cycles in 64 samples at 40 MS/s
vid idiff 0 sin(0 80u 1.875meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.phi1) i(vmeasp) i(vmeasn) v(idiff) v(xdut.xcore.xp) v(xdut.xcore.xn)
tran 50p 2020n 0 200p
let phi1 = v(xdut.xcore.phi1)
let ioutp = i(vmeasp)
let ioutn = i(vmeasn)
let idiff = v(idiff)
let xp = v(xdut.xcore.xp)
let xn = v(xdut.xcore.xn)
wrdata hd3.dat phi1 ioutp ioutn idiff xp xn
.endc
.end
