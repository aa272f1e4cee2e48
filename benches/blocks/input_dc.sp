* input stage and ota_m dc transfer
.param vinref=1.15 vg=0.55 icm=50u

vdd vdd 0 {vdd}
vddi vdd vddi 0
vddo vdd vddo 0
vref vinref 0 {vinref}
ibi vdd ibi 20u
ibo vdd ibo 20u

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

* memory stand-ins
vxp xp 0 {vg}
vxn xn 0 {vg}

xin vddi 0 inp inn gcp gcn xp xn ibi input_stage
xota vddo 0 inp inn gcp gcn vinref ibo ota_m

.control
set num_threads=1

* saturation margins, worst of full scale both ways and zero input
let margin_pair = 1
let margin_otam_tail = 1
let margin_otam_load = 1
let margin_cg_k = 1
let margin_cg_kprime = 1
let margin_input_tail = 1
foreach level -80 80 0
  alter vid dc = $level
  op
  let t = abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_tail = (margin_input_tail + t - abs(margin_input_tail - t))/2
  let t = abs(@m.xin.xmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xin.xmtn.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_tail = (margin_input_tail + t - abs(margin_input_tail - t))/2
  let t = abs(@m.xin.xmkp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xin.xmkp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cg_k = (margin_cg_k + t - abs(margin_cg_k - t))/2
  let t = abs(@m.xin.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xin.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cg_k = (margin_cg_k + t - abs(margin_cg_k - t))/2
  let t = abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xin.xmqp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cg_kprime = (margin_cg_kprime + t - abs(margin_cg_kprime - t))/2
  let t = abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xin.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cg_kprime = (margin_cg_kprime + t - abs(margin_cg_kprime - t))/2
  let t = abs(@m.xota.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmfp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmfn.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_otam_load = (margin_otam_load + t - abs(margin_otam_load - t))/2
  let t = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_pair = (margin_pair + t - abs(margin_pair - t))/2
  let t = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_pair = (margin_pair + t - abs(margin_pair - t))/2
  let t = abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_otam_tail = (margin_otam_tail + t - abs(margin_otam_tail - t))/2
end
alter vid dc = 0

* operating point at zero input
let idd_input_ua = i(vddi)*1e6
let idd_otam_ua = i(vddo)*1e6
let vin_v = v(inp)
let vgc_v = v(gcp)
let vdk_v = v(xin.dkp)
let kprime_0_ua = i(vxp)*1e6
let vibias_input_v = v(ibi)
let vibias_otam_v = v(ibo)
echo "idd_input_ua = $&idd_input_ua"
echo "idd_otam_ua = $&idd_otam_ua"
echo "vin_v = $&vin_v"
echo "vgc_v = $&vgc_v"
echo "vdk_v = $&vdk_v"
echo "kprime_0_ua = $&kprime_0_ua"
echo "vibias_input_v = $&vibias_input_v"
echo "vibias_otam_v = $&vibias_otam_v"
echo "margin_pair = $&margin_pair"
echo "margin_otam_tail = $&margin_otam_tail"
echo "margin_otam_load = $&margin_otam_load"
echo "margin_cg_k = $&margin_cg_k"
echo "margin_cg_kprime = $&margin_cg_kprime"
echo "margin_input_tail = $&margin_input_tail"

* transfer, the differential k' current falls by a third of the input
save all @m.xin.xmlp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xin.xmln.msky130_fd_pr__nfet_01v8_lvt[id]
dc vid -80 80 1
let ikd = (i(vxp) - i(vxn))*1e6
let n = length(ikd)
let kprime_gain = (ikd[n-1] - ikd[0])/(-160)
let line = ikd[0] + (ikd[n-1] - ikd[0])*(v(vid) + 80)/160
let lin_kprime_ua = vecmax(abs(ikd - line))
let lin_out_ua = 3*lin_kprime_ua
let kprime_m80_ua = i(vxp)[0]*1e6
let kprime_p80_ua = i(vxp)[n-1]*1e6
echo "kprime_gain = $&kprime_gain"
echo "lin_kprime_ua = $&lin_kprime_ua"
echo "lin_out_ua = $&lin_out_ua"
echo "kprime_m80_ua = $&kprime_m80_ua"
echo "kprime_p80_ua = $&kprime_p80_ua"

* input node at full scale
let vinp_m80_v = v(inp)[0]
let vinp_p80_v = v(inp)[n-1]
let vin_diff_fs_mv = (v(inp)[n-1] - v(inn)[n-1])*1e3
echo "vinp_m80_v = $&vinp_m80_v"
echo "vinp_p80_v = $&vinp_p80_v"
echo "vin_diff_fs_mv = $&vin_diff_fs_mv"

* split error, k' current against a third of the side's common-gate current
let split_p = i(vxp) - (i(vxp) + @m.xin.xmlp.msky130_fd_pr__nfet_01v8_lvt[id])/3
let split_n = i(vxn) - (i(vxn) + @m.xin.xmln.msky130_fd_pr__nfet_01v8_lvt[id])/3
let split_d = (split_p - split_n)*1e6
let split_fs_ua = split_d[n-1] - split_d[0]
let split_nonlin_ua = vecmax(abs(split_d - split_d[0] - split_fs_ua*(v(vid) + 80)/160))
echo "split_fs_ua = $&split_fs_ua"
echo "split_nonlin_ua = $&split_nonlin_ua"
.endc
.end
