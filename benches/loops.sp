loops: loop gains of the channel by Middlebrook's double injection at each loop break
.include cells/channel.sp

vdd vdd 0 {vdd}
iref vdd iref 20u
vclk clk 0 {vdd}
vtrack track 0 {vdd}
vsel sel 0 0
vid idiff 0 0

* sense mirror with its source impedance
binp inp 0 i = 50u + 0.5*v(idiff)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 50u - 0.5*v(idiff)
rinn inn 0 100k
cinn inn 0 1p

* adc input stages and test pad
xadcp adcp adcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
xadcn adcn adcn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn adcn 0 0.3p
vpad pad 0 1.0
rpad pad test 1k
cpad test 0 5p

* each break: a series source from the loaded end to the driving end, and a current into the driving end
xdut vdd 0 iref inp inn adcp adcn test clk track sel sel
+ gcp_d gcp gcn_d gcn gp_d gp gn_d gn cmp_d cmp cmn_d cmn
+ cmsa_d cmsa cmsb_d cmsb rgp_d rgp rgn_d rgn vgx_d vgx vg vg vg channel_core
vbgcp gcp gcp_d dc 0 ac 0
ibgcp 0 gcp_d dc 0 ac 0
vbgcn gcn gcn_d dc 0 ac 0
ibgcn 0 gcn_d dc 0 ac 0
vbgp gp gp_d dc 0 ac 0
ibgp 0 gp_d dc 0 ac 0
vbgn gn gn_d dc 0 ac 0
ibgn 0 gn_d dc 0 ac 0
vbcmp cmp cmp_d dc 0 ac 0
ibcmp 0 cmp_d dc 0 ac 0
vbcmn cmn cmn_d dc 0 ac 0
ibcmn 0 cmn_d dc 0 ac 0
vbcmsa cmsa cmsa_d dc 0 ac 0
ibcmsa 0 cmsa_d dc 0 ac 0
vbcmsb cmsb cmsb_d dc 0 ac 0
ibcmsb 0 cmsb_d dc 0 ac 0
vbrgp rgp rgp_d dc 0 ac 0
ibrgp 0 rgp_d dc 0 ac 0
vbrgn rgn rgn_d dc 0 ac 0
ibrgn 0 rgn_d dc 0 ac 0
vbvgx vgx vgx_d dc 0 ac 0
ibvgx 0 vgx_d dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply_text = "$&supply"

* ota-m, differential and common mode
alter vbgcp ac = 0.5
alter vbgcn ac = -0.5
ac dec 30 1e5 1e10
alter vbgcp ac = 0
alter ibgcp ac = 0.5
alter vbgcn ac = 0
alter ibgcn ac = -0.5
ac dec 30 1e5 1e10
alter ibgcp ac = 0
alter ibgcn ac = 0
let tv = -((0.5)*ac1.v(gcp_d) + (-0.5)*ac1.v(gcn_d))/((0.5)*ac1.v(gcp) + (-0.5)*ac1.v(gcn))
let ti = (1 + ((0.5)*ac2.i(vbgcp) + (-0.5)*ac2.i(vbgcn)))/(-((0.5)*ac2.i(vbgcp) + (-0.5)*ac2.i(vbgcn)))
let t_otam = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_otam)
let tph = 180/pi*cph(t_otam)
meas ac f_otam when tdb=0 fall=last
meas ac ph_otam find tph at=f_otam
let pm_otam = 180 + ph_otam
while pm_otam > 180
  let pm_otam = pm_otam - 360
end
while pm_otam <= -180
  let pm_otam = pm_otam + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_otam when tdb=0 rise=1
  meas ac phr_otam find tph at=fr_otam
  let pmr = phr_otam
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_otam
    let pm_otam = pmr
  end
end
echo "pm_otam_deg = $&pm_otam"
alter vbgcp ac = 0.5
alter vbgcn ac = 0.5
ac dec 30 1e5 1e10
alter vbgcp ac = 0
alter ibgcp ac = 0.5
alter vbgcn ac = 0
alter ibgcn ac = 0.5
ac dec 30 1e5 1e10
alter ibgcp ac = 0
alter ibgcn ac = 0
let tv = -((0.5)*ac3.v(gcp_d) + (0.5)*ac3.v(gcn_d))/((0.5)*ac3.v(gcp) + (0.5)*ac3.v(gcn))
let ti = (1 + ((0.5)*ac4.i(vbgcp) + (0.5)*ac4.i(vbgcn)))/(-((0.5)*ac4.i(vbgcp) + (0.5)*ac4.i(vbgcn)))
let t_otam_cm = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_otam_cm)
let tph = 180/pi*cph(t_otam_cm)
meas ac f_otam_cm when tdb=0 fall=last
meas ac ph_otam_cm find tph at=f_otam_cm
let pm_otam_cm = 180 + ph_otam_cm
while pm_otam_cm > 180
  let pm_otam_cm = pm_otam_cm - 360
end
while pm_otam_cm <= -180
  let pm_otam_cm = pm_otam_cm + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_otam_cm when tdb=0 rise=1
  meas ac phr_otam_cm find tph at=fr_otam_cm
  let pmr = phr_otam_cm
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_otam_cm
    let pm_otam_cm = pmr
  end
end
echo "pm_otam_cm_deg = $&pm_otam_cm"

* side p at the high end of its share
alter vid dc = -80u

* sample
alter vclk dc = $supply_text
alter vbgp ac = 1
ac dec 30 1e5 1e10
alter vbgp ac = 0
alter ibgp ac = 1
ac dec 30 1e5 1e10
alter ibgp ac = 0
let tv = -((1)*ac5.v(gp_d))/((1)*ac5.v(gp))
let ti = (1 + ((1)*ac6.i(vbgp)))/(-((1)*ac6.i(vbgp)))
let t_a_memory_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_memory_high)
let tph = 180/pi*cph(t_a_memory_high)
meas ac f_a_memory_high when tdb=0 fall=last
meas ac ph_a_memory_high find tph at=f_a_memory_high
let pm_a_memory_high = 180 + ph_a_memory_high
while pm_a_memory_high > 180
  let pm_a_memory_high = pm_a_memory_high - 360
end
while pm_a_memory_high <= -180
  let pm_a_memory_high = pm_a_memory_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_memory_high when tdb=0 rise=1
  meas ac phr_a_memory_high find tph at=fr_a_memory_high
  let pmr = phr_a_memory_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_memory_high
    let pm_a_memory_high = pmr
  end
end
echo "pm_a_memory_high_deg = $&pm_a_memory_high"
alter vbgn ac = 1
ac dec 30 1e5 1e10
alter vbgn ac = 0
alter ibgn ac = 1
ac dec 30 1e5 1e10
alter ibgn ac = 0
let tv = -((1)*ac7.v(gn_d))/((1)*ac7.v(gn))
let ti = (1 + ((1)*ac8.i(vbgn)))/(-((1)*ac8.i(vbgn)))
let t_b_memory_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_memory_high)
let tph = 180/pi*cph(t_b_memory_high)
meas ac f_b_memory_high when tdb=0 fall=last
meas ac ph_b_memory_high find tph at=f_b_memory_high
let pm_b_memory_high = 180 + ph_b_memory_high
while pm_b_memory_high > 180
  let pm_b_memory_high = pm_b_memory_high - 360
end
while pm_b_memory_high <= -180
  let pm_b_memory_high = pm_b_memory_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_memory_high when tdb=0 rise=1
  meas ac phr_b_memory_high find tph at=fr_b_memory_high
  let pmr = phr_b_memory_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_memory_high
    let pm_b_memory_high = pmr
  end
end
echo "pm_b_memory_high_deg = $&pm_b_memory_high"
alter vbcmp ac = 1
ac dec 30 1e5 1e10
alter vbcmp ac = 0
alter ibcmp ac = 1
ac dec 30 1e5 1e10
alter ibcmp ac = 0
let tv = -((1)*ac9.v(cmp_d))/((1)*ac9.v(cmp))
let ti = (1 + ((1)*ac10.i(vbcmp)))/(-((1)*ac10.i(vbcmp)))
let t_a_hold_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_hold_sample_high)
let tph = 180/pi*cph(t_a_hold_sample_high)
meas ac f_a_hold_sample_high when tdb=0 fall=last
meas ac ph_a_hold_sample_high find tph at=f_a_hold_sample_high
let pm_a_hold_sample_high = 180 + ph_a_hold_sample_high
while pm_a_hold_sample_high > 180
  let pm_a_hold_sample_high = pm_a_hold_sample_high - 360
end
while pm_a_hold_sample_high <= -180
  let pm_a_hold_sample_high = pm_a_hold_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_hold_sample_high when tdb=0 rise=1
  meas ac phr_a_hold_sample_high find tph at=fr_a_hold_sample_high
  let pmr = phr_a_hold_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_hold_sample_high
    let pm_a_hold_sample_high = pmr
  end
end
echo "pm_a_hold_sample_high_deg = $&pm_a_hold_sample_high"
alter vbcmn ac = 1
ac dec 30 1e5 1e10
alter vbcmn ac = 0
alter ibcmn ac = 1
ac dec 30 1e5 1e10
alter ibcmn ac = 0
let tv = -((1)*ac11.v(cmn_d))/((1)*ac11.v(cmn))
let ti = (1 + ((1)*ac12.i(vbcmn)))/(-((1)*ac12.i(vbcmn)))
let t_b_hold_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_hold_sample_high)
let tph = 180/pi*cph(t_b_hold_sample_high)
meas ac f_b_hold_sample_high when tdb=0 fall=last
meas ac ph_b_hold_sample_high find tph at=f_b_hold_sample_high
let pm_b_hold_sample_high = 180 + ph_b_hold_sample_high
while pm_b_hold_sample_high > 180
  let pm_b_hold_sample_high = pm_b_hold_sample_high - 360
end
while pm_b_hold_sample_high <= -180
  let pm_b_hold_sample_high = pm_b_hold_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_hold_sample_high when tdb=0 rise=1
  meas ac phr_b_hold_sample_high find tph at=fr_b_hold_sample_high
  let pmr = phr_b_hold_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_hold_sample_high
    let pm_b_hold_sample_high = pmr
  end
end
echo "pm_b_hold_sample_high_deg = $&pm_b_hold_sample_high"
alter vbcmsa ac = 1
ac dec 30 1e5 1e10
alter vbcmsa ac = 0
alter ibcmsa ac = 1
ac dec 30 1e5 1e10
alter ibcmsa ac = 0
let tv = -((1)*ac13.v(cmsa_d))/((1)*ac13.v(cmsa))
let ti = (1 + ((1)*ac14.i(vbcmsa)))/(-((1)*ac14.i(vbcmsa)))
let t_a_cm_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_cm_sample_high)
let tph = 180/pi*cph(t_a_cm_sample_high)
meas ac f_a_cm_sample_high when tdb=0 fall=last
meas ac ph_a_cm_sample_high find tph at=f_a_cm_sample_high
let pm_a_cm_sample_high = 180 + ph_a_cm_sample_high
while pm_a_cm_sample_high > 180
  let pm_a_cm_sample_high = pm_a_cm_sample_high - 360
end
while pm_a_cm_sample_high <= -180
  let pm_a_cm_sample_high = pm_a_cm_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_cm_sample_high when tdb=0 rise=1
  meas ac phr_a_cm_sample_high find tph at=fr_a_cm_sample_high
  let pmr = phr_a_cm_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_cm_sample_high
    let pm_a_cm_sample_high = pmr
  end
end
echo "pm_a_cm_sample_high_deg = $&pm_a_cm_sample_high"
alter vbcmsb ac = 1
ac dec 30 1e5 1e10
alter vbcmsb ac = 0
alter ibcmsb ac = 1
ac dec 30 1e5 1e10
alter ibcmsb ac = 0
let tv = -((1)*ac15.v(cmsb_d))/((1)*ac15.v(cmsb))
let ti = (1 + ((1)*ac16.i(vbcmsb)))/(-((1)*ac16.i(vbcmsb)))
let t_b_cm_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_cm_sample_high)
let tph = 180/pi*cph(t_b_cm_sample_high)
meas ac f_b_cm_sample_high when tdb=0 fall=last
meas ac ph_b_cm_sample_high find tph at=f_b_cm_sample_high
let pm_b_cm_sample_high = 180 + ph_b_cm_sample_high
while pm_b_cm_sample_high > 180
  let pm_b_cm_sample_high = pm_b_cm_sample_high - 360
end
while pm_b_cm_sample_high <= -180
  let pm_b_cm_sample_high = pm_b_cm_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_cm_sample_high when tdb=0 rise=1
  meas ac phr_b_cm_sample_high find tph at=fr_b_cm_sample_high
  let pmr = phr_b_cm_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_cm_sample_high
    let pm_b_cm_sample_high = pmr
  end
end
echo "pm_b_cm_sample_high_deg = $&pm_b_cm_sample_high"
alter vbrgp ac = 1
ac dec 30 1e5 1e10
alter vbrgp ac = 0
alter ibrgp ac = 1
ac dec 30 1e5 1e10
alter ibrgp ac = 0
let tv = -((1)*ac17.v(rgp_d))/((1)*ac17.v(rgp))
let ti = (1 + ((1)*ac18.i(vbrgp)))/(-((1)*ac18.i(vbrgp)))
let t_reg_p_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_p_sample_high)
let tph = 180/pi*cph(t_reg_p_sample_high)
meas ac f_reg_p_sample_high when tdb=0 fall=last
meas ac ph_reg_p_sample_high find tph at=f_reg_p_sample_high
let pm_reg_p_sample_high = 180 + ph_reg_p_sample_high
while pm_reg_p_sample_high > 180
  let pm_reg_p_sample_high = pm_reg_p_sample_high - 360
end
while pm_reg_p_sample_high <= -180
  let pm_reg_p_sample_high = pm_reg_p_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_p_sample_high when tdb=0 rise=1
  meas ac phr_reg_p_sample_high find tph at=fr_reg_p_sample_high
  let pmr = phr_reg_p_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_p_sample_high
    let pm_reg_p_sample_high = pmr
  end
end
echo "pm_reg_p_sample_high_deg = $&pm_reg_p_sample_high"
alter vbrgn ac = 1
ac dec 30 1e5 1e10
alter vbrgn ac = 0
alter ibrgn ac = 1
ac dec 30 1e5 1e10
alter ibrgn ac = 0
let tv = -((1)*ac19.v(rgn_d))/((1)*ac19.v(rgn))
let ti = (1 + ((1)*ac20.i(vbrgn)))/(-((1)*ac20.i(vbrgn)))
let t_reg_n_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_n_sample_high)
let tph = 180/pi*cph(t_reg_n_sample_high)
meas ac f_reg_n_sample_high when tdb=0 fall=last
meas ac ph_reg_n_sample_high find tph at=f_reg_n_sample_high
let pm_reg_n_sample_high = 180 + ph_reg_n_sample_high
while pm_reg_n_sample_high > 180
  let pm_reg_n_sample_high = pm_reg_n_sample_high - 360
end
while pm_reg_n_sample_high <= -180
  let pm_reg_n_sample_high = pm_reg_n_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_n_sample_high when tdb=0 rise=1
  meas ac phr_reg_n_sample_high find tph at=fr_reg_n_sample_high
  let pmr = phr_reg_n_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_n_sample_high
    let pm_reg_n_sample_high = pmr
  end
end
echo "pm_reg_n_sample_high_deg = $&pm_reg_n_sample_high"
alter vbvgx ac = 1
ac dec 30 1e5 1e10
alter vbvgx ac = 0
alter ibvgx ac = 1
ac dec 30 1e5 1e10
alter ibvgx ac = 0
let tv = -((1)*ac21.v(vgx_d))/((1)*ac21.v(vgx))
let ti = (1 + ((1)*ac22.i(vbvgx)))/(-((1)*ac22.i(vbvgx)))
let t_vgx_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_vgx_sample_high)
let tph = 180/pi*cph(t_vgx_sample_high)
meas ac f_vgx_sample_high when tdb=0 fall=last
meas ac ph_vgx_sample_high find tph at=f_vgx_sample_high
let pm_vgx_sample_high = 180 + ph_vgx_sample_high
while pm_vgx_sample_high > 180
  let pm_vgx_sample_high = pm_vgx_sample_high - 360
end
while pm_vgx_sample_high <= -180
  let pm_vgx_sample_high = pm_vgx_sample_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_vgx_sample_high when tdb=0 rise=1
  meas ac phr_vgx_sample_high find tph at=fr_vgx_sample_high
  let pmr = phr_vgx_sample_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_vgx_sample_high
    let pm_vgx_sample_high = pmr
  end
end
echo "pm_vgx_sample_high_deg = $&pm_vgx_sample_high"

* hold
alter vclk dc = 0
alter vbcmp ac = 1
ac dec 30 1e5 1e10
alter vbcmp ac = 0
alter ibcmp ac = 1
ac dec 30 1e5 1e10
alter ibcmp ac = 0
let tv = -((1)*ac23.v(cmp_d))/((1)*ac23.v(cmp))
let ti = (1 + ((1)*ac24.i(vbcmp)))/(-((1)*ac24.i(vbcmp)))
let t_a_hold_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_hold_hold_high)
let tph = 180/pi*cph(t_a_hold_hold_high)
meas ac f_a_hold_hold_high when tdb=0 fall=last
meas ac ph_a_hold_hold_high find tph at=f_a_hold_hold_high
let pm_a_hold_hold_high = 180 + ph_a_hold_hold_high
while pm_a_hold_hold_high > 180
  let pm_a_hold_hold_high = pm_a_hold_hold_high - 360
end
while pm_a_hold_hold_high <= -180
  let pm_a_hold_hold_high = pm_a_hold_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_hold_hold_high when tdb=0 rise=1
  meas ac phr_a_hold_hold_high find tph at=fr_a_hold_hold_high
  let pmr = phr_a_hold_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_hold_hold_high
    let pm_a_hold_hold_high = pmr
  end
end
echo "pm_a_hold_hold_high_deg = $&pm_a_hold_hold_high"
alter vbcmn ac = 1
ac dec 30 1e5 1e10
alter vbcmn ac = 0
alter ibcmn ac = 1
ac dec 30 1e5 1e10
alter ibcmn ac = 0
let tv = -((1)*ac25.v(cmn_d))/((1)*ac25.v(cmn))
let ti = (1 + ((1)*ac26.i(vbcmn)))/(-((1)*ac26.i(vbcmn)))
let t_b_hold_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_hold_hold_high)
let tph = 180/pi*cph(t_b_hold_hold_high)
meas ac f_b_hold_hold_high when tdb=0 fall=last
meas ac ph_b_hold_hold_high find tph at=f_b_hold_hold_high
let pm_b_hold_hold_high = 180 + ph_b_hold_hold_high
while pm_b_hold_hold_high > 180
  let pm_b_hold_hold_high = pm_b_hold_hold_high - 360
end
while pm_b_hold_hold_high <= -180
  let pm_b_hold_hold_high = pm_b_hold_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_hold_hold_high when tdb=0 rise=1
  meas ac phr_b_hold_hold_high find tph at=fr_b_hold_hold_high
  let pmr = phr_b_hold_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_hold_hold_high
    let pm_b_hold_hold_high = pmr
  end
end
echo "pm_b_hold_hold_high_deg = $&pm_b_hold_hold_high"
alter vbcmsa ac = 1
ac dec 30 1e5 1e10
alter vbcmsa ac = 0
alter ibcmsa ac = 1
ac dec 30 1e5 1e10
alter ibcmsa ac = 0
let tv = -((1)*ac27.v(cmsa_d))/((1)*ac27.v(cmsa))
let ti = (1 + ((1)*ac28.i(vbcmsa)))/(-((1)*ac28.i(vbcmsa)))
let t_a_cm_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_cm_hold_high)
let tph = 180/pi*cph(t_a_cm_hold_high)
meas ac f_a_cm_hold_high when tdb=0 fall=last
meas ac ph_a_cm_hold_high find tph at=f_a_cm_hold_high
let pm_a_cm_hold_high = 180 + ph_a_cm_hold_high
while pm_a_cm_hold_high > 180
  let pm_a_cm_hold_high = pm_a_cm_hold_high - 360
end
while pm_a_cm_hold_high <= -180
  let pm_a_cm_hold_high = pm_a_cm_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_cm_hold_high when tdb=0 rise=1
  meas ac phr_a_cm_hold_high find tph at=fr_a_cm_hold_high
  let pmr = phr_a_cm_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_cm_hold_high
    let pm_a_cm_hold_high = pmr
  end
end
echo "pm_a_cm_hold_high_deg = $&pm_a_cm_hold_high"
alter vbcmsb ac = 1
ac dec 30 1e5 1e10
alter vbcmsb ac = 0
alter ibcmsb ac = 1
ac dec 30 1e5 1e10
alter ibcmsb ac = 0
let tv = -((1)*ac29.v(cmsb_d))/((1)*ac29.v(cmsb))
let ti = (1 + ((1)*ac30.i(vbcmsb)))/(-((1)*ac30.i(vbcmsb)))
let t_b_cm_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_cm_hold_high)
let tph = 180/pi*cph(t_b_cm_hold_high)
meas ac f_b_cm_hold_high when tdb=0 fall=last
meas ac ph_b_cm_hold_high find tph at=f_b_cm_hold_high
let pm_b_cm_hold_high = 180 + ph_b_cm_hold_high
while pm_b_cm_hold_high > 180
  let pm_b_cm_hold_high = pm_b_cm_hold_high - 360
end
while pm_b_cm_hold_high <= -180
  let pm_b_cm_hold_high = pm_b_cm_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_cm_hold_high when tdb=0 rise=1
  meas ac phr_b_cm_hold_high find tph at=fr_b_cm_hold_high
  let pmr = phr_b_cm_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_cm_hold_high
    let pm_b_cm_hold_high = pmr
  end
end
echo "pm_b_cm_hold_high_deg = $&pm_b_cm_hold_high"
alter vbrgp ac = 1
ac dec 30 1e5 1e10
alter vbrgp ac = 0
alter ibrgp ac = 1
ac dec 30 1e5 1e10
alter ibrgp ac = 0
let tv = -((1)*ac31.v(rgp_d))/((1)*ac31.v(rgp))
let ti = (1 + ((1)*ac32.i(vbrgp)))/(-((1)*ac32.i(vbrgp)))
let t_reg_p_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_p_hold_high)
let tph = 180/pi*cph(t_reg_p_hold_high)
meas ac f_reg_p_hold_high when tdb=0 fall=last
meas ac ph_reg_p_hold_high find tph at=f_reg_p_hold_high
let pm_reg_p_hold_high = 180 + ph_reg_p_hold_high
while pm_reg_p_hold_high > 180
  let pm_reg_p_hold_high = pm_reg_p_hold_high - 360
end
while pm_reg_p_hold_high <= -180
  let pm_reg_p_hold_high = pm_reg_p_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_p_hold_high when tdb=0 rise=1
  meas ac phr_reg_p_hold_high find tph at=fr_reg_p_hold_high
  let pmr = phr_reg_p_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_p_hold_high
    let pm_reg_p_hold_high = pmr
  end
end
echo "pm_reg_p_hold_high_deg = $&pm_reg_p_hold_high"
alter vbrgn ac = 1
ac dec 30 1e5 1e10
alter vbrgn ac = 0
alter ibrgn ac = 1
ac dec 30 1e5 1e10
alter ibrgn ac = 0
let tv = -((1)*ac33.v(rgn_d))/((1)*ac33.v(rgn))
let ti = (1 + ((1)*ac34.i(vbrgn)))/(-((1)*ac34.i(vbrgn)))
let t_reg_n_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_n_hold_high)
let tph = 180/pi*cph(t_reg_n_hold_high)
meas ac f_reg_n_hold_high when tdb=0 fall=last
meas ac ph_reg_n_hold_high find tph at=f_reg_n_hold_high
let pm_reg_n_hold_high = 180 + ph_reg_n_hold_high
while pm_reg_n_hold_high > 180
  let pm_reg_n_hold_high = pm_reg_n_hold_high - 360
end
while pm_reg_n_hold_high <= -180
  let pm_reg_n_hold_high = pm_reg_n_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_n_hold_high when tdb=0 rise=1
  meas ac phr_reg_n_hold_high find tph at=fr_reg_n_hold_high
  let pmr = phr_reg_n_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_n_hold_high
    let pm_reg_n_hold_high = pmr
  end
end
echo "pm_reg_n_hold_high_deg = $&pm_reg_n_hold_high"
alter vbvgx ac = 1
ac dec 30 1e5 1e10
alter vbvgx ac = 0
alter ibvgx ac = 1
ac dec 30 1e5 1e10
alter ibvgx ac = 0
let tv = -((1)*ac35.v(vgx_d))/((1)*ac35.v(vgx))
let ti = (1 + ((1)*ac36.i(vbvgx)))/(-((1)*ac36.i(vbvgx)))
let t_vgx_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_vgx_hold_high)
let tph = 180/pi*cph(t_vgx_hold_high)
meas ac f_vgx_hold_high when tdb=0 fall=last
meas ac ph_vgx_hold_high find tph at=f_vgx_hold_high
let pm_vgx_hold_high = 180 + ph_vgx_hold_high
while pm_vgx_hold_high > 180
  let pm_vgx_hold_high = pm_vgx_hold_high - 360
end
while pm_vgx_hold_high <= -180
  let pm_vgx_hold_high = pm_vgx_hold_high + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_vgx_hold_high when tdb=0 rise=1
  meas ac phr_vgx_hold_high find tph at=fr_vgx_hold_high
  let pmr = phr_vgx_hold_high
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_vgx_hold_high
    let pm_vgx_hold_high = pmr
  end
end
echo "pm_vgx_hold_high_deg = $&pm_vgx_hold_high"

* side p at the low end of its share
alter vid dc = 80u

* sample
alter vclk dc = $supply_text
alter vbgp ac = 1
ac dec 30 1e5 1e10
alter vbgp ac = 0
alter ibgp ac = 1
ac dec 30 1e5 1e10
alter ibgp ac = 0
let tv = -((1)*ac37.v(gp_d))/((1)*ac37.v(gp))
let ti = (1 + ((1)*ac38.i(vbgp)))/(-((1)*ac38.i(vbgp)))
let t_a_memory_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_memory_low)
let tph = 180/pi*cph(t_a_memory_low)
meas ac f_a_memory_low when tdb=0 fall=last
meas ac ph_a_memory_low find tph at=f_a_memory_low
let pm_a_memory_low = 180 + ph_a_memory_low
while pm_a_memory_low > 180
  let pm_a_memory_low = pm_a_memory_low - 360
end
while pm_a_memory_low <= -180
  let pm_a_memory_low = pm_a_memory_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_memory_low when tdb=0 rise=1
  meas ac phr_a_memory_low find tph at=fr_a_memory_low
  let pmr = phr_a_memory_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_memory_low
    let pm_a_memory_low = pmr
  end
end
echo "pm_a_memory_low_deg = $&pm_a_memory_low"
alter vbgn ac = 1
ac dec 30 1e5 1e10
alter vbgn ac = 0
alter ibgn ac = 1
ac dec 30 1e5 1e10
alter ibgn ac = 0
let tv = -((1)*ac39.v(gn_d))/((1)*ac39.v(gn))
let ti = (1 + ((1)*ac40.i(vbgn)))/(-((1)*ac40.i(vbgn)))
let t_b_memory_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_memory_low)
let tph = 180/pi*cph(t_b_memory_low)
meas ac f_b_memory_low when tdb=0 fall=last
meas ac ph_b_memory_low find tph at=f_b_memory_low
let pm_b_memory_low = 180 + ph_b_memory_low
while pm_b_memory_low > 180
  let pm_b_memory_low = pm_b_memory_low - 360
end
while pm_b_memory_low <= -180
  let pm_b_memory_low = pm_b_memory_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_memory_low when tdb=0 rise=1
  meas ac phr_b_memory_low find tph at=fr_b_memory_low
  let pmr = phr_b_memory_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_memory_low
    let pm_b_memory_low = pmr
  end
end
echo "pm_b_memory_low_deg = $&pm_b_memory_low"
alter vbcmp ac = 1
ac dec 30 1e5 1e10
alter vbcmp ac = 0
alter ibcmp ac = 1
ac dec 30 1e5 1e10
alter ibcmp ac = 0
let tv = -((1)*ac41.v(cmp_d))/((1)*ac41.v(cmp))
let ti = (1 + ((1)*ac42.i(vbcmp)))/(-((1)*ac42.i(vbcmp)))
let t_a_hold_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_hold_sample_low)
let tph = 180/pi*cph(t_a_hold_sample_low)
meas ac f_a_hold_sample_low when tdb=0 fall=last
meas ac ph_a_hold_sample_low find tph at=f_a_hold_sample_low
let pm_a_hold_sample_low = 180 + ph_a_hold_sample_low
while pm_a_hold_sample_low > 180
  let pm_a_hold_sample_low = pm_a_hold_sample_low - 360
end
while pm_a_hold_sample_low <= -180
  let pm_a_hold_sample_low = pm_a_hold_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_hold_sample_low when tdb=0 rise=1
  meas ac phr_a_hold_sample_low find tph at=fr_a_hold_sample_low
  let pmr = phr_a_hold_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_hold_sample_low
    let pm_a_hold_sample_low = pmr
  end
end
echo "pm_a_hold_sample_low_deg = $&pm_a_hold_sample_low"
alter vbcmn ac = 1
ac dec 30 1e5 1e10
alter vbcmn ac = 0
alter ibcmn ac = 1
ac dec 30 1e5 1e10
alter ibcmn ac = 0
let tv = -((1)*ac43.v(cmn_d))/((1)*ac43.v(cmn))
let ti = (1 + ((1)*ac44.i(vbcmn)))/(-((1)*ac44.i(vbcmn)))
let t_b_hold_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_hold_sample_low)
let tph = 180/pi*cph(t_b_hold_sample_low)
meas ac f_b_hold_sample_low when tdb=0 fall=last
meas ac ph_b_hold_sample_low find tph at=f_b_hold_sample_low
let pm_b_hold_sample_low = 180 + ph_b_hold_sample_low
while pm_b_hold_sample_low > 180
  let pm_b_hold_sample_low = pm_b_hold_sample_low - 360
end
while pm_b_hold_sample_low <= -180
  let pm_b_hold_sample_low = pm_b_hold_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_hold_sample_low when tdb=0 rise=1
  meas ac phr_b_hold_sample_low find tph at=fr_b_hold_sample_low
  let pmr = phr_b_hold_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_hold_sample_low
    let pm_b_hold_sample_low = pmr
  end
end
echo "pm_b_hold_sample_low_deg = $&pm_b_hold_sample_low"
alter vbcmsa ac = 1
ac dec 30 1e5 1e10
alter vbcmsa ac = 0
alter ibcmsa ac = 1
ac dec 30 1e5 1e10
alter ibcmsa ac = 0
let tv = -((1)*ac45.v(cmsa_d))/((1)*ac45.v(cmsa))
let ti = (1 + ((1)*ac46.i(vbcmsa)))/(-((1)*ac46.i(vbcmsa)))
let t_a_cm_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_cm_sample_low)
let tph = 180/pi*cph(t_a_cm_sample_low)
meas ac f_a_cm_sample_low when tdb=0 fall=last
meas ac ph_a_cm_sample_low find tph at=f_a_cm_sample_low
let pm_a_cm_sample_low = 180 + ph_a_cm_sample_low
while pm_a_cm_sample_low > 180
  let pm_a_cm_sample_low = pm_a_cm_sample_low - 360
end
while pm_a_cm_sample_low <= -180
  let pm_a_cm_sample_low = pm_a_cm_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_cm_sample_low when tdb=0 rise=1
  meas ac phr_a_cm_sample_low find tph at=fr_a_cm_sample_low
  let pmr = phr_a_cm_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_cm_sample_low
    let pm_a_cm_sample_low = pmr
  end
end
echo "pm_a_cm_sample_low_deg = $&pm_a_cm_sample_low"
alter vbcmsb ac = 1
ac dec 30 1e5 1e10
alter vbcmsb ac = 0
alter ibcmsb ac = 1
ac dec 30 1e5 1e10
alter ibcmsb ac = 0
let tv = -((1)*ac47.v(cmsb_d))/((1)*ac47.v(cmsb))
let ti = (1 + ((1)*ac48.i(vbcmsb)))/(-((1)*ac48.i(vbcmsb)))
let t_b_cm_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_cm_sample_low)
let tph = 180/pi*cph(t_b_cm_sample_low)
meas ac f_b_cm_sample_low when tdb=0 fall=last
meas ac ph_b_cm_sample_low find tph at=f_b_cm_sample_low
let pm_b_cm_sample_low = 180 + ph_b_cm_sample_low
while pm_b_cm_sample_low > 180
  let pm_b_cm_sample_low = pm_b_cm_sample_low - 360
end
while pm_b_cm_sample_low <= -180
  let pm_b_cm_sample_low = pm_b_cm_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_cm_sample_low when tdb=0 rise=1
  meas ac phr_b_cm_sample_low find tph at=fr_b_cm_sample_low
  let pmr = phr_b_cm_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_cm_sample_low
    let pm_b_cm_sample_low = pmr
  end
end
echo "pm_b_cm_sample_low_deg = $&pm_b_cm_sample_low"
alter vbrgp ac = 1
ac dec 30 1e5 1e10
alter vbrgp ac = 0
alter ibrgp ac = 1
ac dec 30 1e5 1e10
alter ibrgp ac = 0
let tv = -((1)*ac49.v(rgp_d))/((1)*ac49.v(rgp))
let ti = (1 + ((1)*ac50.i(vbrgp)))/(-((1)*ac50.i(vbrgp)))
let t_reg_p_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_p_sample_low)
let tph = 180/pi*cph(t_reg_p_sample_low)
meas ac f_reg_p_sample_low when tdb=0 fall=last
meas ac ph_reg_p_sample_low find tph at=f_reg_p_sample_low
let pm_reg_p_sample_low = 180 + ph_reg_p_sample_low
while pm_reg_p_sample_low > 180
  let pm_reg_p_sample_low = pm_reg_p_sample_low - 360
end
while pm_reg_p_sample_low <= -180
  let pm_reg_p_sample_low = pm_reg_p_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_p_sample_low when tdb=0 rise=1
  meas ac phr_reg_p_sample_low find tph at=fr_reg_p_sample_low
  let pmr = phr_reg_p_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_p_sample_low
    let pm_reg_p_sample_low = pmr
  end
end
echo "pm_reg_p_sample_low_deg = $&pm_reg_p_sample_low"
alter vbrgn ac = 1
ac dec 30 1e5 1e10
alter vbrgn ac = 0
alter ibrgn ac = 1
ac dec 30 1e5 1e10
alter ibrgn ac = 0
let tv = -((1)*ac51.v(rgn_d))/((1)*ac51.v(rgn))
let ti = (1 + ((1)*ac52.i(vbrgn)))/(-((1)*ac52.i(vbrgn)))
let t_reg_n_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_n_sample_low)
let tph = 180/pi*cph(t_reg_n_sample_low)
meas ac f_reg_n_sample_low when tdb=0 fall=last
meas ac ph_reg_n_sample_low find tph at=f_reg_n_sample_low
let pm_reg_n_sample_low = 180 + ph_reg_n_sample_low
while pm_reg_n_sample_low > 180
  let pm_reg_n_sample_low = pm_reg_n_sample_low - 360
end
while pm_reg_n_sample_low <= -180
  let pm_reg_n_sample_low = pm_reg_n_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_n_sample_low when tdb=0 rise=1
  meas ac phr_reg_n_sample_low find tph at=fr_reg_n_sample_low
  let pmr = phr_reg_n_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_n_sample_low
    let pm_reg_n_sample_low = pmr
  end
end
echo "pm_reg_n_sample_low_deg = $&pm_reg_n_sample_low"
alter vbvgx ac = 1
ac dec 30 1e5 1e10
alter vbvgx ac = 0
alter ibvgx ac = 1
ac dec 30 1e5 1e10
alter ibvgx ac = 0
let tv = -((1)*ac53.v(vgx_d))/((1)*ac53.v(vgx))
let ti = (1 + ((1)*ac54.i(vbvgx)))/(-((1)*ac54.i(vbvgx)))
let t_vgx_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_vgx_sample_low)
let tph = 180/pi*cph(t_vgx_sample_low)
meas ac f_vgx_sample_low when tdb=0 fall=last
meas ac ph_vgx_sample_low find tph at=f_vgx_sample_low
let pm_vgx_sample_low = 180 + ph_vgx_sample_low
while pm_vgx_sample_low > 180
  let pm_vgx_sample_low = pm_vgx_sample_low - 360
end
while pm_vgx_sample_low <= -180
  let pm_vgx_sample_low = pm_vgx_sample_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_vgx_sample_low when tdb=0 rise=1
  meas ac phr_vgx_sample_low find tph at=fr_vgx_sample_low
  let pmr = phr_vgx_sample_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_vgx_sample_low
    let pm_vgx_sample_low = pmr
  end
end
echo "pm_vgx_sample_low_deg = $&pm_vgx_sample_low"

* hold
alter vclk dc = 0
alter vbcmp ac = 1
ac dec 30 1e5 1e10
alter vbcmp ac = 0
alter ibcmp ac = 1
ac dec 30 1e5 1e10
alter ibcmp ac = 0
let tv = -((1)*ac55.v(cmp_d))/((1)*ac55.v(cmp))
let ti = (1 + ((1)*ac56.i(vbcmp)))/(-((1)*ac56.i(vbcmp)))
let t_a_hold_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_hold_hold_low)
let tph = 180/pi*cph(t_a_hold_hold_low)
meas ac f_a_hold_hold_low when tdb=0 fall=last
meas ac ph_a_hold_hold_low find tph at=f_a_hold_hold_low
let pm_a_hold_hold_low = 180 + ph_a_hold_hold_low
while pm_a_hold_hold_low > 180
  let pm_a_hold_hold_low = pm_a_hold_hold_low - 360
end
while pm_a_hold_hold_low <= -180
  let pm_a_hold_hold_low = pm_a_hold_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_hold_hold_low when tdb=0 rise=1
  meas ac phr_a_hold_hold_low find tph at=fr_a_hold_hold_low
  let pmr = phr_a_hold_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_hold_hold_low
    let pm_a_hold_hold_low = pmr
  end
end
echo "pm_a_hold_hold_low_deg = $&pm_a_hold_hold_low"
alter vbcmn ac = 1
ac dec 30 1e5 1e10
alter vbcmn ac = 0
alter ibcmn ac = 1
ac dec 30 1e5 1e10
alter ibcmn ac = 0
let tv = -((1)*ac57.v(cmn_d))/((1)*ac57.v(cmn))
let ti = (1 + ((1)*ac58.i(vbcmn)))/(-((1)*ac58.i(vbcmn)))
let t_b_hold_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_hold_hold_low)
let tph = 180/pi*cph(t_b_hold_hold_low)
meas ac f_b_hold_hold_low when tdb=0 fall=last
meas ac ph_b_hold_hold_low find tph at=f_b_hold_hold_low
let pm_b_hold_hold_low = 180 + ph_b_hold_hold_low
while pm_b_hold_hold_low > 180
  let pm_b_hold_hold_low = pm_b_hold_hold_low - 360
end
while pm_b_hold_hold_low <= -180
  let pm_b_hold_hold_low = pm_b_hold_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_hold_hold_low when tdb=0 rise=1
  meas ac phr_b_hold_hold_low find tph at=fr_b_hold_hold_low
  let pmr = phr_b_hold_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_hold_hold_low
    let pm_b_hold_hold_low = pmr
  end
end
echo "pm_b_hold_hold_low_deg = $&pm_b_hold_hold_low"
alter vbcmsa ac = 1
ac dec 30 1e5 1e10
alter vbcmsa ac = 0
alter ibcmsa ac = 1
ac dec 30 1e5 1e10
alter ibcmsa ac = 0
let tv = -((1)*ac59.v(cmsa_d))/((1)*ac59.v(cmsa))
let ti = (1 + ((1)*ac60.i(vbcmsa)))/(-((1)*ac60.i(vbcmsa)))
let t_a_cm_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_cm_hold_low)
let tph = 180/pi*cph(t_a_cm_hold_low)
meas ac f_a_cm_hold_low when tdb=0 fall=last
meas ac ph_a_cm_hold_low find tph at=f_a_cm_hold_low
let pm_a_cm_hold_low = 180 + ph_a_cm_hold_low
while pm_a_cm_hold_low > 180
  let pm_a_cm_hold_low = pm_a_cm_hold_low - 360
end
while pm_a_cm_hold_low <= -180
  let pm_a_cm_hold_low = pm_a_cm_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_a_cm_hold_low when tdb=0 rise=1
  meas ac phr_a_cm_hold_low find tph at=fr_a_cm_hold_low
  let pmr = phr_a_cm_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_a_cm_hold_low
    let pm_a_cm_hold_low = pmr
  end
end
echo "pm_a_cm_hold_low_deg = $&pm_a_cm_hold_low"
alter vbcmsb ac = 1
ac dec 30 1e5 1e10
alter vbcmsb ac = 0
alter ibcmsb ac = 1
ac dec 30 1e5 1e10
alter ibcmsb ac = 0
let tv = -((1)*ac61.v(cmsb_d))/((1)*ac61.v(cmsb))
let ti = (1 + ((1)*ac62.i(vbcmsb)))/(-((1)*ac62.i(vbcmsb)))
let t_b_cm_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_cm_hold_low)
let tph = 180/pi*cph(t_b_cm_hold_low)
meas ac f_b_cm_hold_low when tdb=0 fall=last
meas ac ph_b_cm_hold_low find tph at=f_b_cm_hold_low
let pm_b_cm_hold_low = 180 + ph_b_cm_hold_low
while pm_b_cm_hold_low > 180
  let pm_b_cm_hold_low = pm_b_cm_hold_low - 360
end
while pm_b_cm_hold_low <= -180
  let pm_b_cm_hold_low = pm_b_cm_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_b_cm_hold_low when tdb=0 rise=1
  meas ac phr_b_cm_hold_low find tph at=fr_b_cm_hold_low
  let pmr = phr_b_cm_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_b_cm_hold_low
    let pm_b_cm_hold_low = pmr
  end
end
echo "pm_b_cm_hold_low_deg = $&pm_b_cm_hold_low"
alter vbrgp ac = 1
ac dec 30 1e5 1e10
alter vbrgp ac = 0
alter ibrgp ac = 1
ac dec 30 1e5 1e10
alter ibrgp ac = 0
let tv = -((1)*ac63.v(rgp_d))/((1)*ac63.v(rgp))
let ti = (1 + ((1)*ac64.i(vbrgp)))/(-((1)*ac64.i(vbrgp)))
let t_reg_p_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_p_hold_low)
let tph = 180/pi*cph(t_reg_p_hold_low)
meas ac f_reg_p_hold_low when tdb=0 fall=last
meas ac ph_reg_p_hold_low find tph at=f_reg_p_hold_low
let pm_reg_p_hold_low = 180 + ph_reg_p_hold_low
while pm_reg_p_hold_low > 180
  let pm_reg_p_hold_low = pm_reg_p_hold_low - 360
end
while pm_reg_p_hold_low <= -180
  let pm_reg_p_hold_low = pm_reg_p_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_p_hold_low when tdb=0 rise=1
  meas ac phr_reg_p_hold_low find tph at=fr_reg_p_hold_low
  let pmr = phr_reg_p_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_p_hold_low
    let pm_reg_p_hold_low = pmr
  end
end
echo "pm_reg_p_hold_low_deg = $&pm_reg_p_hold_low"
alter vbrgn ac = 1
ac dec 30 1e5 1e10
alter vbrgn ac = 0
alter ibrgn ac = 1
ac dec 30 1e5 1e10
alter ibrgn ac = 0
let tv = -((1)*ac65.v(rgn_d))/((1)*ac65.v(rgn))
let ti = (1 + ((1)*ac66.i(vbrgn)))/(-((1)*ac66.i(vbrgn)))
let t_reg_n_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_reg_n_hold_low)
let tph = 180/pi*cph(t_reg_n_hold_low)
meas ac f_reg_n_hold_low when tdb=0 fall=last
meas ac ph_reg_n_hold_low find tph at=f_reg_n_hold_low
let pm_reg_n_hold_low = 180 + ph_reg_n_hold_low
while pm_reg_n_hold_low > 180
  let pm_reg_n_hold_low = pm_reg_n_hold_low - 360
end
while pm_reg_n_hold_low <= -180
  let pm_reg_n_hold_low = pm_reg_n_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_reg_n_hold_low when tdb=0 rise=1
  meas ac phr_reg_n_hold_low find tph at=fr_reg_n_hold_low
  let pmr = phr_reg_n_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_reg_n_hold_low
    let pm_reg_n_hold_low = pmr
  end
end
echo "pm_reg_n_hold_low_deg = $&pm_reg_n_hold_low"
alter vbvgx ac = 1
ac dec 30 1e5 1e10
alter vbvgx ac = 0
alter ibvgx ac = 1
ac dec 30 1e5 1e10
alter ibvgx ac = 0
let tv = -((1)*ac67.v(vgx_d))/((1)*ac67.v(vgx))
let ti = (1 + ((1)*ac68.i(vbvgx)))/(-((1)*ac68.i(vbvgx)))
let t_vgx_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_vgx_hold_low)
let tph = 180/pi*cph(t_vgx_hold_low)
meas ac f_vgx_hold_low when tdb=0 fall=last
meas ac ph_vgx_hold_low find tph at=f_vgx_hold_low
let pm_vgx_hold_low = 180 + ph_vgx_hold_low
while pm_vgx_hold_low > 180
  let pm_vgx_hold_low = pm_vgx_hold_low - 360
end
while pm_vgx_hold_low <= -180
  let pm_vgx_hold_low = pm_vgx_hold_low + 360
end
* where the gain starts below one it also rises through one: the margin there is the distance from 180 degrees
if tdb[0] < 0
  meas ac fr_vgx_hold_low when tdb=0 rise=1
  meas ac phr_vgx_hold_low find tph at=fr_vgx_hold_low
  let pmr = phr_vgx_hold_low
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr <= -180
    let pmr = pmr + 360
  end
  let pmr = 180 - abs(pmr)
  if pmr < pm_vgx_hold_low
    let pm_vgx_hold_low = pmr
  end
end
echo "pm_vgx_hold_low_deg = $&pm_vgx_hold_low"

* each figure is the worst of its loops over both phases and both ends of the share

let pm_otam_deg = ac2.pm_otam
echo "pm_otam_deg = $&pm_otam_deg"

let pm_otam_cm_deg = ac4.pm_otam_cm
echo "pm_otam_cm_deg = $&pm_otam_cm_deg"

let pm_ota_a_deg = ac6.pm_a_memory_high
if ac38.pm_a_memory_low < pm_ota_a_deg
  let pm_ota_a_deg = ac38.pm_a_memory_low
end
if ac10.pm_a_hold_sample_high < pm_ota_a_deg
  let pm_ota_a_deg = ac10.pm_a_hold_sample_high
end
if ac42.pm_a_hold_sample_low < pm_ota_a_deg
  let pm_ota_a_deg = ac42.pm_a_hold_sample_low
end
if ac24.pm_a_hold_hold_high < pm_ota_a_deg
  let pm_ota_a_deg = ac24.pm_a_hold_hold_high
end
if ac56.pm_a_hold_hold_low < pm_ota_a_deg
  let pm_ota_a_deg = ac56.pm_a_hold_hold_low
end
echo "pm_ota_a_deg = $&pm_ota_a_deg"

let pm_ota_a_cm_deg = ac14.pm_a_cm_sample_high
if ac46.pm_a_cm_sample_low < pm_ota_a_cm_deg
  let pm_ota_a_cm_deg = ac46.pm_a_cm_sample_low
end
if ac28.pm_a_cm_hold_high < pm_ota_a_cm_deg
  let pm_ota_a_cm_deg = ac28.pm_a_cm_hold_high
end
if ac60.pm_a_cm_hold_low < pm_ota_a_cm_deg
  let pm_ota_a_cm_deg = ac60.pm_a_cm_hold_low
end
echo "pm_ota_a_cm_deg = $&pm_ota_a_cm_deg"

let pm_ota_b_deg = ac8.pm_b_memory_high
if ac40.pm_b_memory_low < pm_ota_b_deg
  let pm_ota_b_deg = ac40.pm_b_memory_low
end
if ac12.pm_b_hold_sample_high < pm_ota_b_deg
  let pm_ota_b_deg = ac12.pm_b_hold_sample_high
end
if ac44.pm_b_hold_sample_low < pm_ota_b_deg
  let pm_ota_b_deg = ac44.pm_b_hold_sample_low
end
if ac26.pm_b_hold_hold_high < pm_ota_b_deg
  let pm_ota_b_deg = ac26.pm_b_hold_hold_high
end
if ac58.pm_b_hold_hold_low < pm_ota_b_deg
  let pm_ota_b_deg = ac58.pm_b_hold_hold_low
end
echo "pm_ota_b_deg = $&pm_ota_b_deg"

let pm_ota_b_cm_deg = ac16.pm_b_cm_sample_high
if ac48.pm_b_cm_sample_low < pm_ota_b_cm_deg
  let pm_ota_b_cm_deg = ac48.pm_b_cm_sample_low
end
if ac30.pm_b_cm_hold_high < pm_ota_b_cm_deg
  let pm_ota_b_cm_deg = ac30.pm_b_cm_hold_high
end
if ac62.pm_b_cm_hold_low < pm_ota_b_cm_deg
  let pm_ota_b_cm_deg = ac62.pm_b_cm_hold_low
end
echo "pm_ota_b_cm_deg = $&pm_ota_b_cm_deg"

let pm_regulator_p_deg = ac18.pm_reg_p_sample_high
if ac50.pm_reg_p_sample_low < pm_regulator_p_deg
  let pm_regulator_p_deg = ac50.pm_reg_p_sample_low
end
if ac32.pm_reg_p_hold_high < pm_regulator_p_deg
  let pm_regulator_p_deg = ac32.pm_reg_p_hold_high
end
if ac64.pm_reg_p_hold_low < pm_regulator_p_deg
  let pm_regulator_p_deg = ac64.pm_reg_p_hold_low
end
echo "pm_regulator_p_deg = $&pm_regulator_p_deg"

let pm_regulator_n_deg = ac20.pm_reg_n_sample_high
if ac52.pm_reg_n_sample_low < pm_regulator_n_deg
  let pm_regulator_n_deg = ac52.pm_reg_n_sample_low
end
if ac34.pm_reg_n_hold_high < pm_regulator_n_deg
  let pm_regulator_n_deg = ac34.pm_reg_n_hold_high
end
if ac66.pm_reg_n_hold_low < pm_regulator_n_deg
  let pm_regulator_n_deg = ac66.pm_reg_n_hold_low
end
echo "pm_regulator_n_deg = $&pm_regulator_n_deg"

let pm_vgx_deg = ac22.pm_vgx_sample_high
if ac54.pm_vgx_sample_low < pm_vgx_deg
  let pm_vgx_deg = ac54.pm_vgx_sample_low
end
if ac36.pm_vgx_hold_high < pm_vgx_deg
  let pm_vgx_deg = ac36.pm_vgx_hold_high
end
if ac68.pm_vgx_hold_low < pm_vgx_deg
  let pm_vgx_deg = ac68.pm_vgx_hold_low
end
echo "pm_vgx_deg = $&pm_vgx_deg"
.endc
.end
