bias: VG of the running channel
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

vid idiff 0 0

.control
set num_threads=1
save v(xdut.vg) v(xdut.vgx) v(xdut.xcore.vinref)
tran 50p 200n 0 200p
meas tran vg_v avg v(xdut.vg) from=150n to=200n
meas tran vgx_v avg v(xdut.vgx) from=150n to=200n
meas tran vinref_v avg v(xdut.xcore.vinref) from=150n to=200n
.endc
.end
