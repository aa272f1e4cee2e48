channel_hold: X and VGX in hold with the hd3 tone, whole channel
vdd vdd 0 {vdd}

* the channel runs at its own tolerance, so the figures compare with the hd3 row
.option reltol=1e-3

* benches/common/testbench.sp, copied because block_run fills in $ROOT only in the testbench itself
binp inp 0 i = 50u + 0.5*v(idiff)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 50u - 0.5*v(idiff)
rinn inn 0 100k
cinn inn 0 1p
iref vdd iref 20u
vdda vdda 0 {vdd}
vmeasp vdda adcp_supply 0
xadcp adcp adcp adcp_supply adcp_supply sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
vmeasn vdda adcn_supply 0
xadcn adcn adcn adcn_supply adcn_supply sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn adcn 0 0.3p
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

xdut vdd 0 iref inp inn adcp adcn test clk track sel0 sel1 channel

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
save vdd v(xdut.xcore.phi1) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vg) v(xdut.vgx)
tran 50p 2020n 0 200p
let half = v(vdd)[0] / 2
let phi1 = v(xdut.xcore.phi1)
let dxp = v(xdut.xcore.xp) - v(xdut.vg)
let dxn = v(xdut.xcore.xn) - v(xdut.vg)
let dvgx = v(xdut.vgx) - v(xdut.vg)

* 64 hold windows from 1 ns to 11.5 ns after phi1 falls, as the hd3 row reads them
meas tran first_fall when phi1=half fall=1 from=400.001n
let high = -1
let low = 1
let high_p = -1
let low_p = 1
let high_n = -1
let low_n = 1
let vgx_high = -1
let end_worst = 0
let k = 0
while k < 64
  let search = first_fall + k*25e-9 - 2e-9
  meas tran fall when phi1=half fall=1 from=$&search
  let start = fall + 1e-9
  let stop = fall + 11.5e-9
  meas tran top_p max dxp from=$&start to=$&stop
  meas tran bottom_p min dxp from=$&start to=$&stop
  meas tran top_n max dxn from=$&start to=$&stop
  meas tran bottom_n min dxn from=$&start to=$&stop
  meas tran top_vgx max dvgx from=$&start to=$&stop
  meas tran end_p find dxp at=$&stop
  meas tran end_n find dxn at=$&stop
  if top_p > high_p
    let high_p = top_p
  end
  if bottom_p < low_p
    let low_p = bottom_p
  end
  if top_n > high_n
    let high_n = top_n
  end
  if bottom_n < low_n
    let low_n = bottom_n
  end
  if top_vgx > vgx_high
    let vgx_high = top_vgx
  end
  if abs(end_p) > end_worst
    let end_worst = abs(end_p)
  end
  if abs(end_n) > end_worst
    let end_worst = abs(end_n)
  end
  let k = k + 1
end

let x_hold_mv = 1e3*(high_p - low_p)
if high_n - low_n > high_p - low_p
  let x_hold_mv = 1e3*(high_n - low_n)
end
let x_peak_mv = 1e3*high_p
if high_n > high_p
  let x_peak_mv = 1e3*high_n
end
let x_low_mv = 1e3*low_p
if low_n < low_p
  let x_low_mv = 1e3*low_n
end
let x_end_mv = 1e3*end_worst
let vgx_peak_mv = 1e3*vgx_high
echo "x_hold_mv = $&x_hold_mv"
echo "x_peak_mv = $&x_peak_mv"
echo "x_low_mv = $&x_low_mv"
echo "x_end_mv = $&x_end_mv"
echo "vgx_peak_mv = $&vgx_peak_mv"
.endc
.end
