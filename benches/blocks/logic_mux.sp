logic_mux: test mux currents, leakage and cascode headroom for select codes 00, 01 and 10
vdd vdd 0 {vdd}
vss vss 0 0
vselp selp 0 0
vseln seln 0 0

* memory output copies at the two ends of the output range, regulated to the y reference
vref yref 0 0.55
iyp youtp 0 140u
iyn youtn 0 60u
eregp rgoutp 0 yref youtp 100
eregn rgoutn 0 yref youtn 100

xdut vdd vss youtp youtn rgoutp rgoutn adcp adcn test selp seln test_mux

* adc input devices
vmeasp vdd adcp_top 0
vmeasn vdd adcn_top 0
xadcp adcp adcp adcp_top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xadcn adcn adcn adcn_top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
cadcn adcn 0 0.3p

* tester
vtester pad 0 1.0
rtester pad test 1k
ctester test 0 5p

.control
set num_threads=1

* select 00, both outputs to the adc
op
let supply = v(vdd)
set high = $&supply
let adcp_00_ua = i(vmeasp) * 1e6
let adcn_00_ua = i(vmeasn) * 1e6
let test_00_ua = -i(vtester) * 1e6
let test_leak_na = -i(vtester) * 1e9
let margin_adcp = (@m.xdut.xcap_adcp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcap_adcp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let margin_adcn = (@m.xdut.xcap_adcn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcap_adcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let gate_00_v = v(rgoutp)
let idd_mux_na = (-i(vdd) - i(vmeasp) - i(vmeasn)) * 1e9
echo "adcp_00_ua = $&adcp_00_ua"
echo "adcn_00_ua = $&adcn_00_ua"
echo "test_00_ua = $&test_00_ua"
echo "test_leak_na = $&test_leak_na"
echo "margin_adcp_mv = $&margin_adcp"
echo "margin_adcn_mv = $&margin_adcn"
set worst = $&margin_adcp
if margin_adcn < $worst
  set worst = $&margin_adcn
end
echo "rgoutp_v = $&gate_00_v"
echo "idd_mux_na = $&idd_mux_na"

* select 01, output p to the test pad
alter vselp dc = $high
op
let adcp_01_ua = i(vmeasp) * 1e6
let adcn_01_ua = i(vmeasn) * 1e6
let test_01_ua = -i(vtester) * 1e6
let adcp_leak_na = i(vmeasp) * 1e9
let margin_testp = (@m.xdut.xcap_testp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcap_testp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
echo "adcp_01_ua = $&adcp_01_ua"
echo "adcn_01_ua = $&adcn_01_ua"
echo "test_01_ua = $&test_01_ua"
echo "adcp_leak_na = $&adcp_leak_na"
echo "margin_testp_mv = $&margin_testp"
if margin_testp < $worst
  set worst = $&margin_testp
end

* select 10, output n to the test pad
alter vselp dc = 0
alter vseln dc = $high
op
let adcp_10_ua = i(vmeasp) * 1e6
let adcn_10_ua = i(vmeasn) * 1e6
let test_10_ua = -i(vtester) * 1e6
let adcn_leak_na = i(vmeasn) * 1e9
let margin_testn = (@m.xdut.xcap_testn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcap_testn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
echo "adcp_10_ua = $&adcp_10_ua"
echo "adcn_10_ua = $&adcn_10_ua"
echo "test_10_ua = $&test_10_ua"
echo "adcn_leak_na = $&adcn_leak_na"
echo "margin_testn_mv = $&margin_testn"
if margin_testn < $worst
  set worst = $&margin_testn
end

* headroom with y at 0.6 v, normal mode, 140 ua (the reference is raised by the regulator error)
alter vseln dc = 0
alter vref dc = 0.614
op
let margin_y06 = (@m.xdut.xcap_adcp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcap_adcp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let youtp_y06 = v(youtp)
let adcp_y06 = v(adcp)
let gate_y06 = v(rgoutp)
echo "margin_y06_mv = $&margin_y06"
if margin_y06 < $worst
  set worst = $&margin_y06
end
echo "youtp_y06_v = $&youtp_y06"
echo "adcp_y06_v = $&adcp_y06"
echo "rgoutp_y06_v = $&gate_y06"

echo "cascode_margin_mv = $worst"
.endc
.end
