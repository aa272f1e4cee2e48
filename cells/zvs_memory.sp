.subckt zvs_memory VDD VSS PHI1 PHI2 VG VGX VCM XP XN AP AN GP GN CMP CMN YP YN RGP RGN IBIAS

* sampling and hold switches
xmsp XP PHI1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm, little charge
xmsn XN PHI1 AN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm, little charge
xmdp AP PHI2 AP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of xmsp, takes back its charge in hold
xmdn AN PHI2 AN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of xmsn, takes back its charge in hold
xmtp XP PHI2 rxp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 kohm, part of the x swing in hold
xmtn XN PHI2 rxn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 kohm, part of the x swing in hold
xrxp rxp VGX VSS sky130_fd_pr__res_high_po_0p69 l=1.5 $ 0.8 kohm, x within 35 mv of vg in hold, because its swing reaches g through mm's cgd
xrxn rxn VGX VSS sky130_fd_pr__res_high_po_0p69 l=1.5 $ 0.8 kohm, x within 35 mv of vg in hold, because its swing reaches g through mm's cgd

* memory units, side p
xmmp XP GP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm 0.33 ms at 20 ua, gate 0.67 to 0.73 v
xmop1 YP GP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of xmmp
xmop2 YP GP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of xmmp
xmop3 YP GP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of xmmp

* memory units, side n
xmmn XN GN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm 0.33 ms at 20 ua, gate 0.67 to 0.73 v
xmon1 YN GN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of xmmn
xmon2 YN GN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of xmmn
xmon3 YN GN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of xmmn

* hold capacitors and feedback resistors
xcmp CMP AP sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.9 $ 0.44 pf, balances the load on gp
xcmn CMN AN sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.9 $ 0.44 pf, balances the load on gn
xmrp AP vbr VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold, 40 mohm
xmrn AN vbr VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold, 40 mohm

* bias
xq0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin diode, 0.78 v at 20 ua
xq1 pbm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xq2 pbm pbm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ master of the 5 ua sources
xq3 VCM pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xq4 VCM VCM VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ memory gate at 31 ua, mid-range
xq5 vbr pbm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.1 ua
xq6 vbr vbr VGX VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1000 times xmrp, sets its resistance

* output cascode regulators
xr0 sg pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xr1 VSS VG sg sg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shifts vg up for the nmos pairs
xrp0 syp pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xrp1 VSS YP syp syp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xr1
xrp2 dp sg tp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 0.12 ms
xrp3 RGP syp tp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xrp2
xrp4 tp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xrp5 dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the mirror pole above 700 mhz
xrp6 RGP dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, output up to 1.5 v
xcrp RGP VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf, dominant pole of the regulator
xrn0 syn pbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
xrn1 VSS YN syn syn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xr1
xrn2 dn sg tn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 0.12 ms
xrn3 RGN syn tn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xrn2
xrn4 tn IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xrn5 dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the mirror pole above 700 mhz
xrn6 RGN dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, output up to 1.5 v
xcrn RGN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf, dominant pole of the regulator

* estimated wire loads
cw1 rxp VSS 1f
cw2 rxn VSS 1f
cw3 pbm VSS 2f
cw4 vbr VSS 2f
cw5 sg VSS 2f
cw6 syp VSS 1f
cw7 syn VSS 1f
cw8 dp VSS 1f
cw9 dn VSS 1f
cw10 tp VSS 1f
cw11 tn VSS 1f
cw12 XP VSS 5f
cw13 XN VSS 5f
cw14 AP VSS 3f
cw15 AN VSS 3f
cw16 GP VSS 5f
cw17 GN VSS 5f
cw18 CMP VSS 3f
cw19 CMN VSS 3f
cw20 YP VSS 3f
cw21 YN VSS 3f
cw22 RGP VSS 2f
cw23 RGN VSS 2f
.ends zvs_memory
