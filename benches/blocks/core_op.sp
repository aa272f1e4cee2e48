core_op: operating point of the core while sampling, shares at both ends of the range
.include benches/blocks/core_common.sp

vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
iinp vdd xp 46.667u
iinn vdd xn 20u

xcore vdd 0 phi1 phi2 vg vg vg vgx xp xn yp yn rgp rgn iba ibb ibm
+ gp gp gn gn cmp cmp cmn cmn cmsa cmsa cmsb cmsb zvs_core

.control
set num_threads=1
op
print v(xp) v(xn) v(xcore.ap) v(xcore.an) v(gp) v(gn) v(cmp) v(cmn) v(cmsa) v(cmsb)
print v(xcore.a_tail) v(xcore.a_fm) v(xcore.a_fp) v(xcore.a_lm) v(xcore.a_nc) v(xcore.a_pc) v(xcore.a_pb) v(yp) v(yn) v(rgp) v(rgn)
print i(vdd) i(voutp) i(voutn)
show m : vds vdsat id
* read by scripts/block_run.py for the smallest ota margin and the switch overdrive
show m : vds vdsat vgs vth > core_op_show.txt
.endc
.end
