memory_step: -80 to +80 ua differential step at the start of phi1

* supplies and references
vdd vdd 0 {vdd}
* vg rises by 0.75 mv/k, 0.55 v at -40 c and 0.67 v at 125 c
bvg vg 0 v = 0.6 + 0.75m*(temper - 27)
bvgx vgx 0 v = 0.6 + 0.75m*(temper - 27)
ibias_m vdd ibm 20u
ibias_a vdd iba 20u
ibias_b vdd ibb 20u

* phases, 40 MHz
vphi1 phi1 0 pulse(0 {vdd} 0 0.2n 0.2n 11.8n 25n)
vphi2 phi2 0 pulse(0 {vdd} 12.95n 0.2n 0.2n 10.9n 25n)

* input shares swap between the sides as phi1 rises at 50 ns
iinp vdd xp pwl(0 46.667u 50n 46.667u 50.2n 20u)
iinn vdd xn pwl(0 20u 50n 20u 50.2n 46.667u)
cxp xp 0 30f
cxn xn 0 30f

* memory core
xmem vdd 0 phi1 phi2 vg vgx vcm xp xn ap an gp gn cmp cmn yp yn rgp rgn ibm zvs_memory
xota_a vdd 0 ap vg gp cmp vcm iba ota_ab
xota_b vdd 0 an vg gn cmn vcm ibb ota_ab

* output cascodes and adc input stand-ins
rtgp rgp rgp_g 3k
rtgn rgn rgn_g 3k
xcasp outn_d rgp_g yp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasn outp_d rgn_g yn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
voutn outn outn_d 0
voutp outp outp_d 0
xadcn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xadcp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn outn 0 0.3p
cadcp outp 0 0.3p

.control
set num_threads=1
save v(gp) v(gn) i(voutn) i(voutp)
tran 10p 165n 0 20p
let idiff = i(voutp) - i(voutn)

* reference is the tracking output just before phi1 falls four periods later
meas tran idiff_final find idiff at=161.9n
meas tran idiff_before find idiff at=49.9n
let error = abs(idiff - idiff_final) - 0.32u
meas tran error_end find error at=61.9n
meas tran t_cross when error=0 cross=last from=50n to=61.9n
let settling_ns = t_cross*1e9 - 50
let step_ua = 1e6*(idiff_final - idiff_before)
* a value of 99 means that the output is still outside the band when phi1 falls
if error_end > 0
  let settling_ns = 99
end

* memory gate slew
let slope = abs(deriv(v(gp)))
meas tran g_slew_max max slope from=50n to=62n
meas tran gp_before find v(gp) at=49.9n
meas tran gp_after find v(gp) at=61.9n
let g_slew_v_per_ns = g_slew_max/1e9
let g_step_mv = 1000*(gp_after - gp_before)
meas tran idiff_peak max idiff from=50n to=61.9n
let overshoot_ua = 1e6*(idiff_peak - idiff_final)
echo "step_ua = $&step_ua"
echo "overshoot_ua = $&overshoot_ua"
let residual_ua = 1e6*(error_end + 0.32u)
echo "settling_ns = $&settling_ns"
echo "residual_at_phi1_end_ua = $&residual_ua"
echo "g_slew_v_per_ns = $&g_slew_v_per_ns"
echo "g_step_mv = $&g_step_mv"
.endc
.end
