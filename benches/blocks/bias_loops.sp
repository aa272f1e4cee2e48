bias_loops: loop gain of the vgx buffer by Middlebrook's double injection, with rx loads

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias
vl1 ib1 0 0.8
vl2 ib2 0 0.8
vl3 ib3 0 0.8
vl4 ib4 0 0.8
vl5 ib5 0 0.8

* a second copy of the buffer on the bias block's reference, with its loop broken between the output and the feedback gate
xbuffer vdd 0 vg out fb xbias.pref vgx_buffer
vinj fb out dc 0 ac 0
iinj 0 out dc 0 ac 0

* two rx loads to x nodes, each driven by the dc current that the memory leaves in rx
cwire out 0 20f
rxa out xa 1.2k
cxa xa 0 80f
ixa xa 0 50u
rxb out xb 1.2k
cxb xb 0 80f
ixb xb 0 -50u

.control
set num_threads=1

* one load sourcing and one sinking (plots ac1, ac2), both sourcing (ac3, ac4), both sinking (ac5, ac6)
op
let vgx_offset_mv = 1e3*(v(out) - v(vg))
echo "vgx_offset_1_mv = $&vgx_offset_mv"
alter vinj ac = 1
ac dec 40 1e4 1e10
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1e4 1e10
alter iinj ac = 0

alter ixb dc = 50u
op
let vgx_offset_mv = 1e3*(v(out) - v(vg))
echo "vgx_offset_2_mv = $&vgx_offset_mv"
alter vinj ac = 1
ac dec 40 1e4 1e10
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1e4 1e10
alter iinj ac = 0

alter ixa dc = -50u
alter ixb dc = -50u
op
let vgx_offset_mv = 1e3*(v(out) - v(vg))
echo "vgx_offset_3_mv = $&vgx_offset_mv"
alter vinj ac = 1
ac dec 40 1e4 1e10
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1e4 1e10
alter iinj ac = 0

* T = (Tv Ti - 1)/(Tv + Ti + 2) for each load case, and the worst margin
let pm_vgx_deg = 180
let tv = -ac1.v(out)/ac1.v(fb)
let ti = (1 + ac2.i(vinj))/(-ac2.i(vinj))
let t1 = (tv*ti - 1)/(tv + ti + 2)
let tdb1 = db(t1)
let tph1 = 180/pi*cph(t1)
meas ac ugf_vgx_1_hz when tdb1=0 fall=last
meas ac phase1 find tph1 at=ugf_vgx_1_hz
let margin = 180 + phase1
echo "pm_vgx_1_deg = $&margin"
if margin < pm_vgx_deg
  let pm_vgx_deg = margin
end
let tv = -ac3.v(out)/ac3.v(fb)
let ti = (1 + ac4.i(vinj))/(-ac4.i(vinj))
let t2 = (tv*ti - 1)/(tv + ti + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
meas ac ugf_vgx_2_hz when tdb2=0 fall=last
meas ac phase2 find tph2 at=ugf_vgx_2_hz
let margin = 180 + phase2
echo "pm_vgx_2_deg = $&margin"
if margin < pm_vgx_deg
  let pm_vgx_deg = margin
end
let tv = -ac5.v(out)/ac5.v(fb)
let ti = (1 + ac6.i(vinj))/(-ac6.i(vinj))
let t3 = (tv*ti - 1)/(tv + ti + 2)
let tdb3 = db(t3)
let tph3 = 180/pi*cph(t3)
meas ac ugf_vgx_3_hz when tdb3=0 fall=last
meas ac phase3 find tph3 at=ugf_vgx_3_hz
let margin = 180 + phase3
echo "pm_vgx_3_deg = $&margin"
if margin < pm_vgx_deg
  let pm_vgx_deg = margin
end
echo "pm_vgx_deg = $&pm_vgx_deg"
.endc
.end
