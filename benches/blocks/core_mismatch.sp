core_mismatch: differential output of the core at zero input while sampling, one mismatch sample
.include benches/blocks/core_common.sp

vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
iinp vdd xp 33.333u
iinn vdd xn 33.333u

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
op
let core_offset_ua = 1e6*(i(voutp) - i(voutn))
let ota_a_offset_mv = 1e3*(v(xcore.ap) - v(vg))
let ota_b_offset_mv = 1e3*(v(xcore.an) - v(vg))
echo "core_offset_ua = $&core_offset_ua"
echo "ota_a_offset_mv = $&ota_a_offset_mv"
echo "ota_b_offset_mv = $&ota_b_offset_mv"
.endc
.end
