core_contrib: output offset of the core by contributor, from threshold sensitivities while sampling at zero input
.include benches/blocks/core_common.sp

vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
iinp vdd xp 33.333u
iinn vdd xn 33.333u

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
op
let reference = 1e6*(i(voutp) - i(voutn))
set reference = "$&reference"

* Each threshold is raised by 1 mV in turn, and the change of the differential output is scaled by the
* device's sigma(VT) = slope/sqrt(W L), with the slopes of the simulated models in mV um. The sums are
* kept in set variables, because every op opens a new plot. Poly resistors are not covered; a mismatch
* run of the core (core_mismatch with seeds) gives the total.
set sum_mm = 0
set sum_mo = 0
set sum_ota = 0
set sum_regulator = 0
set sum_other = 0

* memory devices MM, nfet_01v8
foreach dev xmmp xmmn
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let sigma = 3.356/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_mm + part*part
  set sum_mm = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $shift0_text
end

* output units MO, nfet_01v8
foreach dev xmop1 xmop2 xmop3 xmon1 xmon2 xmon3
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let sigma = 3.356/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_mo + part*part
  set sum_mo = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $shift0_text
end

* OTA-A and OTA-B, pfet_01v8_lvt
foreach dev xa_1 xa_2 xa_3 xa_4 xb_1 xb_2 xb_3 xb_4
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let sigma = 10.89/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_ota + part*part
  set sum_ota = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt delvto = $shift0_text
end

* OTA-A and OTA-B, pfet_01v8
foreach dev xa_t xa_11 xa_12 xa_b2 xa_b3 xa_b5 xb_t xb_11 xb_12 xb_b2 xb_b3 xb_b5
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let sigma = 5.856/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_ota + part*part
  set sum_ota = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $shift0_text
end

* OTA-A and OTA-B, nfet_01v8
foreach dev xa_5 xa_6 xa_7 xa_8 xa_9 xa_10 xa_b0 xa_b1 xa_b4 xa_b6 xb_5 xb_6 xb_7 xb_8 xb_9 xb_10 xb_b0 xb_b1 xb_b4 xb_b6
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let sigma = 3.356/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_ota + part*part
  set sum_ota = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $shift0_text
end

* Y regulators, pfet_01v8_lvt
foreach dev xr1 xrp1 xrn1 xrp5 xrp6 xrn5 xrn6
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let sigma = 10.89/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_regulator + part*part
  set sum_regulator = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt delvto = $shift0_text
end

* Y regulators, pfet_01v8
foreach dev xr0 xrp0 xrn0
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let sigma = 5.856/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_regulator + part*part
  set sum_regulator = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $shift0_text
end

* Y regulators, nfet_01v8_lvt
foreach dev xrp2 xrp3 xrn2 xrn3
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let sigma = 5.456/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_regulator + part*part
  set sum_regulator = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt delvto = $shift0_text
end

* Y regulators, nfet_01v8
foreach dev xrp4 xrn4
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let sigma = 3.356/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_regulator + part*part
  set sum_regulator = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $shift0_text
end

* switches, Mr and its bias, nfet_01v8_lvt
foreach dev xmsp xmsn xmdp xmdn xmtp xmtn
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let sigma = 5.456/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_other + part*part
  set sum_other = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt delvto = $shift0_text
end

* switches, Mr and its bias, nfet_01v8
foreach dev xmrp xmrn xq0 xq1 xq6
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let sigma = 3.356/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_other + part*part
  set sum_other = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__nfet_01v8 delvto = $shift0_text
end

* switches, Mr and its bias, pfet_01v8
foreach dev xq2 xq5 xq5b
  let shift0 = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let sigma = 5.856/sqrt(1e12*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[w]*@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[l])
  set shift0_text = "$&shift0"
  set sigma_text = "$&sigma"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $&shift
  op
  let part = (1e6*(i(voutp) - i(voutn)) - $reference)*$sigma_text
  let total = $sum_other + part*part
  set sum_other = "$&total"
  alter m.xcore.{$dev}.msky130_fd_pr__pfet_01v8 delvto = $shift0_text
end

let core_mm_ua = sqrt($sum_mm)
let core_mo_ua = sqrt($sum_mo)
let core_ota_ua = sqrt($sum_ota)
let core_regulator_ua = sqrt($sum_regulator)
let core_other_ua = sqrt($sum_other)
let core_total_ua = sqrt($sum_mm + $sum_mo + $sum_ota + $sum_regulator + $sum_other)
echo "core_mm_ua = $&core_mm_ua"
echo "core_mo_ua = $&core_mo_ua"
echo "core_ota_ua = $&core_ota_ua"
echo "core_regulator_ua = $&core_regulator_ua"
echo "core_other_ua = $&core_other_ua"
echo "core_total_ua = $&core_total_ua"
.endc
.end
