core_held: shares swapped between the sides at every sample, eight held values against the input
.include benches/blocks/core_common.sp

vphi1 phi1 0 pulse(0 {vdd} 0 0.2n 0.2n 11.8n 25n)
vphi2 phi2 0 pulse(0 {vdd} 12.95n 0.2n 0.2n 10.9n 25n)

* shares change 6 ns after each sampling instant
iinp vdd xp pulse(20u 46.667u 18n 0.2n 0.2n 24.8n 50n)
iinn vdd xn pulse(46.667u 20u 18n 0.2n 0.2n 24.8n 50n)

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
save i(voutn) i(voutp)
tran 20p 310n 0 50p
let idiff = i(voutp) - i(voutn)
* held values, 4 to 11 ns after each sampling instant at 12.1 ns + k 25 ns
let worst = 0
let k = 4
while k < 12
  let t0 = 12.1n + k*25n + 4n
  let t1 = t0 + 7n
  meas tran held avg idiff from=$&t0 to=$&t1
  * side p held 46.7 ua, a differential +80 ua, when k is even
  let expected = -80u
  if k % 2 = 0
    let expected = 80u
  end
  let error = abs(held - expected)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let held_alt_worst_ua = 1e6*worst
echo "held_alt_worst_ua = $&held_alt_worst_ua"
.endc
.end
