.subckt ota_ab VDD VSS INP INM OUTP OUTM VCM IBIAS

* bias
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin diode, 0.78 v at 20 ua
xmb1 pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 ua into the pmos diode
xmb2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ master of tail and cmfb sources
xmb3 nc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua for the nmos cascode bias
xmb4 nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low w/l sets 0.2 v across the sinks
xmb5 pc pc tail VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ hangs from the tail, sets the pair vsd
xmb6 pc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua for the pmos cascode bias

* tail and input pair
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 ua
xm1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm 0.9 ma at 78 ua, well at vdd keeps output room
xm2 d2 INM tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to xm1

* cascodes
xm3 OUTM pc d1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, small vsd
xm4 OUTP pc d2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to xm3
xm5 OUTM nc n1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 78 ua, fast source node
xm6 OUTP nc n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm5

* sinks, fixed and common-mode controlled parts
xm7 n1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=1 m=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 41 ua fixed, cmfb near mid-range
xm8 n2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=1 m=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 41 ua fixed, cmfb near mid-range
xm9 n1 cmb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 keeps the cmfb mirror pole high
xm10 n2 cmb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 keeps the cmfb mirror pole high

* common-mode feedback
xrc1 OUTP cms VSS sky130_fd_pr__res_high_po_0p35 l=95 $ 100 kohm, differential gain near 90, sense pole near 200 mhz
xrc2 OUTM cms VSS sky130_fd_pr__res_high_po_0p35 l=95 $ matched to xrc1
xc1 ta pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua sense tail
xc3 cmd cms ta ta sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own well for headroom at ss
xc4 cmb VCM ta ta sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xc3
xc7 cmb cmb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of xm9, xm10
xc8 cmd cmd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal vds on both sense devices

* estimated wire loads
cw1 pb VSS 2f
cw2 nc VSS 2f
cw3 pc VSS 2f
cw4 tail VSS 3f
cw5 d1 VSS 2f
cw6 d2 VSS 2f
cw7 n1 VSS 2f
cw8 n2 VSS 2f
cw9 cmb VSS 2f
cw10 ta VSS 1f
cw11 cms VSS 2f
cw12 cmd VSS 1f
.ends ota_ab
