.subckt input_stage VDD VSS INP INN GCP GCN XP XN IBIAS

* tail bias
* 20 uA reference diode, pin at 0.78 V (0.82 V at ss_cold)
xmbn IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 11.3 uA, ratio trimmed so the 15:1 tails give 161.5 uA at tt
xmbm pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.38 l=1 ad=0.69 as=0.69 pd=5.34 ps=5.34
* one fifteenth of a tail, same l
xmbp pref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide lvt in its own well, lowers the vsd of xmbp to 0.77 V so it sees about the tail vsd
xmbc pbias pbias pref pref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* side p
* 161.5 uA, vdsat 0.25 V, l=2 for output resistance
xmtp INP pbias VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
* common-gate unit, vsg 0.69 V and gm 0.26 mS at 33 uA, l=0.75 for ro against the split error
xmkp1 dkp GCP INP INP sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
* common-gate unit, same as xmkp1
xmkp2 dkp GCP INP INP sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
* common-gate unit into the memory, same as xmkp1
xmqp XP GCP INP INP sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 0.54 V at 67 uA so the k units see about the drain voltage of xmqp, wide for low 1/gm
xmlp dkp dkp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* side n
* as xmtp
xmtn INN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
* as xmkp1
xmkn1 dkn GCN INN INN sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
* as xmkp1
xmkn2 dkn GCN INN INN sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
* as xmqp
xmqn XN GCN INN INN sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
* as xmlp
xmln dkn dkn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* estimated wire loads
cwpb pbias VSS 2f
cwpr pref VSS 2f
cwdkp dkp VSS 3f
cwdkn dkn VSS 3f
* The n-well of each side's three common-gate units sits on the input pin and the kit has
* no well junction model here, so about 40 fF of well capacitance is added until it is drawn.
cwwellp INP VSS 40f
cwwelln INN VSS 40f
.ends input_stage
