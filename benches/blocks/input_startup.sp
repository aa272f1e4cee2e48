input_startup: input stage, ota_m and bias from a supply ramp of 1 us at zero input
.param icm=50u

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 20u
xbias vdd 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias

* sense mirror model at zero input
iinp inp 0 {icm}
iinn inn 0 {icm}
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
save exp#branch exn#branch inp inn
tran 1n 4u uic

* time from the start of the ramp until both k' currents stay within 1 uA of their final value
let ikp = i(exp)*1e6
let ikn = i(exn)*1e6
let n = length(ikp)
let errp = abs(ikp - ikp[n-1])
let errn = abs(ikn - ikn[n-1])
meas tran tp when errp=1 fall=last
meas tran tn when errn=1 fall=last
let startup_us = 1e6*tp
if tn > tp
  let startup_us = 1e6*tn
end
let kprime_final_ua = ikp[n-1]
echo "kprime_final_ua = $&kprime_final_ua"
echo "startup_us = $&startup_us"
.endc
.end
