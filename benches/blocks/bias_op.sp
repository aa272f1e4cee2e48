bias_op: references and bias currents of the bias block alone
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias

* block inputs at both ends of their allowed range
vl1 ib1 l1 0
xl1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vl2 ib2 0 0.9
vl3 ib3 0 0.3
vl4 ib4 0 1.2
vl5 ib5 l5 0
xl5 l5 l5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rx loads on vgx, one sourcing and one sinking, x 50 mV either side of vg
rxp vgx xp 1.2k
bxp xp 0 v = v(vg) + 0.05
rxn vgx xn 1.2k
bxn xn 0 v = v(vg) - 0.05

.control
set num_threads=1
op
let vg_v = v(vg)
let vgx_offset_mv = 1e3*(v(vgx) - v(vg))
let vinref_v = v(vinref)
let currents = vector(5)
let currents[0] = i(vl1)
let currents[1] = i(vl2)
let currents[2] = i(vl3)
let currents[3] = i(vl4)
let currents[4] = i(vl5)
let ib_min_ua = 1e6*vecmin(currents)
let ib_max_ua = 1e6*vecmax(currents)
let idd_ua = -1e6*i(vdd)
let idd_own_ua = idd_ua - 1e6*(currents[0] + currents[1] + currents[2] + currents[3] + currents[4])
echo "vg_v = $&vg_v"
echo "vgx_offset_mv = $&vgx_offset_mv"
echo "vinref_v = $&vinref_v"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "idd_ua = $&idd_ua"
echo "idd_own_ua = $&idd_own_ua"
.endc
.end
