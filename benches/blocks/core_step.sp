core_step: -80 to +80 ua differential step at the start of phi1
.include benches/blocks/core_common.sp

vphi1 phi1 0 pulse(0 {vdd} 0 0.2n 0.2n 11.8n 25n)
vphi2 phi2 0 pulse(0 {vdd} 12.95n 0.2n 0.2n 10.9n 25n)

* input shares swap between the sides as phi1 rises at 50 ns
iinp vdd xp pwl(0 46.667u 50n 46.667u 50.2n 20u)
iinn vdd xn pwl(0 20u 50n 20u 50.2n 46.667u)

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
save v(gp) v(gn) v(cmp) v(cmn) i(voutn) i(voutp) v(xcore.ap) v(xcore.an)
tran 10p 175n 0 20p
let idiff = i(voutp) - i(voutn)

* reference is the tracking output just before phi1 falls four periods later
meas tran idiff_final find idiff at=161.9n
meas tran idiff_before find idiff at=49.9n
let error = abs(idiff - idiff_final) - 0.32u
meas tran error_end find error at=61.9n
meas tran t_cross when error=0 cross=last from=50n to=61.9n
let settling_ns = t_cross*1e9 - 50
let step_ua = 1e6*(idiff_final - idiff_before)
* 99 means the output is still outside the band when phi1 falls
if error_end > 0
  let settling_ns = 99
end
meas tran idiff_peak max idiff from=50n to=61.9n
let overshoot_ua = 1e6*(idiff_peak - idiff_final)
let residual_ua = 1e6*(error_end + 0.32u)
meas tran held_first avg idiff from=66n to=73n
meas tran held_last avg idiff from=166n to=173n
echo "step_ua = $&step_ua"
echo "overshoot_ua = $&overshoot_ua"
echo "settling_ns = $&settling_ns"
echo "residual_at_phi1_end_ua = $&residual_ua"
.endc
.end
