logic_cosim: sh_ctrl in d_cosim driving the phase generator, normal mode then one test hold with K = 2
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
vreset reset_n 0 pwl(0 0 30n 0 30.2n {vdd})
vtest test_en 0 pwl(0 0 110n 0 110.2n {vdd} 200n {vdd} 200.2n 0)
vside test_side 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
vvg vg 0 0.55

* controller
abridge_in [clk reset_n test_en test_side k2 k1 k0] [clk_d reset_d test_en_d side_d k2_d k1_d k0_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [clk_d reset_d test_en_d side_d k2_d k1_d k0_d] [track_d strobe_d sel1_d sel0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/sh_ctrl.vvp"] delay=100p
abridge_out [track_d strobe_d sel1_d sel0_d] [track strobe sel1 sel0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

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
save clk track strobe sel0 sel1 phi1 phi2 selp seln vdd
tran 10p 420n
let half = v(vdd)[0] / 2
define total(vector) mean(vector) * length(vector)
let points = length(time)

* logic levels and edges
let clk_high = v(clk) gt half
let phi1_high = v(phi1) gt half
let phi2_high = v(phi2) gt half
let track_high = v(track) gt half
let strobe_high = v(strobe) gt half
let selp_high = v(selp) gt half
let seln_high = v(seln) gt half
let now = clk_high[1, points - 1]
let before = clk_high[0, points - 2]
let clk_edges = now * (1 - before)
let now = phi1_high[1, points - 1]
let before = phi1_high[0, points - 2]
let phi1_edges = now * (1 - before)
let now = phi2_high[1, points - 1]
let before = phi2_high[0, points - 2]
let phi2_edges = abs(now - before)
let now = track_high[1, points - 1]
let before = track_high[0, points - 2]
let track_edges = abs(now - before)
let now = v(sel0)[1, points - 1] gt half
let before = v(sel0)[0, points - 2] gt half
let sel_edges = abs(now - before)
let now = v(sel1)[1, points - 1] gt half
let before = v(sel1)[0, points - 2] gt half
let sel_edges = sel_edges + abs(now - before)
let late = time[1, points - 1]
let clk_late = clk_high[1, points - 1]

* the hold runs from the fall of the held phi1 to the next rise of phi1
let track_fall = -1
let held_rise = -1
let hold_start = -1
let hold_end = -1
let phi2_up = -1
let phi2_down = -1
let select_rise = -1
meas tran track_fall when v(track)=half fall=1
meas tran held_rise when v(phi1)=half rise=last from=0 to=track_fall
meas tran hold_start when v(phi1)=half fall=1 from=held_rise
meas tran hold_end when v(phi1)=half rise=1 from=track_fall
let held_width = hold_start - held_rise
meas tran phi2_up when v(phi2)=half rise=1 from=hold_start
meas tran phi2_down when v(phi2)=half fall=1 from=phi2_up
let in_hold = (late gt phi2_up + 10p) * (late lt phi2_down - 10p)
let hold_all = (time gt hold_start) * (time lt hold_end)

* the first clock pulse comes before reset and is not counted
let counted = late gt 30n
let missing = total(clk_edges * counted) - total(phi1_edges * counted)
let held_periods = missing
let phi2_toggles_in_hold = total(phi2_edges * in_hold)
let strobe_seen = vecmax(strobe_high * hold_all)
let strobe_outside_hold = vecmax(strobe_high * (1 - hold_all))
let edges_with_clk_high = total((track_edges + sel_edges) * clk_late)
let phi1_pulses = total(phi1_edges)
let phi2_high_ns = (phi2_down - phi2_up) * 1e9
let held_phi1_width_ns = held_width * 1e9
let hold_ns = (hold_end - hold_start) * 1e9

let hold_middle = (hold_start + hold_end) / 2
meas tran selp_middle find v(selp) at=hold_middle
meas tran seln_middle find v(seln) at=hold_middle
meas tran select_rise when v(selp)=half rise=1
let select_lead_ns = (hold_start - select_rise) * 1e9
let sel_code_in_hold = (seln_middle gt half) * 2 + (selp_middle gt half)
let sel_code_normal = (2 * seln_high + selp_high)[points - 1]

if held_rise < 0 | hold_start < 0 | hold_end < 0 | phi2_up < 0 | phi2_down < 0 | select_rise < 0
  let held_periods = -1
  let phi2_toggles_in_hold = -1
  let phi2_high_ns = -1
  let strobe_seen = -1
  let held_phi1_width_ns = -1
  let hold_ns = -1
  let select_lead_ns = -1
  let sel_code_in_hold = -1
end
echo "held_periods = $&held_periods"
echo "hold_ns = $&hold_ns"
echo "phi2_toggles_in_hold = $&phi2_toggles_in_hold"
echo "strobe_seen = $&strobe_seen"
echo "strobe_outside_hold = $&strobe_outside_hold"
echo "sel_code_in_hold = $&sel_code_in_hold"
echo "sel_code_normal = $&sel_code_normal"
echo "select_lead_ns = $&select_lead_ns"
echo "edges_with_clk_high = $&edges_with_clk_high"
echo "phi1_pulses = $&phi1_pulses"
echo "phi2_high_ns = $&phi2_high_ns"
echo "held_phi1_width_ns = $&held_phi1_width_ns"
.endc
.end
