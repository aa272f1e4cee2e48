input_window: range of vinref over which every device of the input stage and ota_m stays saturated
.param icm=50u

vdd vdd 0 {vdd}
vddb vdd vddb 0
iref vddb iref 20u
xbias vddb 0 iref vg vgx vgx vinref_bias ib1 ib2 ib3 ib4 ib5 bias
vref vinref 0 1.2

* sense mirror model, vid is the differential input in uA
vid vid 0 0
iinp inp 0 {icm}
iinn inn 0 {icm}
gdp inp 0 vid 0 0.5u
gdn inn 0 vid 0 -0.5u
rsp inp 0 100k
rsn inn 0 100k
csp inp 0 1p
csn inn 0 1p

* the memory holds xp and xn at vg
exp xp 0 vg 0 1
exn xn 0 vg 0 1

xin vdd 0 inp inn gcp gcn xp xn ib1 input_stage
xota vdd 0 inp inn gcp gcn vinref ib2 ota_m

.control
set num_threads=1
save vinref vinref_bias @m.xin.xmtp.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmtp.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmtn.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmtn.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmkp1.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmkp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmkp2.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmkp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmkn1.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmkn1.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmkn2.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmkn2.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmqp.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmqp.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmqn.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmqn.msky130_fd_pr__pfet_01v8[vdsat] @m.xin.xmbm.msky130_fd_pr__nfet_01v8[vds] @m.xin.xmbm.msky130_fd_pr__nfet_01v8[vdsat] @m.xin.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xin.xmbp.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmcmt.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmcmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmpbn.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmpbn.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmfp.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmfp.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xmfn.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmfn.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xota.xmpbp.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmpbp.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmc3.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmc3.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmc4.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmc4.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xmc6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* vinref swept at -80, 80 and 0 uA, then the worst margin over every device and all three sweeps
let worst = 1
alter vid dc = -80
dc vref 1.0 1.7 0.005
alter vid dc = 80
dc vref 1.0 1.7 0.005
alter vid dc = 0
dc vref 1.0 1.7 0.005
foreach sweep dc1 dc2 dc3
  setplot $sweep
  let t = abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmtn.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmkp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkp1.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmkp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkp2.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmkn1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkn1.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmkn2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkn2.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmbm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xin.xmbm.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xin.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmcmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmcmt.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmpbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmpbn.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmfp.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmfn.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmpbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmpbp.msky130_fd_pr__pfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmc3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc3.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmc4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc4.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = (worst + t - abs(worst - t))/2
  let t = abs(@m.xota.xmc6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = (worst + t - abs(worst - t))/2
end

* the window is where that margin is at least 50 mV
let ok = worst ge 0.05
let window_low_v = vecmin(v(vinref)*ok + 9*(1 - ok))
let window_high_v = vecmax(v(vinref)*ok)
let vinref_v = v(vinref_bias)[0]
let vinref_room_low_mv = 1e3*(vinref_v - window_low_v)
let vinref_room_high_mv = 1e3*(window_high_v - vinref_v)
echo "vinref_v = $&vinref_v"
echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"
echo "vinref_room_low_mv = $&vinref_room_low_mv"
echo "vinref_room_high_mv = $&vinref_room_high_mv"
.endc
.end
