* the analog path of the channel without its phase generator; the deck drives phi1, phi2, selp, seln and idiff

* sense mirror, 50 uA common mode
binp inp 0 i = 50u + 0.5*v(idiff)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 50u - 0.5*v(idiff)
rinn inn 0 100k
cinn inn 0 1p

iref vdd iref 20u

* the blocks as channel_core joins them
xbias vdd 0 iref vg vgx vgx vinref ib_input ib_otam ib_otaa ib_otab ib_memory bias
xinput vdd 0 inp inn gcp gcn kp kn ib_input input_stage
xotam vdd 0 inp inn gcp gcn vinref ib_otam ota_m
vkp kp xp 0
vkn kn xn 0
xzvs vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn ib_otaa ib_otab ib_memory
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core
xmux vdd 0 yn yp rgn rgp adcp adcn test selp seln test_mux

* adc input stages, as in the channel testbenches
vdda vdda 0 {vdd}
vmeasp vdda adcp_supply 0
xadcp adcp adcp adcp_supply adcp_supply sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
vmeasn vdda adcn_supply 0
xadcn adcn adcn adcn_supply adcn_supply sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn adcn 0 0.3p
vpad pad 0 1.0
rpad pad test 1k
cpad test 0 5p

* differential output current as a noiseless voltage, 1 V = 1 A
bout nout 0 v = i(vmeasp) - i(vmeasn)

* estimated wire loads of channel_core
cw1 vg 0 20f
cw2 vgx 0 20f
cw3 vinref 0 10f
cw4 gcp 0 10f
cw5 gcn 0 10f
cw6 xp 0 10f
cw7 xn 0 10f
cw8 gp 0 10f
cw9 gn 0 10f
cw10 yp 0 10f
cw11 yn 0 10f
cw12 phi1 0 20f
cw13 phi2 0 20f
cw14 ib_input 0 5f
cw15 ib_otam 0 5f
cw16 ib_otaa 0 5f
cw17 ib_otab 0 5f
cw18 ib_memory 0 5f
cw19 rgp 0 5f
cw20 rgn 0 5f
