model track: the analog path with phi1 held high, transfer, delay at five levels and gate noise
.include benches/model/path.sp
vdd vdd 0 {vdd}
vid idiff 0 dc 0 ac 1

* sampling phase held, select off
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
vselp selp 0 0
vseln seln 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vkp) i(vkn) i(vmeasp) i(vmeasn) v(gp) v(gn) v(nout)

* static transfer over the input range
dc vid -80u 80u 5u
let kprime_p = i(vkp)
let kprime_n = i(vkn)
let out_p = i(vmeasn)
let out_n = i(vmeasp)
let gate_p = v(gp)
let gate_n = v(gn)
wrdata track_dc.dat kprime_p kprime_n out_p out_n gate_p gate_n

* small-signal transfer at the test tone, one level after another
foreach level -80u -40u 0 40u 80u
  alter vid dc = $level
  op
  let dc_p = i(vkp)
  let dc_n = i(vkn)
  let gm_split = @m.xinput.xmqp.msky130_fd_pr__pfet_01v8[gm]
  set dc_values = "$&dc_p $&dc_n $&gm_split"
  ac lin 1 1.875meg 1.875meg
  let re_kprime_p = real(i(vkp))
  let im_kprime_p = imag(i(vkp))
  let re_kprime_n = real(i(vkn))
  let im_kprime_n = imag(i(vkn))
  let re_out_p = real(i(vmeasn))
  let im_out_p = imag(i(vmeasn))
  let re_out_n = real(i(vmeasp))
  let im_out_n = imag(i(vmeasp))
  let re_gate_p = real(v(gp))
  let im_gate_p = imag(v(gp))
  let re_gate_n = real(v(gn))
  let im_gate_n = imag(v(gn))
  echo "ac_level $level $dc_values $&re_kprime_p $&im_kprime_p $&re_kprime_n $&im_kprime_n $&re_gate_p $&im_gate_p $&re_gate_n $&im_gate_n $&re_out_p $&im_out_p $&re_out_n $&im_out_n"
end

* noise of the memory gates with the input at zero, which the switch freezes, with every device's share
alter vid dc = 0
delete all
save all
noise v(gp, gn) vid dec 10 1k 10g 1
setplot previous
write track_noise_gate.raw
.endc
.end
