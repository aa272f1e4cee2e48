.subckt bias VDD VSS IREF VG VGX VINREF IB1 IB2 IB3 IB4 IB5

* reference, cascoded like the mirror outputs so its vds matches theirs
xmn0 nref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc0 IREF vbnc nref VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode biases
* the vbpc branch is a plain mirror off IREF, so the cascode biases start without help
xmn2 vbpc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quarter-size diode sets vbpc one overdrive below vdd - vsg
xmpb vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb2 vbnc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* quarter-size diode sets vbnc one overdrive above a vgs
xmnb vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference with its cascodes
xmn1 n1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc1 pref vbnc n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 p0 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc0 pref vbpc p0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pmos outputs, 20 uA each
xmp1 p1 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc1 IB1 vbpc p1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 p2 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc2 IB2 vbpc p2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 p3 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc3 IB3 vbpc p3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp4 p4 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc4 IB4 vbpc p4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp5 p5 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc5 IB5 vbpc p5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vg: 20 uA into poly, 0.6 V at tt, rising with temperature as ota_ab's output room needs
xmpg pg pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcg VG vbpc pg VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrg VG rgm VSS sky130_fd_pr__res_high_po_0p35 l=14.1
xrg2 rgm VSS VSS sky130_fd_pr__res_high_po_0p35 l=14.1
* vg filter, only gates and mr hang on it
xcg VG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vinref: poly on an lvt diode, whose temperature coefficients nearly cancel
xmpr pr pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcr VINREF vbpc pr VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrr VINREF rrm VSS sky130_fd_pr__res_high_po_0p35 l=14.5
xrr2 rrm rrd VSS sky130_fd_pr__res_high_po_0p35 l=14.5
xmnr rrd rrd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xcr VINREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vgx buffer: pmos-input first stage, nmos common-source sink, 100 uA pmos source
xmpt bt pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa da VGX bt VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpx db VG bt VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla da da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb db da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink device, a few hundred uA of reach for start-up
xmno VGX db VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 100 uA source, five reference units
xmpo1 VGX pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpo2 VGX pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpo3 VGX pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpo4 VGX pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpo5 VGX pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* miller compensation with nulling resistor
xcc db ccm sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrz ccm VGX VSS sky130_fd_pr__res_high_po_0p35 l=1

* estimated wire loads
cw1 nref VSS 1f
cw2 vbnc VSS 2f
cw3 n1 VSS 1f
cw5 vbpc VSS 5f
cw6 pref VSS 5f
cw7 p0 VSS 1f
cw8 pg VSS 1f
cw9 pr VSS 1f
cw10 bt VSS 1f
cw11 da VSS 1f
cw12 db VSS 2f
cw13 VGX VSS 5f
cw14 rgm VSS 1f
cw15 rrm VSS 1f
cw16 rrd VSS 1f
.ends
