memory_loops: loop gain by Tian's two-injection probe at each loop break

* supplies and references
vdd vdd 0 {vdd}
* vg rises by 0.75 mv/k, 0.55 v at -40 c and 0.67 v at 125 c
bvg vg 0 v = 0.6 + 0.75m*(temper - 27)
bvgx vgx 0 v = 0.6 + 0.75m*(temper - 27)
ibias_m vdd ibm 20u
ibias_a vdd iba 20u
ibias_b vdd ibb 20u
ibias_c vdd ibc 20u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* input shares, largest on side p
iinp vdd xp 46.667u
iinn vdd xn 20u
cxp xp 0 30f
cxn xn 0 30f

* memory core with a probe at each loop break
* each probe source runs from the load side to the driving side, and its current source feeds the load side
vsupply_mem vdd vdd_mem 0
vsupply_a vdd vdd_a 0
xmem vdd_mem 0 phi1 phi2 vg vgx vcm xp xn ap an gp gn cmp cmn yp yn rgp_o rgn ibm zvs_memory
xota_a vdd_a 0 ap vg gp_o cmp_o vcm iba ota_ab
xota_b vdd 0 an vg gn_o cmn_o vcm ibb ota_ab
vprobe_gp gp gp_o dc 0 ac 0
iprobe_gp 0 gp dc 0 ac 0
vprobe_gn gn gn_o dc 0 ac 0
iprobe_gn 0 gn dc 0 ac 0
vprobe_cmp cmp cmp_o dc 0 ac 0
iprobe_cmp 0 cmp dc 0 ac 0
vprobe_cmn cmn cmn_o dc 0 ac 0
iprobe_cmn 0 cmn dc 0 ac 0
vprobe_rgp rgp rgp_o dc 0 ac 0
iprobe_rgp 0 rgp dc 0 ac 0

* output cascodes and adc input stand-ins
rtgp rgp rgp_g 3k
rtgn rgn rgn_g 3k
xcasp outn rgp_g yp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasn outp rgn_g yn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadcn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xadcp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn outn 0 0.3p
cadcp outp 0 0.3p

* common-mode loop of a third copy with its inputs at vg, loaded like ota-a
* the loop closes inside the cell, so its margin is estimated from the overshoot of a common-mode step
xota_c vdd 0 vg vg ocp ocm vcm ibc ota_ab
cloadp ocp 0 400f
cloadm ocm 0 440f
istepp ocp 0 dc 0 pulse(0 2u 2n 0.1n 0.1n 40n 100n)
istepm ocm 0 dc 0 pulse(0 2u 2n 0.1n 0.1n 40n 100n)

.control
set num_threads=1
op
let vdd_value = v(vdd)
set vdd_text = "$&vdd_value"
let r_mr = 1/@m.xmem.xmrp.msky130_fd_pr__nfet_01v8[gds]
let r_mr_mohm = r_mr/1e6
echo "r_mr_mohm = $&r_mr_mohm"

* operating point while sampling
let ms_overdrive = @m.xmem.xmsp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmem.xmsp.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "ms_overdrive_v = $&ms_overdrive"
let cascode_margin = 1000*(@m.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_cascode_mv = $&cascode_margin"
let vg_v = v(vg)
echo "vg_v = $&vg_v"
let idd_mem = 1e6*i(vsupply_mem) + 20
let idd_ota = 1e6*i(vsupply_a) + 20
echo "idd_memory_ua = $&idd_mem"
echo "idd_ota_ua = $&idd_ota"
let margin_min = 1e6
let margin = 1000*(abs(@m.xota_a.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb0.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xmb0_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xmb1_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xmb2_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xmb3_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb4.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xmb4_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmb5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xmb5_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb6.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xmb6_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xmt_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xm1_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xm2_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xm3_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xm4_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xm5_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xm6_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xm7_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xm8_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xm9_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xm10_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xc1_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xc3_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_sample_xc4_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xc7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xc7_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xc8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_sample_xc8_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
echo "margin_sample_ota_a_min_mv = $&margin_min"

* memory loop of ota-a while sampling, 46.7 ua
alter vprobe_gp acmag=1
ac dec 40 1meg 20g
let vx1 = (v(gp))/1
let ix1 = (i(vprobe_gp))/1
alter vprobe_gp acmag=0
alter iprobe_gp acmag=1
ac dec 40 1meg 20g
alter iprobe_gp acmag=0
let vx2 = (v(gp))/1
let ix2 = (i(vprobe_gp))/1
let loop = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain = loop_mag[0]
meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg when loop_mag=1 fall=1
let pm = 180 + deg_unity
let fu = f_unity/1e6
let gdb = 20*log10(dc_gain)
echo "pm_ota_a_sample_deg = $&pm"
echo "fu_ota_a_sample_mhz = $&fu"
echo "gain_ota_a_sample_db = $&gdb"

* memory loop of ota-b while sampling, 20 ua
alter vprobe_gn acmag=1
ac dec 40 1meg 20g
let vx1 = (v(gn))/1
let ix1 = (i(vprobe_gn))/1
alter vprobe_gn acmag=0
alter iprobe_gn acmag=1
ac dec 40 1meg 20g
alter iprobe_gn acmag=0
let vx2 = (v(gn))/1
let ix2 = (i(vprobe_gn))/1
let loop = -1/(1 - 1/(2*(ac3.ix1*vx2 - ac3.vx1*ix2) + ac3.vx1 + ix2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain = loop_mag[0]
meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg when loop_mag=1 fall=1
let pm = 180 + deg_unity
let fu = f_unity/1e6
let gdb = 20*log10(dc_gain)
echo "pm_ota_b_sample_deg = $&pm"
echo "fu_ota_b_sample_mhz = $&fu"
echo "gain_ota_b_sample_db = $&gdb"

* output cascode regulator, side p
alter vprobe_rgp acmag=1
ac dec 40 1meg 20g
let vx1 = (v(rgp))/1
let ix1 = (i(vprobe_rgp))/1
alter vprobe_rgp acmag=0
alter iprobe_rgp acmag=1
ac dec 40 1meg 20g
alter iprobe_rgp acmag=0
let vx2 = (v(rgp))/1
let ix2 = (i(vprobe_rgp))/1
let loop = -1/(1 - 1/(2*(ac5.ix1*vx2 - ac5.vx1*ix2) + ac5.vx1 + ix2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain = loop_mag[0]
meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg when loop_mag=1 fall=1
let pm = 180 + deg_unity
let fu = f_unity/1e6
let gdb = 20*log10(dc_gain)
echo "pm_regulator_deg = $&pm"
echo "fu_regulator_mhz = $&fu"
echo "gain_regulator_db = $&gdb"

* hold loops with the sampling switches open
alter vphi1 dc=0
alter vphi2 dc=$vdd_text
op
let mt_overdrive = @m.xmem.xmtp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmem.xmtp.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "mt_overdrive_v = $&mt_overdrive"
let margin_min = 1e6
let margin = 1000*(abs(@m.xota_a.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb0.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xmb0_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xmb1_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xmb2_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xmb3_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb4.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xmb4_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmb5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xmb5_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmb6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xmb6.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xmb6_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xmt_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xm1_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xm2_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xm3_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xm4_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xm5_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xm6_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xm7_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xm8_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xm9_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xm10_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xc1_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xc3_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_a.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_hold_xc4_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xc7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xc7_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = 1000*(abs(@m.xota_a.xc8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_a.xc8.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_hold_xc8_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
echo "margin_hold_ota_a_min_mv = $&margin_min"

* hold loop of ota-a
alter vprobe_cmp acmag=1
ac dec 40 1meg 20g
let vx1 = (v(cmp))/1
let ix1 = (i(vprobe_cmp))/1
alter vprobe_cmp acmag=0
alter iprobe_cmp acmag=1
ac dec 40 1meg 20g
alter iprobe_cmp acmag=0
let vx2 = (v(cmp))/1
let ix2 = (i(vprobe_cmp))/1
let loop = -1/(1 - 1/(2*(ac7.ix1*vx2 - ac7.vx1*ix2) + ac7.vx1 + ix2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain = loop_mag[0]
meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg when loop_mag=1 fall=1
let pm = 180 + deg_unity
let fu = f_unity/1e6
let gdb = 20*log10(dc_gain)
echo "pm_ota_a_hold_deg = $&pm"
echo "fu_ota_a_hold_mhz = $&fu"
echo "gain_ota_a_hold_db = $&gdb"

* hold loop of ota-b
alter vprobe_cmn acmag=1
ac dec 40 1meg 20g
let vx1 = (v(cmn))/1
let ix1 = (i(vprobe_cmn))/1
alter vprobe_cmn acmag=0
alter iprobe_cmn acmag=1
ac dec 40 1meg 20g
alter iprobe_cmn acmag=0
let vx2 = (v(cmn))/1
let ix2 = (i(vprobe_cmn))/1
let loop = -1/(1 - 1/(2*(ac9.ix1*vx2 - ac9.vx1*ix2) + ac9.vx1 + ix2))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain = loop_mag[0]
meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg when loop_mag=1 fall=1
let pm = 180 + deg_unity
let fu = f_unity/1e6
let gdb = 20*log10(dc_gain)
echo "pm_ota_b_hold_deg = $&pm"
echo "fu_ota_b_hold_mhz = $&fu"
echo "gain_ota_b_hold_db = $&gdb"

* common-mode step, damping from the first overshoot of a second-order response
tran 5p 40n
let ocs = (v(ocp) + v(ocm))/2
meas tran cm_before find ocs at=1.9n
meas tran cm_final find ocs at=40n
meas tran cm_peak min ocs from=2n to=40n
let overshoot = (cm_final - cm_peak)/(cm_before - cm_final)
let overshoot_pct = 100*overshoot
echo "cm_overshoot_pct = $&overshoot_pct"
if overshoot < 1e-4
  let overshoot = 1e-4
end
let zeta = -ln(overshoot)/sqrt(pi^2 + ln(overshoot)^2)
let pm_cm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
echo "pm_ota_cm_deg = $&pm_cm"
.endc
.end
