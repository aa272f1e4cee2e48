headroom: operating points of the channel sampling and holding at both ends of the input, for the ota saturation margins and the switch overdrive
.include cells/channel.sp

vdd vdd 0 {vdd}
iref vdd iref 20u
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
vtrack track 0 {vdd}
vsel sel 0 0
vid idiff 0 -80u

* sense mirror with its source impedance
binp inp 0 i = 50u + 0.5*v(idiff)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 50u - 0.5*v(idiff)
rinn inn 0 100k
cinn inn 0 1p

* adc input stages and test pad
xadcp adcp adcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
xadcn adcn adcn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn adcn 0 0.3p
vpad pad 0 1.0
rpad pad test 1k
cpad test 0 5p

* channel_core as x keeps the device names short enough for show, whose name column is 21 characters wide
x vdd 0 iref inp inn adcp adcn test clk track sel sel gcp gcp gcn gcn gp gp gn gn cmp cmp cmn cmn
+ cmsa cmsa cmsb cmsb rgp rgp rgn rgn vgx vgx vg vg vg channel_core

.control
set num_threads=1

* side p at the high end of its share
alter vid dc = -80u
tran 50p 88n
show m : vds vdsat vgs vth > headroom_sample_high.txt
tran 50p 98n
show m : vds vdsat vgs vth > headroom_hold_high.txt

* side p at the low end of its share
alter vid dc = 80u
tran 50p 88n
show m : vds vdsat vgs vth > headroom_sample_low.txt
tran 50p 98n
show m : vds vdsat vgs vth > headroom_hold_low.txt
.endc
.end
