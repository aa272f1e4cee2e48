.subckt ota_m VDD VSS INP INN GCP GCN VINREF IBIAS

* bias
* 20 uA reference diode, pin at 0.71 V (0.76 V at ss_cold)
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8x, 158 uA pair tail, wide for 0.23 V vds margin at ss_cold
xmtail src IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 4.4 uA cmfb tail, low current keeps the cmfb transconductance small
xmcmt csrc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 9 uA into the load reference
xmpbn pfix IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load reference, one eighth of xmfp
xmpbp pfr pfix VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide lvt in its own well, lowers the vsd of xmpbp to about the load vsd
xmpbc pfix pfix pfr pfr sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* 79 uA, gm 1.36 mS, moderate inversion keeps vgs at 0.76 V and the tail above 0.3 V
xm1 dp INP src VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* as xm1
xm2 dn INN src VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads
* 64 uA fixed share of the drain current
xmfp dp pfix VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* as xmfp
xmfn dn pfix VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 28 uA share set by the cmfb, lvt so that cmq sits near 1 V
xmcp dp cmq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* as xmcp
xmcn dn cmq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3.5 kOhm from each drain to the centre tap sets a flat gain of about 3.4
xrp dp mid VSS sky130_fd_pr__res_high_po_0p35 l=2.5
* as xrp
xrn dn mid VSS sky130_fd_pr__res_high_po_0p35 l=2.5
* centre-tap diode, 27 uA at 1.05 V, gives the drain common mode a defined level
xmk mid mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift to the common-gate gates
* 51 uA, gm 0.85 mS, shifts GCP 0.65 V below the drain so the pair stays saturated
xmsp VDD dp GCP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* as xmsp
xmsn VDD dn GCN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8.9 kOhm pull-down, needs no headroom when GCP falls to 0.29 V at ss_cold
xrgp GCP VSS VSS sky130_fd_pr__res_high_po_0p35 l=8
* as xrgp
xrgn GCN VSS VSS sky130_fd_pr__res_high_po_0p35 l=8

* common-mode feedback
* senses INP, 1.1 uA in weak inversion
xmc1 cmd INP csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* senses INN, as xmc1
xmc2 cmd INN csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference side, as xmc1
xmc3 cmq VINREF csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference side, as xmc1
xmc4 cmq VINREF csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt mirror keeps cmd near 1.2 V, so xmc1 and xmc2 stay saturated at ss_cold
xmc5 cmd cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xmc5
xmc6 cmq cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.72 pF dominant pole of the common-mode loop, crossover near 19 MHz
xcq cmq VDD sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* estimated wire loads
cwsrc src VSS 3f
cwcsrc csrc VSS 2f
cwpfix pfix VSS 2f
cwpfr pfr VSS 2f
cwdp dp VSS 4f
cwdn dn VSS 4f
cwmid mid VSS 2f
cwcmd cmd VSS 2f
cwcmq cmq VSS 3f
.ends ota_m
