loops: loop gains of OTA-M and of OTA-A/B by Middlebrook's double injection at each loop break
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

* each break: a series source from the driving end to the loaded end, and a current into the driving end
xdut vdd 0 iref inp inn adcp adcn test clk track sel sel
+ gcp_d gcp gcn_d gcn gp_d gp gn_d gn cmp_d cmp cmn_d cmn vg vg vg channel_core
vgcp gcp gcp_d dc 0 ac 0
igcp 0 gcp_d dc 0 ac 0
vgcn gcn gcn_d dc 0 ac 0
igcn 0 gcn_d dc 0 ac 0
vgp gp gp_d dc 0 ac 0
igp 0 gp_d dc 0 ac 0
vgn gn gn_d dc 0 ac 0
ign 0 gn_d dc 0 ac 0
vcmp cmp cmp_d dc 0 ac 0
icmp 0 cmp_d dc 0 ac 0
vcmn cmn cmn_d dc 0 ac 0
icmn 0 cmn_d dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply_text = "$&supply"

* ota-m, differential and common mode
alter vgcp ac = 0.5
alter vgcn ac = -0.5
ac dec 30 1e4 1e10
alter vgcp ac = 0
alter igcp ac = 0.5
alter vgcn ac = 0
alter igcn ac = -0.5
ac dec 30 1e4 1e10
alter igcp ac = 0
alter igcn ac = 0
let tv = -((1)*ac1.v(gcp_d) + (-1)*ac1.v(gcn_d))/((1)*ac1.v(gcp) + (-1)*ac1.v(gcn))
let ti = (1 + ((1)*ac2.i(vgcp) + (-1)*ac2.i(vgcn)))/(-((1)*ac2.i(vgcp) + (-1)*ac2.i(vgcn)))
let t_otam = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_otam)
let tph = 180/pi*cph(t_otam)
meas ac ugf_otam when tdb=0 fall=last
meas ac ph_otam find tph at=ugf_otam
let pm_otam = 180 + ph_otam
echo "pm_otam_deg = $&pm_otam"
alter vgcp ac = 0.5
alter vgcn ac = 0.5
ac dec 30 1e4 1e10
alter vgcp ac = 0
alter igcp ac = 0.5
alter vgcn ac = 0
alter igcn ac = 0.5
ac dec 30 1e4 1e10
alter igcp ac = 0
alter igcn ac = 0
let tv = -((1)*ac3.v(gcp_d) + (1)*ac3.v(gcn_d))/((1)*ac3.v(gcp) + (1)*ac3.v(gcn))
let ti = (1 + ((1)*ac4.i(vgcp) + (1)*ac4.i(vgcn)))/(-((1)*ac4.i(vgcp) + (1)*ac4.i(vgcn)))
let t_otam_cm = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_otam_cm)
let tph = 180/pi*cph(t_otam_cm)
meas ac ugf_otam_cm when tdb=0 fall=last
meas ac ph_otam_cm find tph at=ugf_otam_cm
let pm_otam_cm = 180 + ph_otam_cm
echo "pm_otam_cm_deg = $&pm_otam_cm"

* memory loops, side p at the high end of its current
alter vid dc = -80u
alter vclk dc = $supply_text
alter vgp ac = 1
ac dec 30 1e4 1e10
alter vgp ac = 0
alter igp ac = 1
ac dec 30 1e4 1e10
alter igp ac = 0
let tv = -((1)*ac5.v(gp_d))/((1)*ac5.v(gp))
let ti = (1 + ((1)*ac6.i(vgp)))/(-((1)*ac6.i(vgp)))
let t_a_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_sample_high)
let tph = 180/pi*cph(t_a_sample_high)
meas ac ugf_a_sample_high when tdb=0 fall=last
meas ac ph_a_sample_high find tph at=ugf_a_sample_high
let pm_a_sample_high = 180 + ph_a_sample_high
echo "pm_a_sample_high_deg = $&pm_a_sample_high"
alter vgn ac = 1
ac dec 30 1e4 1e10
alter vgn ac = 0
alter ign ac = 1
ac dec 30 1e4 1e10
alter ign ac = 0
let tv = -((1)*ac7.v(gn_d))/((1)*ac7.v(gn))
let ti = (1 + ((1)*ac8.i(vgn)))/(-((1)*ac8.i(vgn)))
let t_b_sample_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_sample_high)
let tph = 180/pi*cph(t_b_sample_high)
meas ac ugf_b_sample_high when tdb=0 fall=last
meas ac ph_b_sample_high find tph at=ugf_b_sample_high
let pm_b_sample_high = 180 + ph_b_sample_high
echo "pm_b_sample_high_deg = $&pm_b_sample_high"
alter vclk dc = 0
alter vcmp ac = 1
ac dec 30 1e4 1e10
alter vcmp ac = 0
alter icmp ac = 1
ac dec 30 1e4 1e10
alter icmp ac = 0
let tv = -((1)*ac9.v(cmp_d))/((1)*ac9.v(cmp))
let ti = (1 + ((1)*ac10.i(vcmp)))/(-((1)*ac10.i(vcmp)))
let t_a_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_hold_high)
let tph = 180/pi*cph(t_a_hold_high)
meas ac ugf_a_hold_high when tdb=0 fall=last
meas ac ph_a_hold_high find tph at=ugf_a_hold_high
let pm_a_hold_high = 180 + ph_a_hold_high
echo "pm_a_hold_high_deg = $&pm_a_hold_high"
alter vcmn ac = 1
ac dec 30 1e4 1e10
alter vcmn ac = 0
alter icmn ac = 1
ac dec 30 1e4 1e10
alter icmn ac = 0
let tv = -((1)*ac11.v(cmn_d))/((1)*ac11.v(cmn))
let ti = (1 + ((1)*ac12.i(vcmn)))/(-((1)*ac12.i(vcmn)))
let t_b_hold_high = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_hold_high)
let tph = 180/pi*cph(t_b_hold_high)
meas ac ugf_b_hold_high when tdb=0 fall=last
meas ac ph_b_hold_high find tph at=ugf_b_hold_high
let pm_b_hold_high = 180 + ph_b_hold_high
echo "pm_b_hold_high_deg = $&pm_b_hold_high"

* memory loops, side p at the low end of its current
alter vid dc = 80u
alter vclk dc = $supply_text
alter vgp ac = 1
ac dec 30 1e4 1e10
alter vgp ac = 0
alter igp ac = 1
ac dec 30 1e4 1e10
alter igp ac = 0
let tv = -((1)*ac13.v(gp_d))/((1)*ac13.v(gp))
let ti = (1 + ((1)*ac14.i(vgp)))/(-((1)*ac14.i(vgp)))
let t_a_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_sample_low)
let tph = 180/pi*cph(t_a_sample_low)
meas ac ugf_a_sample_low when tdb=0 fall=last
meas ac ph_a_sample_low find tph at=ugf_a_sample_low
let pm_a_sample_low = 180 + ph_a_sample_low
echo "pm_a_sample_low_deg = $&pm_a_sample_low"
alter vgn ac = 1
ac dec 30 1e4 1e10
alter vgn ac = 0
alter ign ac = 1
ac dec 30 1e4 1e10
alter ign ac = 0
let tv = -((1)*ac15.v(gn_d))/((1)*ac15.v(gn))
let ti = (1 + ((1)*ac16.i(vgn)))/(-((1)*ac16.i(vgn)))
let t_b_sample_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_sample_low)
let tph = 180/pi*cph(t_b_sample_low)
meas ac ugf_b_sample_low when tdb=0 fall=last
meas ac ph_b_sample_low find tph at=ugf_b_sample_low
let pm_b_sample_low = 180 + ph_b_sample_low
echo "pm_b_sample_low_deg = $&pm_b_sample_low"
alter vclk dc = 0
alter vcmp ac = 1
ac dec 30 1e4 1e10
alter vcmp ac = 0
alter icmp ac = 1
ac dec 30 1e4 1e10
alter icmp ac = 0
let tv = -((1)*ac17.v(cmp_d))/((1)*ac17.v(cmp))
let ti = (1 + ((1)*ac18.i(vcmp)))/(-((1)*ac18.i(vcmp)))
let t_a_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_a_hold_low)
let tph = 180/pi*cph(t_a_hold_low)
meas ac ugf_a_hold_low when tdb=0 fall=last
meas ac ph_a_hold_low find tph at=ugf_a_hold_low
let pm_a_hold_low = 180 + ph_a_hold_low
echo "pm_a_hold_low_deg = $&pm_a_hold_low"
alter vcmn ac = 1
ac dec 30 1e4 1e10
alter vcmn ac = 0
alter icmn ac = 1
ac dec 30 1e4 1e10
alter icmn ac = 0
let tv = -((1)*ac19.v(cmn_d))/((1)*ac19.v(cmn))
let ti = (1 + ((1)*ac20.i(vcmn)))/(-((1)*ac20.i(vcmn)))
let t_b_hold_low = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t_b_hold_low)
let tph = 180/pi*cph(t_b_hold_low)
meas ac ugf_b_hold_low when tdb=0 fall=last
meas ac ph_b_hold_low find tph at=ugf_b_hold_low
let pm_b_hold_low = 180 + ph_b_hold_low
echo "pm_b_hold_low_deg = $&pm_b_hold_low"

* each figure is the worst of its loop in both phases at both ends
let pm_ota_a_deg = ac6.pm_a_sample_high
if ac14.pm_a_sample_low < pm_ota_a_deg
  let pm_ota_a_deg = ac14.pm_a_sample_low
end
if ac10.pm_a_hold_high < pm_ota_a_deg
  let pm_ota_a_deg = ac10.pm_a_hold_high
end
if ac18.pm_a_hold_low < pm_ota_a_deg
  let pm_ota_a_deg = ac18.pm_a_hold_low
end
echo "pm_ota_a_deg = $&pm_ota_a_deg"
let pm_ota_b_deg = ac8.pm_b_sample_high
if ac16.pm_b_sample_low < pm_ota_b_deg
  let pm_ota_b_deg = ac16.pm_b_sample_low
end
if ac12.pm_b_hold_high < pm_ota_b_deg
  let pm_ota_b_deg = ac12.pm_b_hold_high
end
if ac20.pm_b_hold_low < pm_ota_b_deg
  let pm_ota_b_deg = ac20.pm_b_hold_low
end
echo "pm_ota_b_deg = $&pm_ota_b_deg"
.endc
.end
