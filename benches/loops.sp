loops: voltage and current injections at each loop break of the channel, for Middlebrook's loop gain
.include cells/channel.sp

vdd vdd 0 {vdd}
iref vdd iref 20u
vclk clk 0 {vdd}
vtrack track 0 {vdd}
vsel sel 0 0
vid idiff 0 0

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

* each break: a series source from the loaded end to the driving end, and a current into the driving end
xdut vdd 0 iref inp inn adcp adcn test clk track sel sel
+ gcp_d gcp gcn_d gcn gp_d gp gn_d gn cmp_d cmp cmn_d cmn
+ cmsa_d cmsa cmsb_d cmsb rgp_d rgp rgn_d rgn vgx_d vgx vg vg vg channel_core
vbgcp gcp gcp_d dc 0 ac 0
ibgcp 0 gcp_d dc 0 ac 0
vbgcn gcn gcn_d dc 0 ac 0
ibgcn 0 gcn_d dc 0 ac 0
vbgp gp gp_d dc 0 ac 0
ibgp 0 gp_d dc 0 ac 0
vbgn gn gn_d dc 0 ac 0
ibgn 0 gn_d dc 0 ac 0
vbcmp cmp cmp_d dc 0 ac 0
ibcmp 0 cmp_d dc 0 ac 0
vbcmn cmn cmn_d dc 0 ac 0
ibcmn 0 cmn_d dc 0 ac 0
vbcmsa cmsa cmsa_d dc 0 ac 0
ibcmsa 0 cmsa_d dc 0 ac 0
vbcmsb cmsb cmsb_d dc 0 ac 0
ibcmsb 0 cmsb_d dc 0 ac 0
vbrgp rgp rgp_d dc 0 ac 0
ibrgp 0 rgp_d dc 0 ac 0
vbrgn rgn rgn_d dc 0 ac 0
ibrgn 0 rgn_d dc 0 ac 0
vbvgx vgx vgx_d dc 0 ac 0
ibvgx 0 vgx_d dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_text = "$&supply"

* each file holds the driving and loaded ends under the voltage injection and the series current
* under the current injection, in real and imaginary parts, and zvs.loops forms the loop gains

* ota-m at zero input, differential then common mode
* both sides are driven with 0.5 and read as their difference or sum, so one unit is injected
alter vbgcp ac = 0.5
alter vbgcn ac = -0.5
ac dec 30 1e5 1e10
set voltage_plot = $curplot
alter vbgcp ac = 0
alter vbgcn ac = 0
alter ibgcp ac = 0.5
alter ibgcn ac = -0.5
ac dec 30 1e5 1e10
alter ibgcp ac = 0
alter ibgcn ac = 0
let drive = {$voltage_plot}.v(gcp_d) - {$voltage_plot}.v(gcn_d)
let load = {$voltage_plot}.v(gcp) - {$voltage_plot}.v(gcn)
let series = i(vbgcp) - i(vbgcn)
let drive_re = real(drive)
let drive_im = imag(drive)
let load_re = real(load)
let load_im = imag(load)
let series_re = real(series)
let series_im = imag(series)
wrdata loops_otam.dat drive_re drive_im load_re load_im series_re series_im

alter vbgcp ac = 0.5
alter vbgcn ac = 0.5
ac dec 30 1e5 1e10
set voltage_plot = $curplot
alter vbgcp ac = 0
alter vbgcn ac = 0
alter ibgcp ac = 0.5
alter ibgcn ac = 0.5
ac dec 30 1e5 1e10
alter ibgcp ac = 0
alter ibgcn ac = 0
let drive = {$voltage_plot}.v(gcp_d) + {$voltage_plot}.v(gcn_d)
let load = {$voltage_plot}.v(gcp) + {$voltage_plot}.v(gcn)
let series = i(vbgcp) + i(vbgcn)
let drive_re = real(drive)
let drive_im = imag(drive)
let load_re = real(load)
let load_im = imag(load)
let series_re = real(series)
let series_im = imag(series)
wrdata loops_otam_cm.dat drive_re drive_im load_re load_im series_re series_im

* side p at the high end of its share (-80 uA), then at the low end; the memory loops are open in hold
set sample_breaks = ( gp gn cmp cmn cmsa cmsb rgp rgn vgx )
set hold_breaks = ( cmp cmn cmsa cmsb rgp rgn vgx )
foreach input -80u 80u
  alter vid dc = $input
  let input_value = $input
  if input_value < 0
    set share = high
  else
    set share = low
  end
  foreach clock $supply_text 0
    alter vclk dc = $clock
    let clock_value = $clock
    if clock_value > 0
      set phase = sample
      set breaks = ( $sample_breaks )
    else
      set phase = hold
      set breaks = ( $hold_breaks )
    end
    foreach break $breaks
      alter vb$break ac = 1
      ac dec 30 1e5 1e10
      set voltage_plot = $curplot
      alter vb$break ac = 0
      alter ib$break ac = 1
      ac dec 30 1e5 1e10
      alter ib$break ac = 0
      let drive_re = real({$voltage_plot}.v({$break}_d))
      let drive_im = imag({$voltage_plot}.v({$break}_d))
      let load_re = real({$voltage_plot}.v($break))
      let load_im = imag({$voltage_plot}.v($break))
      let series_re = real(i(vb$break))
      let series_im = imag(i(vb$break))
      wrdata loops_{$break}_{$phase}_{$share}.dat drive_re drive_im load_re load_im series_re series_im
    end
  end
end
.endc
.end
