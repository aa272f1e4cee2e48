.subckt ota_m VDD VSS INP INN GCP GCN VINREF IBIAS

* bias
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA reference diode
xmtail src IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 200 uA pair tail, vdsat 0.13 V
xmcmt csrc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA, slow integrator keeps the common-mode tail small
xmpbn pfix IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 uA into the load reference
xmpbp pfr pfix VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load reference, 1:11.5
xmpbc pfix pfix pfr pfr sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lowers the vsd of xmpbp towards the load vsd

* input pair
xm1 dp INP src VSS sky130_fd_pr__nfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 100 uA, gm 1.7 mS, short for little drain capacitance
xm2 dn INN src VSS sky130_fd_pr__nfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xm1

* loads
xmfp dp pfix VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 88 uA fixed share, small for little drain capacitance
xmfn dn pfix VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ as xmfp
xmcp dp cmq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 11 to 27 uA set by the cmfb, wide so cmq stays above csrc at ss_cold
xmcn dn cmq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmcp
xrp dp mid VSS sky130_fd_pr__res_high_po_0p35 l=7 $ 8.8 kohm to the centre tap, flat gain of 4.3 to 7.5, so the input delay and its spread over the share are smaller
xrn dn mid VSS sky130_fd_pr__res_high_po_0p35 l=7 $ as xrp
xmk mid mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ centre-tap diode, 13 uA at 0.82 V

* level shift to the split gates
xmsp VDD dp GCP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 89 uA, gm 1.6 mS, short so its gate loads dp little
xmsn VDD dn GCN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xmsp
xrgp GCP VSS VSS sky130_fd_pr__res_high_po_0p69 l=1.9 $ 1.4 kOhm pull-down, works with GCP near 0.1 V where no current sink would
xrgn GCN VSS VSS sky130_fd_pr__res_high_po_0p69 l=1.9 $ as xrgp

* common-mode feedback
xmc1 cmd INP csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA, weak inversion
xmc2 cmd INN csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmc1
xmc3 cmq VINREF csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmc1
xmc4 cmq VINREF csrc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmc1
xmc5 cmd cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps cmd high enough for xmc1 at ss_cold
xmc6 cmq cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmc5
xcq cmq VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF integrator
* The pair's source node follows the input common mode, so this capacitor gives the
* common-mode loop a fast proportional path into the controlled loads. Without it the
* common mode of the pins settles at the unboosted pole C_IN/gm, about 1 ns.
xcx src cmq sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, common-mode gain near 1 from 3 to 200 MHz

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
