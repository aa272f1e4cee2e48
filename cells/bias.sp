.subckt bias VDD VSS IREF VG VGX_DRIVE VGX VINREF IB1 IB2 IB3 IB4 IB5

* reference, cascoded like the mirror outputs so its vds matches theirs
xmn0 nref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA reference diode
xmnc0 IREF vbnc nref VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, as the outputs

* cascode biases
* the vbpc branch is a plain mirror off IREF, so the cascode biases start without help
xmn2 vbpc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xmpb vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter size, vbpc one overdrive below vdd - vsg
xmpb2 vbnc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA into xmnb
xmnb vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter size, vbnc one overdrive above a vgs

* pmos reference with its cascodes
xmn1 n1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xmnc1 pref vbnc n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xmp0 p0 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, pfet_01v8 needs 1.4 V of vsg here
xmpc0 pref vbpc p0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode

* pmos outputs, 20 uA each, and 40 uA for each of ota-a and ota-b
xmp1 p1 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmp0
xmpc1 IB1 vbpc p1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmpc0
xmp2 p2 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmp0
xmpc2 IB2 vbpc p2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmpc0
xmp3 p3 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, ota-a and ota-b at twice the corner closing's current for the hold loop
xmpc3 IB3 vbpc p3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xmp3
xmp4 p4 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, ota-a and ota-b at twice the corner closing's current for the hold loop
xmpc4 IB4 vbpc p4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xmp4
xmp5 p5 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmp0
xmpc5 IB5 vbpc p5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmpc0

* vg
xmpg pg pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmp0
xmpcg VG vbpc pg VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmpc0
xrg VG rgm VSS sky130_fd_pr__res_high_po_0p35 l=12.06 $ with xrg2 26 kOhm, 0.52 V at tt and 0.556 V at ss_cold
xrg2 rgm VSS VSS sky130_fd_pr__res_high_po_0p35 l=12.06 $ as xrg
xcg VG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF filter, only gates and mr hang on vg

* vinref
* VINREF is the vsg of a split-unit replica at the split's current density plus the drop of
* xrr, so the split gates sit about 0.13 V above ground at every corner.
xmpr VINREF pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of xmp0, no cascode, which has no room at 1.44 V
xmrr VINREF rrg rrg VINREF sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ split unit scaled to 20 uA
xrr rrg VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.2 $ 6.4 kOhm, sets the split gate level
xcr VINREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF filter

* vgx buffer, its output and feedback joined by the channel so that loops can break it
xbuffer VDD VSS VG VGX_DRIVE VGX pref vgx_buffer

* estimated wire loads
cw1 nref VSS 1f
cw2 vbnc VSS 2f
cw3 n1 VSS 1f
cw5 vbpc VSS 5f
cw6 pref VSS 5f
cw7 p0 VSS 1f
cw8 pg VSS 1f
cw14 rgm VSS 1f
cw15 rrg VSS 1f
.ends bias

* The buffer is a cell of its own so that bias_loops can break its loop between OUT and FB.
.subckt vgx_buffer VDD VSS VG OUT FB PREF
xmpt bt PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail
xmpa da FB bt VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair, vg down to 0.42 V at ss_cold_hv
xmpx db VG bt VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmpa
xmla da da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmlb db da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmla
xmno OUT db VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink, 120 uA at no load and a few hundred uA of reach
* Six 20 uA units source 120 uA, so the sink still carries 20 uA when the loads draw 100 uA.
* With five units the sink starved and the margin fell to 42 degrees.
xmpo1 OUT PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias block's xmp0
xmpo2 OUT PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpo1
xmpo3 OUT PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpo1
xmpo4 OUT PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpo1
xmpo5 OUT PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpo1
xmpo6 OUT PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmpo1
xcc db ccm sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF miller capacitor
xrz ccm OUT VSS sky130_fd_pr__res_high_po_0p35 l=1 $ nulling resistor

* estimated wire loads
cw1 bt VSS 1f
cw2 da VSS 1f
cw3 db VSS 2f
cw4 OUT VSS 5f
.ends vgx_buffer
