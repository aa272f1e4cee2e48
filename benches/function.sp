function: eight levels written and read back through the whole channel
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

* levels change 6 ns after each sampling instant, in 200 ps
vid idiff 0 pwl(0 0 396.6n 0u 396.8n 80u 421.6n 80u 421.8n -80u 446.6n -80u 446.8n 80u 471.6n 80u 471.8n -80u 496.6n -80u 496.8n 40u 521.6n 40u 521.8n -20u 546.6n -20u 546.8n 0u 571.6n 0u 571.8n -80u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.phi1) v(xdut.xcore.phi2) i(vmeasp) i(vmeasn) v(idiff) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.xzvs.ap) v(xdut.xcore.xzvs.an) v(xdut.vg)
tran 50p 620n 0 200p
let phi1 = v(xdut.xcore.phi1)
let phi2 = v(xdut.xcore.phi2)
let ioutp = i(vmeasp)
let ioutn = i(vmeasn)
let idiff = v(idiff)
let xp = v(xdut.xcore.xp)
let xn = v(xdut.xcore.xn)
let ap = v(xdut.xcore.xzvs.ap)
let an = v(xdut.xcore.xzvs.an)
let vg = v(xdut.vg)
wrdata function.dat phi1 phi2 ioutp ioutn idiff xp xn ap an vg
.endc
.end
