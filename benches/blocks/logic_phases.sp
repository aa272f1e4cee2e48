logic_phases: phi1 width and non-overlap gaps of the phase generator
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
vtrack track 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
vvg vg 0 0.55

xdut vdd vss clk track sel0 sel1 phi1 phi2 selp seln phase_gen

* switch gates on each phase
xs1a vg phi1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b vg phi1 x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a vg phi2 x1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b vg phi2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cx1 x1 0 50f
cx2 x2 0 50f
cwire1 phi1 0 10f
cwire2 phi2 0 10f
cselp selp 0 10f
cseln seln 0 10f

.control
set num_threads=1
save clk phi1 phi2 selp seln vdd vdd#branch
tran 5p 80n
let half = v(vdd)[0] / 2
let phi1_rise = -1
let phi1_fall = -1
let phi2_rise = -1
let phi2_fall = -1
let idd = 0

* third period, after start-up
meas tran phi2_fall when v(phi2)=half fall=3
meas tran phi1_rise when v(phi1)=half rise=3
meas tran phi1_fall when v(phi1)=half fall=3
meas tran phi2_rise when v(phi2)=half rise=3
meas tran idd avg vdd#branch from=27n to=77n

let phi1_width_ns = (phi1_fall - phi1_rise) * 1e9
let gap_rise_ns = (phi1_rise - phi2_fall) * 1e9
let gap_fall_ns = (phi2_rise - phi1_fall) * 1e9
if phi1_rise < 0 | phi1_fall < 0 | phi2_rise < 0 | phi2_fall < 0
  let phi1_width_ns = -1
  let gap_rise_ns = -1
  let gap_fall_ns = -1
end
let idd_ua = -idd * 1e6
let selp_v = v(selp)[length(v(selp)) - 1]
let seln_v = v(seln)[length(v(seln)) - 1]
echo "phi1_width_ns = $&phi1_width_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "idd_ua = $&idd_ua"
echo "selp_v = $&selp_v"
echo "seln_v = $&seln_v"
.endc
.end
