step: -80 to +80 uA differential step at the start of a sample phase, and back to -80 uA four periods later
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

* phi1 rises about 1 ns after the clock edges at 402 and 502 ns; each step's final value is read three
* periods after it, before the next step
vid idiff 0 pwl(0 -80u 403n -80u 403.2n 80u 503n 80u 503.2n -80u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the k' unit currents, for the input stage's part of the settling
save v(xdut.xcore.phi1) i(vmeasp) i(vmeasn) v(idiff) v(inp) v(inn) v(xdut.gp) v(xdut.gn)
save @m.xdut.xcore.xinput.xmqp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xinput.xmqn.msky130_fd_pr__pfet_01v8[id]
tran 20p 600n 0 50p
let phi1 = v(xdut.xcore.phi1)
let ioutp = i(vmeasp)
let ioutn = i(vmeasn)
let idiff = v(idiff)
let inp = v(inp)
let inn = v(inn)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let kp = @m.xdut.xcore.xinput.xmqp.msky130_fd_pr__pfet_01v8[id]
let kn = @m.xdut.xcore.xinput.xmqn.msky130_fd_pr__pfet_01v8[id]
wrdata step.dat phi1 ioutp ioutn idiff inp inn gp gn kp kn
.endc
.end
