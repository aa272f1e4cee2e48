* input stage and ota_m full-scale differential step
.param vinref=1.15 vg=0.55 icm=50u

vdd vdd 0 {vdd}
vref vinref 0 {vinref}
ibi vdd ibi 20u
ibo vdd ibo 20u

* sense mirror model, -80 to +80 uA at 5 ns
vid vid 0 pwl(0 -80 5n -80 5.2n 80)
iinp inp 0 {icm}
iinn inn 0 {icm}
gdp inp 0 vid 0 0.5u
gdn inn 0 vid 0 -0.5u
rsp inp 0 100k
rsn inn 0 100k
csp inp 0 1p
csn inn 0 1p

* memory stand-ins
vxp xp 0 {vg}
vxn xn 0 {vg}

xin vdd 0 inp inn gcp gcn xp xn ibi input_stage
xota vdd 0 inp inn gcp gcn vinref ibo ota_m

.control
set num_threads=1
save vid inp inn gcp gcn vxp#branch vxn#branch
tran 5p 45n

* settling of the differential k' current
let ikd = (i(vxp) - i(vxn))*1e6
let n = length(ikd)
let kprime_step_ua = ikd[n-1] - ikd[0]
let err = abs(ikd - ikd[n-1])
meas tran t_settled when err=0.1 fall=last
let settle_kprime_ns = (t_settled - 5e-9)*1e9
echo "kprime_step_ua = $&kprime_step_ua"
echo "settle_kprime_ns = $&settle_kprime_ns"

* input node and common-gate gate excursions
let vinp_start = v(inp)[0]
meas tran vinp_max max v(inp) from=5n to=45n
meas tran vinp_min min v(inp) from=5n to=45n
let in_excursion_mv = 1e3*max(abs(vinp_max - vinp_start), abs(vinp_min - vinp_start))
let in_shift_mv = 1e3*(v(inp)[n-1] - vinp_start)
echo "in_excursion_mv = $&in_excursion_mv"
echo "in_shift_mv = $&in_shift_mv"
meas tran gcp_min min v(gcp) from=5n to=45n
meas tran gcp_max max v(gcp) from=5n to=45n
.endc
.end
