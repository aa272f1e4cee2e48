* included by the core testbenches: supplies, references, loads and the core with its loop breaks joined

vdd vdd 0 {vdd}
vvg vg 0 {vg_ref}
vvgx vgx 0 {vg_ref}
ibias_m vdd ibm 20u
ibias_a vdd iba 40u
ibias_b vdd ibb 40u

* k' share drains, about 30 ff each
cxp xp 0 30f
cxn xn 0 30f

* output cascodes and adc input stand-ins
rtgp rgp rgp_g 3k
rtgn rgn rgn_g 3k
xcasp outn_d rgp_g yp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcasn outp_d rgn_g yn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
voutn outn outn_d 0
voutp outp outp_d 0
xadcn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xadcp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn outn 0 0.3p
cadcp outp 0 0.3p
