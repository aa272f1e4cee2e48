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
set reference = "$&offset_out_ua"

* Each threshold is raised by 1 mV in turn, and the change of the output offset is scaled by the
* device's sigma(VT) = slope/sqrt(W L). Set variables carry the sums, because every op opens a new plot.
set sum_split = 0
set sum_tail = 0
set sum_load = 0
set sum_otam = 0

foreach dev xin.xmkp1 xin.xmkp2 xin.xmqp xin.xmkn1 xin.xmkn2 xin.xmqn
  let shift0 = @m.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let sigma = 5.856/sqrt(1e12*@m.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.{$dev}.msky130_fd_pr__pfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $&shift
  op
  let part = (3e6*(i(exp) - i(exn)) - $reference)*$sigma_text
  let total = $sum_split + part*part
  set sum_split = "$&total"
  alter m.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $shift0_text
end

foreach dev xin.xmtp xin.xmtn
  let shift0 = @m.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let sigma = 5.856/sqrt(1e12*@m.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.{$dev}.msky130_fd_pr__pfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $&shift
  op
  let part = (3e6*(i(exp) - i(exn)) - $reference)*$sigma_text
  let total = $sum_tail + part*part
  set sum_tail = "$&total"
  alter m.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $shift0_text
end

foreach dev xin.xmlp xin.xmln
  let shift0 = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let sigma = 5.456/sqrt(1e12*@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w]*@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.{$dev}.msky130_fd_pr__nfet_01v8_lvt delvto = $&shift
  op
  let part = (3e6*(i(exp) - i(exn)) - $reference)*$sigma_text
  let total = $sum_load + part*part
  set sum_load = "$&total"
  alter m.{$dev}.msky130_fd_pr__nfet_01v8_lvt delvto = $shift0_text
end

foreach dev xota.xm1 xota.xm2 xota.xmtail xota.xmb xota.xmsp xota.xmsn xota.xmk xota.xmpbn xota.xmcmt xota.xmc1 xota.xmc2 xota.xmc3 xota.xmc4
  let shift0 = @m.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let sigma = 3.356/sqrt(1e12*@m.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.{$dev}.msky130_fd_pr__nfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $&shift
  op
  let part = (3e6*(i(exp) - i(exn)) - $reference)*$sigma_text
  let total = $sum_otam + part*part
  set sum_otam = "$&total"
  alter m.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $shift0_text
end

foreach dev xota.xmfp xota.xmfn xota.xmpbp
  let shift0 = @m.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let sigma = 5.856/sqrt(1e12*@m.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.{$dev}.msky130_fd_pr__pfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $&shift
  op
  let part = (3e6*(i(exp) - i(exn)) - $reference)*$sigma_text
  let total = $sum_otam + part*part
  set sum_otam = "$&total"
  alter m.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $shift0_text
end

foreach dev xota.xmcp xota.xmcn xota.xmpbc xota.xmc5 xota.xmc6
  let shift0 = @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let sigma = 10.89/sqrt(1e12*@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.{$dev}.msky130_fd_pr__pfet_01v8_lvt delvto = $&shift
  op
  let part = (3e6*(i(exp) - i(exn)) - $reference)*$sigma_text
  let total = $sum_otam + part*part
  set sum_otam = "$&total"
  alter m.{$dev}.msky130_fd_pr__pfet_01v8_lvt delvto = $shift0_text
end

* sigma per side is the differential sigma over sqrt(2)
let sigma_split_ua = sqrt($sum_split/2)
let sigma_tail_ua = sqrt($sum_tail/2)
let sigma_load_ua = sqrt($sum_load/2)
let sigma_otam_ua = sqrt($sum_otam/2)
let sigma_other_ua = sqrt(($sum_tail + $sum_load + $sum_otam)/2)
let sigma_side_ua = sqrt(($sum_split + $sum_tail + $sum_load + $sum_otam)/2)
echo "sigma_split_ua = $&sigma_split_ua"
echo "sigma_tail_ua = $&sigma_tail_ua"
echo "sigma_load_ua = $&sigma_load_ua"
echo "sigma_otam_ua = $&sigma_otam_ua"
echo "sigma_other_ua = $&sigma_other_ua"
echo "sigma_side_ua = $&sigma_side_ua"
.endc
.end
