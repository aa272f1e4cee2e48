startup: supply ramp with the state nodes at VSS, and a second copy started with its state nodes at VDD
.include cells/channel.sp

* supply rises in 1 us; every bench source follows it
vdd vdd 0 pwl(0 0 1u {vdd})
bscale scale 0 v = min(1, v(vdd)/{vdd})
biref vdd iref i = 20u*v(scale)
vclkunit clkunit 0 pulse(0 1 2n 200p 200p 12.3n 25n)
bclk clk 0 v = v(vdd)*v(clkunit)
btrack track 0 v = v(vdd)
vsel sel 0 0

* +80 uA differential held throughout
binp inp 0 i = 90u*v(scale)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 10u*v(scale)
rinn inn 0 100k
cinn inn 0 1p

* the copy started high has its supply from the first instant
xlow vdd 0 iref inp inn lowp lown lowt clk track sel sel channel
vdd_high vdd_high 0 {vdd}
iref_h vdd_high iref_h 20u
bclk_h clk_h 0 v = {vdd}*v(clkunit)
xhigh vdd_high 0 iref_h inp_h inn_h highp highn hight clk_h vdd_high sel sel channel
iinp_h inp_h 0 90u
rinp_h inp_h 0 100k
cinp_h inp_h 0 1p
iinn_h inn_h 0 10u
rinn_h inn_h 0 100k
cinn_h inn_h 0 1p

* adc input stages and test pads
vmlp vdd slp 0
xalp lowp lowp slp slp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
calp lowp 0 0.3p
vmln vdd sln 0
xaln lown lown sln sln sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
caln lown 0 0.3p
vmhp vdd_high shp 0
xahp highp highp shp shp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cahp highp 0 0.3p
vmhn vdd_high shn 0
xahn highn highn shn shn sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cahn highn 0 0.3p
bpad pad 0 v = 1.0*v(scale)
rlt pad lowt 1k
clt lowt 0 5p
vpad_h pad_h 0 1.0
rht pad_h hight 1k
cht hight 0 5p

.ic v(xlow.gp)=0 v(xlow.gn)=0 v(xlow.cmp)=0 v(xlow.cmn)=0 v(xlow.xcore.xzvs.ap)=0 v(xlow.xcore.xzvs.an)=0
+ v(xlow.xcore.xp)=0 v(xlow.xcore.xn)=0 v(xlow.vg)=0 v(xlow.vgx)=0 v(xlow.xcore.vinref)=0
+ v(xlow.gcp)=0 v(xlow.gcn)=0 v(xlow.xcore.yp)=0 v(xlow.xcore.yn)=0 v(xlow.cmsa)=0 v(xlow.cmsb)=0
* without uic the operating point holds these nodes at their values and finds every other node of both
* copies consistent with them; with uic every unlisted node started at 0 V as well, and with the drawn
* core the runs at tt and ff_hot did not finish in 30 minutes, the copy started high stuck near 2.5 ps at tt
.ic v(xhigh.gp)={vdd} v(xhigh.gn)={vdd} v(xhigh.cmp)={vdd} v(xhigh.cmn)={vdd} v(xhigh.xcore.xzvs.ap)={vdd}
+ v(xhigh.xcore.xzvs.an)={vdd} v(xhigh.xcore.xp)={vdd} v(xhigh.xcore.xn)={vdd} v(xhigh.gcp)={vdd} v(xhigh.gcn)={vdd}
+ v(xhigh.xcore.yp)={vdd} v(xhigh.xcore.yn)={vdd} v(xhigh.cmsa)={vdd} v(xhigh.cmsb)={vdd}
+ v(xhigh.vg)={vdd} v(xhigh.vgx)={vdd} v(xhigh.xcore.vinref)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vdd_high) v(xlow.xcore.phi1) v(xhigh.xcore.phi1) i(vmlp) i(vmln) i(vmhp) i(vmhn)
tran 0.5n 2.5u
let vdd = v(vdd)
let vdd_high = v(vdd_high)
let phi1_low = v(xlow.xcore.phi1)
let phi1_high = v(xhigh.xcore.phi1)
let low_p = i(vmlp)
let low_n = i(vmln)
let high_p = i(vmhp)
let high_n = i(vmhn)
wrdata startup.dat vdd vdd_high phi1_low phi1_high low_p low_n high_p high_n
.endc
.end
