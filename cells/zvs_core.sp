.subckt zvs_core VDD VSS PHI1 PHI2 VG VG_A VG_B VGX XP XN YP YN RGP RGN IBIAS_A IBIAS_B IBIAS_M
+ GP_DRIVE GP GN_DRIVE GN CMP_DRIVE CMP CMN_DRIVE CMN CMSA_DRIVE CMSA CMSB_DRIVE CMSB

* ota-a bias
xa_b0 IBIAS_A IBIAS_A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pin diode, 40 ua
xa_b1 a_pb IBIAS_A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ua into the pmos master
xa_b2 a_pb a_pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ master of tail and loads, vsd sat 0.26 v
xa_b3 a_nc a_pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 ua for the nmos cascode bias
xa_b4 a_nc a_nc VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ low w/l, folding nodes near 0.3 v
xa_b5 a_pc a_pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt like the cascodes at seven times their density, so the load sources keep 60 to 130 mv over vdsat at every corner
xa_b6 a_pc IBIAS_A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 ua for the pmos cascode bias; the diode keeps this current and width, which set the cascodes' room

* ota-a pair, folded into nmos sinks
xa_t a_tail a_pb VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 400 ua, tail current bought for the hold loop, the memory loop's second pole
xa_1 a_fm VG_A a_tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ vg side, folds onto the g output so g moves with a; short and small because its gate loads a
xa_2 a_fp AP a_tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xa_1
xa_7 a_fm IBIAS_A VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 140 ua fixed
xa_8 a_fp IBIAS_A VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 140 ua fixed
xa_9 a_fm CMSA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 140 ua, its vgs sets the output common mode near the middle of g
xa_10 a_fp CMSA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 140 ua, its vgs sets the output common mode near the middle of g

* ota-a cascodes and loads
xa_5 GP_DRIVE a_nc a_fm VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 80 ua, small drain on the output
xa_6 CMP_DRIVE a_nc a_fp VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xa_5
xa_3 GP_DRIVE a_pc a_lm VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ load cascode, wide enough for g at 1.1 v and ss_hot
xa_4 CMP_DRIVE a_pc a_lp VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xa_3
xa_11 a_lm a_pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 ua load source
xa_12 a_lp a_pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xa_11

* ota-a common mode, sensed straight onto the controlled sinks
xa_rs1 GP_DRIVE CMSA_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=95 $ 100 kohm, differential gain near 120, so a stays within 5 mv of vg
xa_rs2 CMP_DRIVE CMSA_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=95 $ matched to xa_rs1
xa_cs1 GP_DRIVE CMSA_DRIVE sky130_fd_pr__cap_mim_m3_1 w=4 l=6.25 $ passes the fast common mode past the resistors
xa_cs2 CMP_DRIVE CMSA_DRIVE sky130_fd_pr__cap_mim_m3_1 w=4 l=6.25 $ matched to xa_cs1

* ota-b bias
xb_b0 IBIAS_B IBIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ota-a
xb_b1 b_pb IBIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ota-a
xb_b2 b_pb b_pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as ota-a
xb_b3 b_nc b_pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as ota-a
xb_b4 b_nc b_nc VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ as ota-a
xb_b5 b_pc b_pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as ota-a
xb_b6 b_pc IBIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as ota-a

* ota-b pair
xb_t b_tail b_pb VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ as ota-a
xb_1 b_fm VG_B b_tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as ota-a
xb_2 b_fp AN b_tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as ota-a
xb_7 b_fm IBIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as ota-a
xb_8 b_fp IBIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as ota-a
xb_9 b_fm CMSB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as ota-a
xb_10 b_fp CMSB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as ota-a

* ota-b cascodes and loads
xb_5 GN_DRIVE b_nc b_fm VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as ota-a
xb_6 CMN_DRIVE b_nc b_fp VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as ota-a
xb_3 GN_DRIVE b_pc b_lm VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as ota-a
xb_4 CMN_DRIVE b_pc b_lp VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as ota-a
xb_11 b_lm b_pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as ota-a
xb_12 b_lp b_pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as ota-a

* ota-b common mode
xb_rs1 GN_DRIVE CMSB_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=95 $ as ota-a
xb_rs2 CMN_DRIVE CMSB_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=95 $ as ota-a
xb_cs1 GN_DRIVE CMSB_DRIVE sky130_fd_pr__cap_mim_m3_1 w=4 l=6.25 $ as ota-a
xb_cs2 CMN_DRIVE CMSB_DRIVE sky130_fd_pr__cap_mim_m3_1 w=4 l=6.25 $ as ota-a

* sampling and hold switches
xmsp XP PHI1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm, little charge
xmsn XN PHI1 AN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm, little charge
xmdp AP PHI2 AP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xmsp, takes back its charge in hold
xmdn AN PHI2 AN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xmsn, takes back its charge in hold
xmtp XP PHI2 rxp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 kohm
xmtn XN PHI2 rxn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 kohm
xrxp rxp VGX VSS sky130_fd_pr__res_high_po_0p69 l=1.5 $ 0.8 kohm, x within 35 mv of vg in hold
xrxn rxn VGX VSS sky130_fd_pr__res_high_po_0p69 l=1.5 $ 0.8 kohm, x within 35 mv of vg in hold

* memory units, side p
* each unit is degenerated to gm r of 1.4 to 2.3 over the share, which divides its mismatch by 2.4 to 3.3;
* width would match better too but loads g, where the memory loop's margin is set
xmmp XP GP smp VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ wide enough that g stays within the ota's swing with the longer resistor
xrmp smp VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ 4.4 kohm, 0.21 v at 47 ua, scales with vg so mm keeps its vds
xmop1 YP GP sop1 VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ unit of xmmp
xrop1 sop1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ unit of xrmp
xmop2 YP GP sop2 VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ unit of xmmp
xrop2 sop2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ unit of xrmp
xmop3 YP GP sop3 VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ unit of xmmp
xrop3 sop3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ unit of xrmp

* memory units, side n
xmmn XN GN smn VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ as xmmp
xrmn smn VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ as xrmp
xmon1 YN GN son1 VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ unit of xmmn
xron1 son1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ unit of xrmn
xmon2 YN GN son2 VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ unit of xmmn
xron2 son2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ unit of xrmn
xmon3 YN GN son3 VSS sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ unit of xmmn
xron3 son3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18 $ unit of xrmn

* hold capacitors and feedback resistors
xcmp AP cmzp sky130_fd_pr__cap_mim_m3_1 w=9 l=7.5 $ 0.13 pf, the margin at ff_hot with the drawn wiring
xrzp CMP cmzp VSS sky130_fd_pr__res_high_po_0p69 l=2.6 $ 1.75 kohm lead, a zero near 700 mhz; longer slowed the approach on the high passives
xcmn AN cmzn sky130_fd_pr__cap_mim_m3_1 w=9 l=7.5 $ matched to xcmp
xrzn CMN cmzn VSS sky130_fd_pr__res_high_po_0p69 l=2.6 $ matched to xrzp
xmrp AP vbr VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ subthreshold, 170 mohm at tt
xmrn AN vbr VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ subthreshold, 170 mohm at tt

* memory bias
xq0 IBIAS_M IBIAS_M VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin diode, 20 ua
xq1 pbm IBIAS_M VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xq2 pbm pbm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ master of the 5 ua sources
xq5 vbr pbm q5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two l=20 in series, about 0.025 ua, so mr is 135 to 460 mohm
xq5b q5 pbm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xq5
xq6 vbr vbr VGX VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1000 times xmrp, sets its resistance

* output cascode regulators
xr0 sg pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xr1 VSS VG sg sg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shifts vg up for the nmos pairs
xrp0 syp pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xrp1 VSS YP syp syp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xr1
xrp2 dp sg tp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 0.12 ms
xrp3 RGP syp tp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xrp2
xrp4 tp IBIAS_M VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xrp5 dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so the mirror pole stays near 1 ghz with the wiring, w/l 4 for the vsd sat that rg at 1.35 v leaves
xrp6 RGP dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, output up to 1.45 v
xcrp RGP crp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, dominant pole of the regulator; y couples back to g in hold, so 0.1 pf left 46 degrees drawn
xrcp crp VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6 kohm in series, a zero near 130 mhz that speeds the regulator's return of y after a step; 10 kohm let the memory loop's slow approach at ss show, 2.5 kohm left y's tail
xrn0 syn pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xrn1 VSS YN syn syn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xr1
xrn2 dn sg tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 0.12 ms
xrn3 RGN syn tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xrn2
xrn4 tn IBIAS_M VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xrn5 dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so the mirror pole stays near 1 ghz with the wiring, w/l 4 for the vsd sat that rg at 1.35 v leaves
xrn6 RGN dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, output up to 1.45 v
xcrn RGN crn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xcrp
xrcn crn VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.05 $ as xrcp

.ends zvs_core
