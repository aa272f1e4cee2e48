input_step: k' current after a full-scale differential step
.param icm=50u

vdd vdd 0 {vdd}
vddb vdd vddb 0
iref vddb iref 20u
xbias vddb 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias

* sense mirror model, -80 to +80 uA at 5 ns with a 200 ps edge
vid vid 0 pwl(0 -80 5n -80 5.2n 80)
iinp inp 0 {icm}
iinn inn 0 {icm}
gdp inp 0 vid 0 0.5u
gdn inn 0 vid 0 -0.5u
rsp inp 0 100k
rsn inn 0 100k
csp inp 0 1p
csn inn 0 1p

* the memory holds xp and xn at vg
exp xp 0 vg 0 1
exn xn 0 vg 0 1

xin vdd 0 inp inn gcp gcn xp xn ib1 input_stage
xota vdd 0 inp inn gcp gcn vinref ib2 ota_m

.control
set num_threads=1
save vid inp inn gcp gcn exp#branch exn#branch
tran 5p 45n

* settling of each side's k' current into the band of 0.1 % of its step, timed from the start of the edge
let ikp = i(exp)*1e6
let ikn = i(exn)*1e6
let n = length(ikp)
let kprime_step_ua = ikp[n-1] - ikp[0]
let band_ua = 1e-3*abs(kprime_step_ua)
let errp = abs(ikp - ikp[n-1])
let errn = abs(ikn - ikn[n-1])
meas tran tp when errp=band_ua fall=last
meas tran tn when errn=band_ua fall=last
let settle_p_ns = (tp - 5e-9)*1e9
let settle_n_ns = (tn - 5e-9)*1e9
let settle_kprime_ns = settle_p_ns
if settle_n_ns > settle_p_ns
  let settle_kprime_ns = settle_n_ns
end
echo "kprime_step_ua = $&kprime_step_ua"
echo "band_ua = $&band_ua"
echo "settle_p_ns = $&settle_p_ns"
echo "settle_n_ns = $&settle_n_ns"
echo "settle_kprime_ns = $&settle_kprime_ns"

* the differential k' current, which is what the held output carries
let ikd = ikp - ikn
let errd = abs(ikd - ikd[n-1])
let band_diff_ua = 1e-3*abs(ikd[n-1] - ikd[0])
meas tran td when errd=band_diff_ua fall=last
let settle_diff_ns = (td - 5e-9)*1e9
echo "settle_diff_ns = $&settle_diff_ns"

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
