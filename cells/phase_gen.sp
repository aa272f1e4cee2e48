.subckt phase_gen VDD VSS CLK TRACK SEL0 SEL1 PHI1 PHI2 SELP SELN

* gated clock
xgate CLK TRACK VSS VSS VDD VDD sample_n sky130_fd_sc_hd__nand2_1 $ fanout of two, minimum size
xinvert sample_n VSS VSS VDD VDD sample sky130_fd_sc_hd__inv_1 $ one nor input

* phi1 edges are delayed as much as the phi2 feedback, so phi1 keeps the whole high phase at every corner
xlaunch1 sample_n VSS VSS VDD VDD launch_a sky130_fd_sc_hd__dlygate4sd3_1 $ long-channel delay, same cell as the feedback
xlaunch2 launch_a VSS VSS VDD VDD launch_n sky130_fd_sc_hd__dlygate4sd3_1 $ second stage matches the feedback chain

* non-overlap latch
xnor1 launch_n phi2_late VSS VSS VDD VDD phi1_int sky130_fd_sc_hd__nor2_1 $ drives one buffer
xnor2 sample phi1_late VSS VSS VDD VDD phi2_int sky130_fd_sc_hd__nor2_1 $ drives one buffer
xdrive1 phi1_int VSS VSS VDD VDD PHI1 sky130_fd_sc_hd__buf_2 $ two switch gates and 10 ff in under 100 ps
xdrive2 phi2_int VSS VSS VDD VDD PHI2 sky130_fd_sc_hd__buf_2 $ two switch gates and 10 ff in under 100 ps

* feedback from the driven phases
xfeed1a PHI1 VSS VSS VDD VDD feed1 sky130_fd_sc_hd__dlygate4sd3_1 $ two stages give a 0.8 ns gap at ff_hot, one gives under 0.5 ns
xfeed1b feed1 VSS VSS VDD VDD phi1_late sky130_fd_sc_hd__dlygate4sd3_1 $ second stage
xfeed2a PHI2 VSS VSS VDD VDD feed2 sky130_fd_sc_hd__dlygate4sd3_1 $ two stages give a 0.8 ns gap at ff_hot, one gives under 0.5 ns
xfeed2b feed2 VSS VSS VDD VDD phi2_late sky130_fd_sc_hd__dlygate4sd3_1 $ second stage

* mux select drivers
xselp SEL0 VSS VSS VDD VDD SELP sky130_fd_sc_hd__buf_2 $ four transmission gates and an inverter
xseln SEL1 VSS VSS VDD VDD SELN sky130_fd_sc_hd__buf_2 $ four transmission gates and an inverter

* estimated wire loads
cw1 sample_n VSS 2f
cw2 sample VSS 2f
cw3 launch_a VSS 1f
cw4 launch_n VSS 2f
cw5 phi1_int VSS 1f
cw6 phi2_int VSS 1f
cw7 feed1 VSS 1f
cw8 phi1_late VSS 2f
cw9 feed2 VSS 1f
cw10 phi2_late VSS 2f
.ends phase_gen
