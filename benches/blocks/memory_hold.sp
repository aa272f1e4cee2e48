memory_hold: sample four periods and hold 64, and held error with the shares alternating every period

* supplies and references
vdd vdd 0 {vdd}
* vg rises by 0.75 mv/k, 0.55 v at -40 c and 0.67 v at 125 c
bvg vg 0 v = 0.6 + 0.75m*(temper - 27)
bvgx vgx 0 v = 0.6 + 0.75m*(temper - 27)
ibias_m vdd ibm 20u
ibias_a vdd iba 20u
ibias_b vdd ibb 20u

* phases, 40 MHz, phi1 kept low after the fourth sample
vphi1 phi1 0 pwl(0n {vdd} 12n {vdd} 12.2n 0 25n 0 25.2n {vdd} 37n {vdd} 37.2n 0 50n 0 50.2n {vdd} 62n {vdd} 62.2n 0 75n 0 75.2n {vdd} 87n {vdd} 87.2n 0)
vphi2 phi2 0 pwl(0n 0 12.95n 0 13.15n {vdd} 24.05n {vdd} 24.25n 0 37.95n 0 38.15n {vdd} 49.05n {vdd} 49.25n 0 62.95n 0 63.15n {vdd} 74.05n {vdd} 74.25n 0 87.95n 0 88.15n {vdd})

* input shares and the drain capacitance of the common-gate devices
iinp vdd xp 46.667u
iinn vdd xn 20u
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

* second core with the shares swapped between the sides at every phi1 edge
vsupply_alt vdd_alt 0 {vdd}
ibias_m_alt vdd_alt ibm_alt 20u
ibias_a_alt vdd_alt iba_alt 20u
ibias_b_alt vdd_alt ibb_alt 20u
vphi1_alt phi1_alt 0 pulse(0 {vdd} 0 0.2n 0.2n 11.8n 25n)
vphi2_alt phi2_alt 0 pulse(0 {vdd} 12.95n 0.2n 0.2n 10.9n 25n)
iinp_alt vdd_alt xp_alt pulse(20u 46.667u 25n 0.2n 0.2n 24.8n 50n)
iinn_alt vdd_alt xn_alt pulse(46.667u 20u 25n 0.2n 0.2n 24.8n 50n)
cxp_alt xp_alt 0 30f
cxn_alt xn_alt 0 30f
xmem_alt vdd_alt 0 phi1_alt phi2_alt vg vgx vcm_alt xp_alt xn_alt ap_alt an_alt gp_alt gn_alt cmp_alt cmn_alt yp_alt yn_alt rgp_alt rgn_alt ibm_alt zvs_memory
xota_a_alt vdd_alt 0 ap_alt vg gp_alt cmp_alt vcm_alt iba_alt ota_ab
xota_b_alt vdd_alt 0 an_alt vg gn_alt cmn_alt vcm_alt ibb_alt ota_ab
rtgp_alt rgp_alt rgp_g_alt 3k
rtgn_alt rgn_alt rgn_g_alt 3k
xcasp_alt outn_d_alt rgp_g_alt yp_alt 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasn_alt outp_d_alt rgn_g_alt yn_alt 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
voutn_alt outn_alt outn_d_alt 0
voutp_alt outp_alt outp_d_alt 0
xadcn_alt outn_alt outn_alt vdd_alt vdd_alt sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xadcp_alt outp_alt outp_alt vdd_alt vdd_alt sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn_alt outn_alt 0 0.3p
cadcp_alt outp_alt 0 0.3p

.control
set num_threads=1
save v(vg) v(xp) v(xn) v(ap) v(an) v(gp) v(gn) v(yp) v(yn) v(vg) v(cmp) v(cmn) v(vcm) i(voutn) i(voutp) i(vdd) v(rgp) v(rgn) i(voutn_alt) i(voutp_alt)
tran 20p 1690n 0 50p

* alternating shares, held value read at the end of each phi2 after four periods of start-up
* side n drives outp, so the expected difference is +80 ua in even periods and -80 ua in odd ones
let idiff_alt = i(voutp_alt) - i(voutn_alt)
let held_worst_ua = 0
meas tran held_1 find idiff_alt at=123.9n
let held_err = abs(1e6*held_1 - 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_2 find idiff_alt at=148.9n
let held_err = abs(1e6*held_2 + 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_3 find idiff_alt at=173.9n
let held_err = abs(1e6*held_3 - 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_4 find idiff_alt at=198.9n
let held_err = abs(1e6*held_4 + 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_5 find idiff_alt at=223.9n
let held_err = abs(1e6*held_5 - 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_6 find idiff_alt at=248.9n
let held_err = abs(1e6*held_6 + 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_7 find idiff_alt at=273.9n
let held_err = abs(1e6*held_7 - 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran held_8 find idiff_alt at=298.9n
let held_err = abs(1e6*held_8 + 80)
if held_err > held_worst_ua
  let held_worst_ua = held_err
end
meas tran track_alt find idiff_alt at=261.9n
let track_alt_err_ua = 1e6*track_alt - 80

* tracking state at the end of the last sample
meas tran vg_end find v(vg) at=86.9n
meas tran xp_end find v(xp) at=86.9n
meas tran xn_end find v(xn) at=86.9n
meas tran ap_end find v(ap) at=86.9n
meas tran an_end find v(an) at=86.9n

* held state
meas tran gp_ped find v(gp) at=90n
meas tran gp_start find v(gp) at=112n
meas tran gn_ped find v(gn) at=90n
meas tran gn_start find v(gn) at=112n
meas tran gp_stop find v(gp) at=1687n
meas tran gn_stop find v(gn) at=1687n
meas tran ioutn_track find i(voutn) at=86.9n
meas tran ioutp_track find i(voutp) at=86.9n
meas tran ioutn_start find i(voutn) at=112n
meas tran ioutp_start find i(voutp) at=112n
meas tran ioutn_held find i(voutn) at=1687n
meas tran ioutp_held find i(voutp) at=1687n
meas tran yp_held find v(yp) at=1687n
meas tran yn_held find v(yn) at=1687n
meas tran idd_avg avg i(vdd) from=0n to=75n

let x_p_mv = 1000*(xp_end - vg_end)
let x_n_mv = 1000*(xn_end - vg_end)
let a_p_mv = 1000*(ap_end - vg_end)
let a_n_mv = 1000*(an_end - vg_end)
let g_drift_p_mv = 1000*(gp_stop - gp_start)
let g_drift_n_mv = 1000*(gn_stop - gn_start)
let iout_p_ua = 1e6*ioutp_held
let iout_n_ua = 1e6*ioutn_held
let iout_p_err_ua = 1e6*(ioutp_held - 3*20u)
let iout_n_err_ua = 1e6*(ioutn_held - 3*46.667u)
let iout_diff_err_ua = iout_p_err_ua - iout_n_err_ua
let droop_diff_ua = 1e6*((ioutp_held - ioutn_held) - (ioutp_start - ioutn_start))
let track_diff_ua = 1e6*(ioutp_track - ioutn_track)
let y_p_mv = 1000*(yp_held - vg_end)
let y_n_mv = 1000*(yn_held - vg_end)
let idd_ua = -1e6*idd_avg
echo "x_p_mv = $&x_p_mv"
echo "x_n_mv = $&x_n_mv"
echo "a_p_mv = $&a_p_mv"
echo "a_n_mv = $&a_n_mv"
echo "g_drift_p_mv = $&g_drift_p_mv"
echo "g_drift_n_mv = $&g_drift_n_mv"
echo "iout_p_ua = $&iout_p_ua"
echo "iout_n_ua = $&iout_n_ua"
echo "iout_p_err_ua = $&iout_p_err_ua"
echo "iout_n_err_ua = $&iout_n_err_ua"
echo "iout_diff_err_ua = $&iout_diff_err_ua"
echo "droop_diff_ua = $&droop_diff_ua"
echo "track_diff_ua = $&track_diff_ua"
echo "y_p_mv = $&y_p_mv"
echo "y_n_mv = $&y_n_mv"
echo "idd_ua = $&idd_ua"
echo "held_alt_worst_ua = $&held_worst_ua"
echo "track_alt_err_ua = $&track_alt_err_ua"
.endc
.end
