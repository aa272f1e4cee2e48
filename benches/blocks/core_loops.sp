core_loops: loop gains of the core by double injection at g, at the cm plate and at the common-mode sense node
.include benches/blocks/core_common.sp

vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
iinp vdd xp 46.667u
iinn vdd xn 20u

* each break: a series source from the loaded end to the driving end, and a current into the driving end
xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp_d gp gn gn cmp_d cmp cmn cmn cms_d cms cmsb cmsb zvs_core
vbgp gp gp_d dc 0 ac 0
ibgp 0 gp_d dc 0 ac 0
vbcmp cmp cmp_d dc 0 ac 0
ibcmp 0 cmp_d dc 0 ac 0
vbcms cms cms_d dc 0 ac 0
ibcms 0 cms_d dc 0 ac 0

.control
set num_threads=1
op
let vdd_value = v(vdd)
set vdd_text = "$&vdd_value"

* sample, side p at 46.7 ua
alter vphi1 dc = $vdd_text
alter vphi2 dc = 0
alter vbgp acmag = 1
ac dec 40 1e5 2e10
alter vbgp acmag = 0
alter ibgp acmag = 1
ac dec 40 1e5 2e10
alter ibgp acmag = 0
let tv = -ac1.v(gp_d)/ac1.v(gp)
let ti = (1 + ac2.i(vbgp))/(-ac2.i(vbgp))
let t_gp_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_gp_sample_high)
let tph = 180/pi*cph(t_gp_sample_high)
meas ac ugf_gp_sample_high when tdb=0 fall=last
meas ac ph_gp_sample_high find tph at=ugf_gp_sample_high
let pm_gp_sample_high_deg = 180 + ph_gp_sample_high
let ugf_gp_sample_high_mhz = ugf_gp_sample_high/1e6
let dc_gp_sample_high_db = tdb[0]
echo "pm_gp_sample_high_deg = $&pm_gp_sample_high_deg"
echo "ugf_gp_sample_high_mhz = $&ugf_gp_sample_high_mhz"
echo "dc_gp_sample_high_db = $&dc_gp_sample_high_db"
alter vbcmp acmag = 1
ac dec 40 1e5 2e10
alter vbcmp acmag = 0
alter ibcmp acmag = 1
ac dec 40 1e5 2e10
alter ibcmp acmag = 0
let tv = -ac3.v(cmp_d)/ac3.v(cmp)
let ti = (1 + ac4.i(vbcmp))/(-ac4.i(vbcmp))
let t_cmp_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cmp_sample_high)
let tph = 180/pi*cph(t_cmp_sample_high)
meas ac ugf_cmp_sample_high when tdb=0 fall=last
meas ac ph_cmp_sample_high find tph at=ugf_cmp_sample_high
let pm_cmp_sample_high_deg = 180 + ph_cmp_sample_high
let ugf_cmp_sample_high_mhz = ugf_cmp_sample_high/1e6
let dc_cmp_sample_high_db = tdb[0]
echo "pm_cmp_sample_high_deg = $&pm_cmp_sample_high_deg"
echo "ugf_cmp_sample_high_mhz = $&ugf_cmp_sample_high_mhz"
echo "dc_cmp_sample_high_db = $&dc_cmp_sample_high_db"
alter vbcms acmag = 1
ac dec 40 1e5 2e10
alter vbcms acmag = 0
alter ibcms acmag = 1
ac dec 40 1e5 2e10
alter ibcms acmag = 0
let tv = -ac5.v(cms_d)/ac5.v(cms)
let ti = (1 + ac6.i(vbcms))/(-ac6.i(vbcms))
let t_cms_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cms_sample_high)
let tph = 180/pi*cph(t_cms_sample_high)
meas ac ugf_cms_sample_high when tdb=0 fall=last
meas ac ph_cms_sample_high find tph at=ugf_cms_sample_high
let pm_cms_sample_high_deg = 180 + ph_cms_sample_high
let ugf_cms_sample_high_mhz = ugf_cms_sample_high/1e6
let dc_cms_sample_high_db = tdb[0]
echo "pm_cms_sample_high_deg = $&pm_cms_sample_high_deg"
echo "ugf_cms_sample_high_mhz = $&ugf_cms_sample_high_mhz"
echo "dc_cms_sample_high_db = $&dc_cms_sample_high_db"

* hold, side p at 46.7 ua
alter vphi1 dc = 0
alter vphi2 dc = $vdd_text
alter vbcmp acmag = 1
ac dec 40 1e5 2e10
alter vbcmp acmag = 0
alter ibcmp acmag = 1
ac dec 40 1e5 2e10
alter ibcmp acmag = 0
let tv = -ac7.v(cmp_d)/ac7.v(cmp)
let ti = (1 + ac8.i(vbcmp))/(-ac8.i(vbcmp))
let t_cmp_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cmp_hold_high)
let tph = 180/pi*cph(t_cmp_hold_high)
meas ac ugf_cmp_hold_high when tdb=0 fall=last
meas ac ph_cmp_hold_high find tph at=ugf_cmp_hold_high
let pm_cmp_hold_high_deg = 180 + ph_cmp_hold_high
let ugf_cmp_hold_high_mhz = ugf_cmp_hold_high/1e6
let dc_cmp_hold_high_db = tdb[0]
echo "pm_cmp_hold_high_deg = $&pm_cmp_hold_high_deg"
echo "ugf_cmp_hold_high_mhz = $&ugf_cmp_hold_high_mhz"
echo "dc_cmp_hold_high_db = $&dc_cmp_hold_high_db"
alter vbcms acmag = 1
ac dec 40 1e5 2e10
alter vbcms acmag = 0
alter ibcms acmag = 1
ac dec 40 1e5 2e10
alter ibcms acmag = 0
let tv = -ac9.v(cms_d)/ac9.v(cms)
let ti = (1 + ac10.i(vbcms))/(-ac10.i(vbcms))
let t_cms_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cms_hold_high)
let tph = 180/pi*cph(t_cms_hold_high)
meas ac ugf_cms_hold_high when tdb=0 fall=last
meas ac ph_cms_hold_high find tph at=ugf_cms_hold_high
let pm_cms_hold_high_deg = 180 + ph_cms_hold_high
let ugf_cms_hold_high_mhz = ugf_cms_hold_high/1e6
let dc_cms_hold_high_db = tdb[0]
echo "pm_cms_hold_high_deg = $&pm_cms_hold_high_deg"
echo "ugf_cms_hold_high_mhz = $&ugf_cms_hold_high_mhz"
echo "dc_cms_hold_high_db = $&dc_cms_hold_high_db"

* side p at 20 ua
alter iinp dc = 20u
alter iinn dc = 46.667u

* sample, side p at 20 ua
alter vphi1 dc = $vdd_text
alter vphi2 dc = 0
alter vbgp acmag = 1
ac dec 40 1e5 2e10
alter vbgp acmag = 0
alter ibgp acmag = 1
ac dec 40 1e5 2e10
alter ibgp acmag = 0
let tv = -ac11.v(gp_d)/ac11.v(gp)
let ti = (1 + ac12.i(vbgp))/(-ac12.i(vbgp))
let t_gp_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_gp_sample_low)
let tph = 180/pi*cph(t_gp_sample_low)
meas ac ugf_gp_sample_low when tdb=0 fall=last
meas ac ph_gp_sample_low find tph at=ugf_gp_sample_low
let pm_gp_sample_low_deg = 180 + ph_gp_sample_low
let ugf_gp_sample_low_mhz = ugf_gp_sample_low/1e6
let dc_gp_sample_low_db = tdb[0]
echo "pm_gp_sample_low_deg = $&pm_gp_sample_low_deg"
echo "ugf_gp_sample_low_mhz = $&ugf_gp_sample_low_mhz"
echo "dc_gp_sample_low_db = $&dc_gp_sample_low_db"
alter vbcmp acmag = 1
ac dec 40 1e5 2e10
alter vbcmp acmag = 0
alter ibcmp acmag = 1
ac dec 40 1e5 2e10
alter ibcmp acmag = 0
let tv = -ac13.v(cmp_d)/ac13.v(cmp)
let ti = (1 + ac14.i(vbcmp))/(-ac14.i(vbcmp))
let t_cmp_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cmp_sample_low)
let tph = 180/pi*cph(t_cmp_sample_low)
meas ac ugf_cmp_sample_low when tdb=0 fall=last
meas ac ph_cmp_sample_low find tph at=ugf_cmp_sample_low
let pm_cmp_sample_low_deg = 180 + ph_cmp_sample_low
let ugf_cmp_sample_low_mhz = ugf_cmp_sample_low/1e6
let dc_cmp_sample_low_db = tdb[0]
echo "pm_cmp_sample_low_deg = $&pm_cmp_sample_low_deg"
echo "ugf_cmp_sample_low_mhz = $&ugf_cmp_sample_low_mhz"
echo "dc_cmp_sample_low_db = $&dc_cmp_sample_low_db"
alter vbcms acmag = 1
ac dec 40 1e5 2e10
alter vbcms acmag = 0
alter ibcms acmag = 1
ac dec 40 1e5 2e10
alter ibcms acmag = 0
let tv = -ac15.v(cms_d)/ac15.v(cms)
let ti = (1 + ac16.i(vbcms))/(-ac16.i(vbcms))
let t_cms_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cms_sample_low)
let tph = 180/pi*cph(t_cms_sample_low)
meas ac ugf_cms_sample_low when tdb=0 fall=last
meas ac ph_cms_sample_low find tph at=ugf_cms_sample_low
let pm_cms_sample_low_deg = 180 + ph_cms_sample_low
let ugf_cms_sample_low_mhz = ugf_cms_sample_low/1e6
let dc_cms_sample_low_db = tdb[0]
echo "pm_cms_sample_low_deg = $&pm_cms_sample_low_deg"
echo "ugf_cms_sample_low_mhz = $&ugf_cms_sample_low_mhz"
echo "dc_cms_sample_low_db = $&dc_cms_sample_low_db"

* hold, side p at 20 ua
alter vphi1 dc = 0
alter vphi2 dc = $vdd_text
alter vbcmp acmag = 1
ac dec 40 1e5 2e10
alter vbcmp acmag = 0
alter ibcmp acmag = 1
ac dec 40 1e5 2e10
alter ibcmp acmag = 0
let tv = -ac17.v(cmp_d)/ac17.v(cmp)
let ti = (1 + ac18.i(vbcmp))/(-ac18.i(vbcmp))
let t_cmp_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cmp_hold_low)
let tph = 180/pi*cph(t_cmp_hold_low)
meas ac ugf_cmp_hold_low when tdb=0 fall=last
meas ac ph_cmp_hold_low find tph at=ugf_cmp_hold_low
let pm_cmp_hold_low_deg = 180 + ph_cmp_hold_low
let ugf_cmp_hold_low_mhz = ugf_cmp_hold_low/1e6
let dc_cmp_hold_low_db = tdb[0]
echo "pm_cmp_hold_low_deg = $&pm_cmp_hold_low_deg"
echo "ugf_cmp_hold_low_mhz = $&ugf_cmp_hold_low_mhz"
echo "dc_cmp_hold_low_db = $&dc_cmp_hold_low_db"
alter vbcms acmag = 1
ac dec 40 1e5 2e10
alter vbcms acmag = 0
alter ibcms acmag = 1
ac dec 40 1e5 2e10
alter ibcms acmag = 0
let tv = -ac19.v(cms_d)/ac19.v(cms)
let ti = (1 + ac20.i(vbcms))/(-ac20.i(vbcms))
let t_cms_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_cms_hold_low)
let tph = 180/pi*cph(t_cms_hold_low)
meas ac ugf_cms_hold_low when tdb=0 fall=last
meas ac ph_cms_hold_low find tph at=ugf_cms_hold_low
let pm_cms_hold_low_deg = 180 + ph_cms_hold_low
let ugf_cms_hold_low_mhz = ugf_cms_hold_low/1e6
let dc_cms_hold_low_db = tdb[0]
echo "pm_cms_hold_low_deg = $&pm_cms_hold_low_deg"
echo "ugf_cms_hold_low_mhz = $&ugf_cms_hold_low_mhz"
echo "dc_cms_hold_low_db = $&dc_cms_hold_low_db"
.endc
.end
