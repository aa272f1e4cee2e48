supply: average supply current while sampling a full-scale tone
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

vid idiff 0 sin(0 80u 1.875meg)

.control
set num_threads=1
save i(vdd)
tran 50p 400n 0 200p
meas tran idd_avg avg i(vdd) from=300n to=400n
let idd_ma = -1e3*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
