input_offset: output offset by contributor, from threshold sensitivities and, with a mismatch seed, from the sample itself
.param icm=50u

vdd vdd 0 {vdd}
vddb vdd vddb 0
iref vddb iref 20u
xbias vddb 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias

* sense mirror model at zero input
iinp inp 0 {icm}
iinn inn 0 {icm}
rsp inp 0 100k
rsn inn 0 100k

* the memory holds xp and xn at vg
exp xp 0 vg 0 1
exn xn 0 vg 0 1

xin vdd 0 inp inn gcp gcn xp xn ib1 input_stage
xota vdd 0 inp inn gcp gcn vinref ib2 ota_m

.control
set num_threads=1
op

* this sample's output offset, three times the k' difference, split into its parts
let offset_out_ua = 3e6*(i(exp) - i(exn))
let errp = i(exp) - (i(exp) + @m.xin.xmlp.msky130_fd_pr__nfet_01v8_lvt[id])/3
let errn = i(exn) - (i(exn) + @m.xin.xmln.msky130_fd_pr__nfet_01v8_lvt[id])/3
let offset_split_ua = 3e6*(errp - errn)
let offset_tail_ua = 1e6*(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[id] - @m.xin.xmtn.msky130_fd_pr__pfet_01v8[id])
let offset_rest_ua = offset_out_ua - offset_split_ua - offset_tail_ua
let vin_offset_mv = 1e3*(v(inp) - v(inn))
echo "offset_out_ua = $&offset_out_ua"
echo "offset_split_ua = $&offset_split_ua"
echo "offset_tail_ua = $&offset_tail_ua"
echo "offset_rest_ua = $&offset_rest_ua"
echo "vin_offset_mv = $&vin_offset_mv"

* Each threshold is raised by 1 mV in turn, and the output offset is written with the device's W and L,
* from which zvs.sensitivity scales it by sigma(VT) and sums the groups.
echo "reference $&offset_out_ua" > threshold_shifts.txt
set split = ( xin.xmkp1.msky130_fd_pr__pfet_01v8 xin.xmkp2.msky130_fd_pr__pfet_01v8 xin.xmqp.msky130_fd_pr__pfet_01v8 xin.xmkn1.msky130_fd_pr__pfet_01v8 xin.xmkn2.msky130_fd_pr__pfet_01v8 xin.xmqn.msky130_fd_pr__pfet_01v8 )
set tails = ( xin.xmtp.msky130_fd_pr__pfet_01v8 xin.xmtn.msky130_fd_pr__pfet_01v8 xin.xmfp.msky130_fd_pr__pfet_01v8 xin.xmfn.msky130_fd_pr__pfet_01v8 )
set loads = ( xin.xmlp.msky130_fd_pr__nfet_01v8_lvt xin.xmln.msky130_fd_pr__nfet_01v8_lvt )
set otam_n = ( xota.xm1.msky130_fd_pr__nfet_01v8 xota.xm2.msky130_fd_pr__nfet_01v8 xota.xmtail.msky130_fd_pr__nfet_01v8 xota.xmb.msky130_fd_pr__nfet_01v8 xota.xmsp.msky130_fd_pr__nfet_01v8 xota.xmsn.msky130_fd_pr__nfet_01v8 xota.xmk.msky130_fd_pr__nfet_01v8 xota.xmpbn.msky130_fd_pr__nfet_01v8 xota.xmcmt.msky130_fd_pr__nfet_01v8 xota.xmc1.msky130_fd_pr__nfet_01v8 xota.xmc2.msky130_fd_pr__nfet_01v8 xota.xmc3.msky130_fd_pr__nfet_01v8 xota.xmc4.msky130_fd_pr__nfet_01v8 )
set otam_p = ( xota.xmfp.msky130_fd_pr__pfet_01v8 xota.xmfn.msky130_fd_pr__pfet_01v8 xota.xmpbp.msky130_fd_pr__pfet_01v8 )
set otam_p_lvt = ( xota.xmcp.msky130_fd_pr__pfet_01v8_lvt xota.xmcn.msky130_fd_pr__pfet_01v8_lvt xota.xmpbc.msky130_fd_pr__pfet_01v8_lvt xota.xmc5.msky130_fd_pr__pfet_01v8_lvt xota.xmc6.msky130_fd_pr__pfet_01v8_lvt )
foreach dev $split $tails $loads $otam_n $otam_p $otam_p_lvt
  let shift0 = @m.{$dev}[delvto]
  let width = @m.{$dev}[w]
  let length = @m.{$dev}[l]
  set shift0_text = "$&shift0"
  set size_text = "$&width $&length"
  let shift = shift0 + 1e-3
  alter m.{$dev} delvto = $&shift
  op
  let output = 3e6*(i(exp) - i(exn))
  echo "$dev $size_text $&output" >> threshold_shifts.txt
  alter m.{$dev} delvto = $shift0_text
end
.endc
.end
