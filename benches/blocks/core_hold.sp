core_hold: sample four periods, then hold 64 periods with phi2 high
.include benches/blocks/core_common.sp

* phi1 kept low after the fourth sample
vphi1 phi1 0 pwl(0n {vdd} 12n {vdd} 12.2n 0 25n 0 25.2n {vdd} 37n {vdd} 37.2n 0 50n 0 50.2n {vdd} 62n {vdd} 62.2n 0 75n 0 75.2n {vdd} 87n {vdd} 87.2n 0)
vphi2 phi2 0 pwl(0n 0 12.95n 0 13.15n {vdd} 24.05n {vdd} 24.25n 0 37.95n 0 38.15n {vdd} 49.05n {vdd} 49.25n 0 62.95n 0 63.15n {vdd} 74.05n {vdd} 74.25n 0 87.95n 0 88.15n {vdd})

iinp vdd xp 46.667u
iinn vdd xn 20u

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
save v(gp) v(gn) v(xp) v(xn) v(xcore.ap) v(xcore.an) v(vg) v(yp) v(yn) i(voutn) i(voutp)
tran 20p 1690n 0 50p
meas tran xp_end find v(xp) at=86.9n
meas tran xn_end find v(xn) at=86.9n
meas tran ap_end find v(xcore.ap) at=86.9n
meas tran an_end find v(xcore.an) at=86.9n
meas tran vg_end find v(vg) at=86.9n
meas tran gp_track find v(gp) at=86.9n
meas tran gn_track find v(gn) at=86.9n
meas tran gp_start find v(gp) at=112n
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
let x_p_mv = 1e3*(xp_end - vg_end)
let x_n_mv = 1e3*(xn_end - vg_end)
let a_p_mv = 1e3*(ap_end - vg_end)
let a_n_mv = 1e3*(an_end - vg_end)
let pedestal_p_mv = 1e3*(gp_start - gp_track)
let pedestal_n_mv = 1e3*(gn_start - gn_track)
let g_drift_p_mv = 1e3*(gp_stop - gp_start)
let g_drift_n_mv = 1e3*(gn_stop - gn_start)
* side p drives outn, side n drives outp
let held_p_err_ua = 1e6*(ioutn_start - 140u)
let held_n_err_ua = 1e6*(ioutp_start - 60u)
let pedestal_diff_ua = 1e6*((ioutp_start - ioutn_start) - (ioutp_track - ioutn_track))
let droop_diff_ua = 1e6*((ioutp_held - ioutn_held) - (ioutp_start - ioutn_start))
let y_p_mv = 1e3*(yp_held - vg_end)
let y_n_mv = 1e3*(yn_held - vg_end)
echo "x_p_mv = $&x_p_mv"
echo "x_n_mv = $&x_n_mv"
echo "a_p_mv = $&a_p_mv"
echo "a_n_mv = $&a_n_mv"
echo "pedestal_p_mv = $&pedestal_p_mv"
echo "pedestal_n_mv = $&pedestal_n_mv"
echo "g_drift_p_mv = $&g_drift_p_mv"
echo "g_drift_n_mv = $&g_drift_n_mv"
echo "held_p_err_ua = $&held_p_err_ua"
echo "held_n_err_ua = $&held_n_err_ua"
echo "pedestal_diff_ua = $&pedestal_diff_ua"
echo "droop_diff_ua = $&droop_diff_ua"
echo "y_p_mv = $&y_p_mv"
echo "y_n_mv = $&y_n_mv"
.endc
.end
