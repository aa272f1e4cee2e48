model hold noise: the analog path in hold after a sample at zero input, noise at the gates and at the output
.include benches/model/path.sp
vdd vdd 0 {vdd}
vid idiff 0 dc 0 ac 1

* hold phase, select off
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vselp selp 0 0
vseln seln 0 0

* With Ms off nothing closes the memory loop at dc, and the OTAs would rail. These inductors close it
* for the operating point only, which is then the state held after a zero sample, and are open from
* well below 1 kHz.
lsample_p xp xzvs.ap 1e12
lsample_n xn xzvs.an 1e12

* gate clamps, raised to 1 F for the output run so that only the noise that bypasses the gates is left
cclamp_p gp 0 1e-18
cclamp_n gn 0 1e-18

.control
set num_threads=1

* noise of the memory gates in hold
noise v(gp, gn) vid dec 10 1k 10g 1
setplot previous
write hold_noise_gate.raw

* output noise with the gates held still
alter cclamp_p = 1
alter cclamp_n = 1
noise v(nout) vid dec 10 1k 10g 1
setplot previous
write hold_noise_out.raw
.endc
.end
