model hold: pedestal and leakage, a sample held 64 periods in test mode, then a sample of the other sign
.include benches/model/path.sp
vdd vdd 0 {vdd}
vselp selp 0 0
vseln seln 0 0

* +80 uA sampled at the fourth phi1, held 64 periods with the input reversed; -80 uA sampled at the 72nd
vid idiff 0 pwl(0 80u 100n 80u 100.2n -80u)

* phi1 in periods 0 to 3 and 68 to 71; phi2 high through each hold, as in test mode
vphi1 phi1 0 pwl(
+ 0 0 1n 0 1.2n {vdd} 13n {vdd} 13.2n 0 26n 0
+ 26.2n {vdd} 38n {vdd} 38.2n 0 51n 0 51.2n {vdd} 63n {vdd}
+ 63.2n 0 76n 0 76.2n {vdd} 88n {vdd} 88.2n 0 1701n 0
+ 1701.2n {vdd} 1713n {vdd} 1713.2n 0 1726n 0 1726.2n {vdd} 1738n {vdd}
+ 1738.2n 0 1751n 0 1751.2n {vdd} 1763n {vdd} 1763.2n 0 1776n 0
+ 1776.2n {vdd} 1788n {vdd} 1788.2n 0)
vphi2 phi2 0 pwl(
+ 0 0 14n 0 14.2n {vdd} 25n {vdd} 25.2n 0 39n 0
+ 39.2n {vdd} 50n {vdd} 50.2n 0 64n 0 64.2n {vdd} 75n {vdd}
+ 75.2n 0 89n 0 89.2n {vdd} 1700n {vdd} 1700.2n 0 1714n 0
+ 1714.2n {vdd} 1725n {vdd} 1725.2n 0 1739n 0 1739.2n {vdd} 1750n {vdd}
+ 1750.2n 0 1764n 0 1764.2n {vdd} 1775n {vdd} 1775.2n 0 1789n 0
+ 1789.2n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeasp) i(vmeasn) v(gp) v(gn) v(phi1)
tran 50p 1900n 0 200p
let out_p = i(vmeasn)
let out_n = i(vmeasp)
let gate_p = v(gp)
let gate_n = v(gn)
let phase1 = v(phi1)
wrdata hold.dat phase1 out_p out_n gate_p gate_n
.endc
.end
