input_dc: dc transfer of the input stage and ota_m with the bias block's references
.param icm=50u

vdd vdd 0 {vdd}
vddi vdd vddi 0
vddo vdd vddo 0
vddb vdd vddb 0
iref vddb iref 20u
xbias vddb 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias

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

xin vddi 0 inp inn gcp gcn xp xn ib1 input_stage
xota vddo 0 inp inn gcp gcn vinref ib2 ota_m

.control
set num_threads=1

* saturation margins and the split's cgs/gm at full scale both ways and at zero input
let margin_input_tail = 1
let margin_cg_k = 1
let margin_cg_kprime = 1
let margin_input_bias = 1
let margin_pair = 1
let margin_otam_tail = 1
let margin_otam_load = 1
let margin_follower = 10
let margin_cmfb = 1
let tau_split_ns = 0
foreach level -80 80 0
  alter vid dc = $level
  op
  let t = abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_tail = (margin_input_tail + t - abs(margin_input_tail - t))/2
  let t = abs(@m.xin.xmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmtn.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_tail = (margin_input_tail + t - abs(margin_input_tail - t))/2
  let t = abs(@m.xin.xmkp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkp1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_cg_k = (margin_cg_k + t - abs(margin_cg_k - t))/2
  let t = abs(@m.xin.xmkp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkp2.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_cg_k = (margin_cg_k + t - abs(margin_cg_k - t))/2
  let t = abs(@m.xin.xmkn1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkn1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_cg_k = (margin_cg_k + t - abs(margin_cg_k - t))/2
  let t = abs(@m.xin.xmkn2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmkn2.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_cg_k = (margin_cg_k + t - abs(margin_cg_k - t))/2
  let t = abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_cg_kprime = (margin_cg_kprime + t - abs(margin_cg_kprime - t))/2
  let t = abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_cg_kprime = (margin_cg_kprime + t - abs(margin_cg_kprime - t))/2
  let t = abs(@m.xin.xmbm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xin.xmbm.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_input_bias = (margin_input_bias + t - abs(margin_input_bias - t))/2
  let t = abs(@m.xin.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_bias = (margin_input_bias + t - abs(margin_input_bias - t))/2
  let t = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_pair = (margin_pair + t - abs(margin_pair - t))/2
  let t = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_pair = (margin_pair + t - abs(margin_pair - t))/2
  let t = abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_otam_tail = (margin_otam_tail + t - abs(margin_otam_tail - t))/2
  let t = abs(@m.xota.xmcmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmcmt.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_otam_tail = (margin_otam_tail + t - abs(margin_otam_tail - t))/2
  let t = abs(@m.xota.xmpbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmpbn.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_otam_tail = (margin_otam_tail + t - abs(margin_otam_tail - t))/2
  let t = abs(@m.xota.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmfp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmfn.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmpbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmpbp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_follower = (margin_follower + t - abs(margin_follower - t))/2
  let t = abs(@m.xota.xmsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_follower = (margin_follower + t - abs(margin_follower - t))/2
  let t = abs(@m.xota.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_cmfb = (margin_cmfb + t - abs(margin_cmfb - t))/2
  let t = abs(@m.xota.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_cmfb = (margin_cmfb + t - abs(margin_cmfb - t))/2
  let t = abs(@m.xota.xmc3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc3.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_cmfb = (margin_cmfb + t - abs(margin_cmfb - t))/2
  let t = abs(@m.xota.xmc4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmc4.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_cmfb = (margin_cmfb + t - abs(margin_cmfb - t))/2
  let t = abs(@m.xota.xmc6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cmfb = (margin_cmfb + t - abs(margin_cmfb - t))/2
  let t = 1e9*abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8[cgs])/@m.xin.xmqp.msky130_fd_pr__pfet_01v8[gm]
  let tau_split_ns = (tau_split_ns + t + abs(tau_split_ns - t))/2
  let t = 1e9*abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8[cgs])/@m.xin.xmqn.msky130_fd_pr__pfet_01v8[gm]
  let tau_split_ns = (tau_split_ns + t + abs(tau_split_ns - t))/2
end
alter vid dc = 0

* operating point at zero input
op
let idd_input_ua = i(vddi)*1e6
let idd_otam_ua = i(vddo)*1e6
let idd_bias_ua = i(vddb)*1e6
let vg_v = v(vg)
let vinref_v = v(vinref)
let vin_v = v(inp)
let vgc_v = v(gcp)
let vdk_v = v(xin.dkp)
let kprime_0_ua = i(exp)*1e6
let itail_ua = @m.xin.xmtp.msky130_fd_pr__pfet_01v8[id]*1e6
let ifollower_ua = @m.xota.xmsp.msky130_fd_pr__nfet_01v8[id]*1e6
echo "idd_input_ua = $&idd_input_ua"
echo "idd_otam_ua = $&idd_otam_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vg_v = $&vg_v"
echo "vinref_v = $&vinref_v"
echo "vin_v = $&vin_v"
echo "vgc_v = $&vgc_v"
echo "vdk_v = $&vdk_v"
echo "kprime_0_ua = $&kprime_0_ua"
echo "itail_ua = $&itail_ua"
echo "ifollower_ua = $&ifollower_ua"
echo "margin_pair = $&margin_pair"
echo "margin_otam_tail = $&margin_otam_tail"
echo "margin_otam_load = $&margin_otam_load"
echo "margin_follower = $&margin_follower"
echo "margin_cmfb = $&margin_cmfb"
echo "margin_cg_k = $&margin_cg_k"
echo "margin_cg_kprime = $&margin_cg_kprime"
echo "margin_input_tail = $&margin_input_tail"
echo "margin_input_bias = $&margin_input_bias"
let margins = vector(9)
let margins[0] = margin_pair
let margins[1] = margin_otam_tail
let margins[2] = margin_otam_load
let margins[3] = margin_follower
let margins[4] = margin_cmfb
let margins[5] = margin_cg_k
let margins[6] = margin_cg_kprime
let margins[7] = margin_input_tail
let margins[8] = margin_input_bias
let margin_min = vecmin(margins)
echo "margin_min = $&margin_min"
echo "tau_split_ns = $&tau_split_ns"

* transfer, the differential k' current falls by a third of the input
save all @m.xin.xmlp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xin.xmln.msky130_fd_pr__nfet_01v8_lvt[id]
dc vid -80 80 1
let ikd = (i(exp) - i(exn))*1e6
let n = length(ikd)
let kprime_gain = (ikd[n-1] - ikd[0])/(-160)
let line = ikd[0] + (ikd[n-1] - ikd[0])*(v(vid) + 80)/160
let lin_kprime_ua = vecmax(abs(ikd - line))
let lin_out_ua = 3*lin_kprime_ua
let kprime_m80_ua = i(exp)[0]*1e6
let kprime_p80_ua = i(exp)[n-1]*1e6
let vgc_min_v = vecmin(v(gcp))
echo "kprime_gain = $&kprime_gain"
echo "lin_kprime_ua = $&lin_kprime_ua"
echo "lin_out_ua = $&lin_out_ua"
echo "kprime_m80_ua = $&kprime_m80_ua"
echo "kprime_p80_ua = $&kprime_p80_ua"
echo "vgc_min_v = $&vgc_min_v"

* input node at full scale
let vinp_m80_v = v(inp)[0]
let vinp_p80_v = v(inp)[n-1]
let vin_diff_fs_mv = (v(inp)[n-1] - v(inn)[n-1])*1e3
echo "vinp_m80_v = $&vinp_m80_v"
echo "vinp_p80_v = $&vinp_p80_v"
echo "vin_diff_fs_mv = $&vin_diff_fs_mv"

* split error, k' current against a third of the side's common-gate current
let split_p = i(exp) - (i(exp) + @m.xin.xmlp.msky130_fd_pr__nfet_01v8_lvt[id])/3
let split_n = i(exn) - (i(exn) + @m.xin.xmln.msky130_fd_pr__nfet_01v8_lvt[id])/3
let split_d = (split_p - split_n)*1e6
let split_fs_ua = split_d[n-1] - split_d[0]
let split_nonlin_ua = vecmax(abs(split_d - split_d[0] - split_fs_ua*(v(vid) + 80)/160))
let split_0_ua = split_p[80]*1e6
echo "split_fs_ua = $&split_fs_ua"
echo "split_nonlin_ua = $&split_nonlin_ua"
echo "split_0_ua = $&split_0_ua"
.endc
.end
