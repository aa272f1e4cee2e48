ota_offset: input-referred offset of ota_ab with the outputs balanced at the channel's common mode

* supplies and references
vdd vdd 0 {vdd}
vvg vg 0 0.6
vvcm vcm 0 0.69
ibias vdd ibias 20u

* servo on the in-phase input, so the ota's own gain balances its outputs
* inp then sits at vg plus the input-referred offset, as node a does in hold
einp inp vg outm outp 1
xota vdd 0 inp vg outp outm vcm ibias ota_ab

.control
set num_threads=1
op
let ota_offset_mv = 1000*(v(inp) - v(vg))
let ota_out_diff_mv = 1000*(v(outp) - v(outm))
let ota_out_cm_v = (v(outp) + v(outm))/2
let ota_idd_ua = -1e6*i(vdd)
echo "ota_offset_mv = $&ota_offset_mv"
echo "ota_out_diff_mv = $&ota_out_diff_mv"
echo "ota_out_cm_v = $&ota_out_cm_v"
echo "ota_idd_ua = $&ota_idd_ua"
.endc
.end
