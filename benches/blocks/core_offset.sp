core_offset: input-referred offsets of ota-a and ota-b in hold, where mr carries them
.include benches/blocks/core_common.sp

vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
iinp vdd xp 33.3u
iinn vdd xn 33.3u

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
op
let ota_a_offset_mv = 1e3*(v(xcore.ap) - v(vg))
let ota_b_offset_mv = 1e3*(v(xcore.an) - v(vg))
echo "ota_a_offset_mv = $&ota_a_offset_mv"
echo "ota_b_offset_mv = $&ota_b_offset_mv"
.endc
.end
