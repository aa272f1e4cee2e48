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
let output = 1e6*(i(voutp) - i(voutn))
echo "reference $&output" > threshold_shifts.txt

* Each threshold is raised by 1 mV in turn, and the differential output is written with the device's
* W and L, from which zvs.sensitivity scales it by sigma(VT) and sums the groups. Poly resistors are
* not covered, and a mismatch run of the core (core_mismatch with seeds) gives the total.
set memory = ( xmmp.msky130_fd_pr__nfet_01v8 xmmn.msky130_fd_pr__nfet_01v8 )
set outputs = ( xmop1.msky130_fd_pr__nfet_01v8 xmop2.msky130_fd_pr__nfet_01v8 xmop3.msky130_fd_pr__nfet_01v8 xmon1.msky130_fd_pr__nfet_01v8 xmon2.msky130_fd_pr__nfet_01v8 xmon3.msky130_fd_pr__nfet_01v8 )
set ota_p_lvt = ( xa_1.msky130_fd_pr__pfet_01v8_lvt xa_2.msky130_fd_pr__pfet_01v8_lvt xa_3.msky130_fd_pr__pfet_01v8_lvt xa_4.msky130_fd_pr__pfet_01v8_lvt xb_1.msky130_fd_pr__pfet_01v8_lvt xb_2.msky130_fd_pr__pfet_01v8_lvt xb_3.msky130_fd_pr__pfet_01v8_lvt xb_4.msky130_fd_pr__pfet_01v8_lvt xa_b5.msky130_fd_pr__pfet_01v8_lvt xb_b5.msky130_fd_pr__pfet_01v8_lvt )
set ota_p = ( xa_t.msky130_fd_pr__pfet_01v8 xa_11.msky130_fd_pr__pfet_01v8 xa_12.msky130_fd_pr__pfet_01v8 xa_b2.msky130_fd_pr__pfet_01v8 xa_b3.msky130_fd_pr__pfet_01v8 xb_t.msky130_fd_pr__pfet_01v8 xb_11.msky130_fd_pr__pfet_01v8 xb_12.msky130_fd_pr__pfet_01v8 xb_b2.msky130_fd_pr__pfet_01v8 xb_b3.msky130_fd_pr__pfet_01v8 )
set ota_n = ( xa_5.msky130_fd_pr__nfet_01v8 xa_6.msky130_fd_pr__nfet_01v8 xa_7.msky130_fd_pr__nfet_01v8 xa_8.msky130_fd_pr__nfet_01v8 xa_9.msky130_fd_pr__nfet_01v8 xa_10.msky130_fd_pr__nfet_01v8 xa_b0.msky130_fd_pr__nfet_01v8 xa_b1.msky130_fd_pr__nfet_01v8 xa_b4.msky130_fd_pr__nfet_01v8 xa_b6.msky130_fd_pr__nfet_01v8 xb_5.msky130_fd_pr__nfet_01v8 xb_6.msky130_fd_pr__nfet_01v8 xb_7.msky130_fd_pr__nfet_01v8 xb_8.msky130_fd_pr__nfet_01v8 xb_9.msky130_fd_pr__nfet_01v8 xb_10.msky130_fd_pr__nfet_01v8 xb_b0.msky130_fd_pr__nfet_01v8 xb_b1.msky130_fd_pr__nfet_01v8 xb_b4.msky130_fd_pr__nfet_01v8 xb_b6.msky130_fd_pr__nfet_01v8 )
set regulator_p_lvt = ( xr1.msky130_fd_pr__pfet_01v8_lvt xrp1.msky130_fd_pr__pfet_01v8_lvt xrn1.msky130_fd_pr__pfet_01v8_lvt xrp5.msky130_fd_pr__pfet_01v8_lvt xrp6.msky130_fd_pr__pfet_01v8_lvt xrn5.msky130_fd_pr__pfet_01v8_lvt xrn6.msky130_fd_pr__pfet_01v8_lvt )
set regulator_p = ( xr0.msky130_fd_pr__pfet_01v8 xrp0.msky130_fd_pr__pfet_01v8 xrn0.msky130_fd_pr__pfet_01v8 )
set regulator_n_lvt = ( xrp2.msky130_fd_pr__nfet_01v8_lvt xrp3.msky130_fd_pr__nfet_01v8_lvt xrn2.msky130_fd_pr__nfet_01v8_lvt xrn3.msky130_fd_pr__nfet_01v8_lvt )
set regulator_n = ( xrp4.msky130_fd_pr__nfet_01v8 xrn4.msky130_fd_pr__nfet_01v8 )
set switches_n_lvt = ( xmsp.msky130_fd_pr__nfet_01v8_lvt xmsn.msky130_fd_pr__nfet_01v8_lvt xmdp.msky130_fd_pr__nfet_01v8_lvt xmdn.msky130_fd_pr__nfet_01v8_lvt xmtp.msky130_fd_pr__nfet_01v8_lvt xmtn.msky130_fd_pr__nfet_01v8_lvt )
set switches_n = ( xmrp.msky130_fd_pr__nfet_01v8 xmrn.msky130_fd_pr__nfet_01v8 xq0.msky130_fd_pr__nfet_01v8 xq1.msky130_fd_pr__nfet_01v8 xq6.msky130_fd_pr__nfet_01v8 )
set switches_p = ( xq2.msky130_fd_pr__pfet_01v8 xq5.msky130_fd_pr__pfet_01v8 xq5b.msky130_fd_pr__pfet_01v8 )
foreach dev $memory $outputs $ota_p_lvt $ota_p $ota_n $regulator_p_lvt $regulator_p $regulator_n_lvt $regulator_n $switches_n_lvt $switches_n $switches_p
  let shift0 = @m.xcore.{$dev}[delvto]
  let width = @m.xcore.{$dev}[w]
  let length = @m.xcore.{$dev}[l]
  set shift0_text = "$&shift0"
  set size_text = "$&width $&length"
  let shift = shift0 + 1e-3
  alter m.xcore.{$dev} delvto = $&shift
  op
  let output = 1e6*(i(voutp) - i(voutn))
  echo "$dev $size_text $&output" >> threshold_shifts.txt
  alter m.xcore.{$dev} delvto = $shift0_text
end
.endc
.end
