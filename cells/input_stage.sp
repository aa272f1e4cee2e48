.subckt input_stage VDD VSS INP INN GCP GCN XP XN IBIAS

* tail bias
xmbn IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, so xmbm copies it at a different vds
xmbm pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, slews the 27 pF of tail gate within the start-up time
xmbp pref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=48.6 l=4 ad=14.09 as=14.09 pd=97.78 ps=97.78 $ reference of the tails and the x sources, 143.5 uA a tail at tt
xmbc pbias pbias pref pref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ brings the vsd of xmbp down towards the tail vsd

* side p
xmtp INP pbias VDD VDD sky130_fd_pr__pfet_01v8 w=351 l=4 nf=10 ad=50.9 as=61.07 pd=353.6 ps=424.5 $ 143.5 uA, the split carries 20 uA less and the x sources make up its k' share; l=4, vdsat 0.17 V at ss_cold
xmkp1 dkp GCP INP INP sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ split unit, l=1 for 0.84 uA output sigma per side, longer costs k' settling
xmkp2 dkp GCP INP INP sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmkp1
xmqp XP GCP INP INP sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ k' unit, as xmkp1
xmlp dkp dkp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 0.54 V at 67 uA, near vg, so the k units see the drain voltage of xmqp

* side n
xmtn INN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=351 l=4 nf=10 ad=50.9 as=61.07 pd=353.6 ps=424.5 $ as xmtp
xmkn1 dkn GCN INN INN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmkp1
xmkn2 dkn GCN INN INN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmkp1
xmqn XN GCN INN INN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmkp1
xmln dkn dkn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ as xmlp

* fixed currents into x
* A sixth of the memory's mid-scale current comes from these copies of the tail rather than through
* the split, so the split's mismatch is scaled by a smaller current.
xmfp XP pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16.4 l=4 ad=4.756 as=4.756 pd=33.38 ps=33.38 $ 6.7 uA, a tail unit's density, its mismatch reaches the output three times
xmfn XN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16.4 l=4 ad=4.756 as=4.756 pd=33.38 ps=33.38 $ as xmfp

* estimated wire loads
cwpb pbias VSS 5f
cwpr pref VSS 2f
cwdkp dkp VSS 3f
cwdkn dkn VSS 3f
* The n-well of each side's split units sits on the input pin and the kit has no well
* junction model here, so 40 fF of well capacitance stands in until the block is drawn.
cwwellp INP VSS 40f
cwwelln INN VSS 40f
.ends input_stage
