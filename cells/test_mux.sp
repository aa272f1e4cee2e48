.subckt test_mux VDD VSS YOUTP YOUTN RGOUTP RGOUTN ADCP ADCN TEST SELP SELN

* output cascodes
xcap_adcp ADCP gate_adcp YOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vdsat 0.12 v at 140 ua and ss_cold, w=10 left 39 mv
xcap_testp TEST gate_testp YOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the adc cascode, so y sits alike
xcap_adcn ADCN gate_adcn YOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vdsat 0.12 v at 140 ua and ss_cold, w=10 left 39 mv
xcap_testn TEST gate_testn YOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the adc cascode, so y sits alike

* select complements
xinvp_n selp_n SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives four gates
xinvp_p selp_n SELP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos for even edges
xinvn_n seln_n SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives four gates
xinvn_p seln_n SELN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos for even edges

* output p, adc path on while SELP is low
xtg_adcp_n RGOUTP selp_n gate_adcp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nearly off at 1.3 v, kept small
xtg_adcp_p RGOUTP SELP gate_adcp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at 1.3 v, 0.15 ns with the cascode gate
xoff_adcp gate_adcp SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds a static gate at ground, minimum

* output p, test path on while SELP is high
xtg_testp_n RGOUTP SELP gate_testp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nearly off at 1.3 v, kept small
xtg_testp_p RGOUTP selp_n gate_testp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at 1.3 v, 0.15 ns with the cascode gate
xoff_testp gate_testp selp_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds a static gate at ground, minimum

* output n, adc path on while SELN is low
xtg_adcn_n RGOUTN seln_n gate_adcn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nearly off at 1.3 v, kept small
xtg_adcn_p RGOUTN SELN gate_adcn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at 1.3 v, 0.15 ns with the cascode gate
xoff_adcn gate_adcn SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds a static gate at ground, minimum

* output n, test path on while SELN is high
xtg_testn_n RGOUTN SELN gate_testn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nearly off at 1.3 v, kept small
xtg_testn_p RGOUTN seln_n gate_testn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at 1.3 v, 0.15 ns with the cascode gate
xoff_testn gate_testn seln_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds a static gate at ground, minimum

* estimated wire loads
cw1 gate_adcp VSS 3f
cw2 gate_testp VSS 5f
cw3 gate_adcn VSS 3f
cw4 gate_testn VSS 5f
cw5 selp_n VSS 2f
cw6 seln_n VSS 2f
.ends test_mux
