input_loops: ota_m differential and common-mode loop gains, input impedance
.param icm=50u

vdd vdd 0 {vdd}
vddb vdd vddb 0
iref vddb iref 20u
xbias vddb 0 iref vg vgx vgx vinref ib1 ib2 ib3 ib4 ib5 bias

* sense mirror model
iinp inp 0 {icm}
iinn inn 0 {icm}
rsp inp 0 100k
rsn inn 0 100k
csp inp 0 1p
csn inn 0 1p
iap 0 inp dc 0 ac 0
ian 0 inn dc 0 ac 0

* the memory holds xp and xn at vg
exp xp 0 vg 0 1
exn xn 0 vg 0 1

* loop break between the ota_m outputs and the split gates
vpp gcp gdp dc 0 ac 0
vpn gcn gdn dc 0 ac 0
iip 0 gdp dc 0 ac 0
iin 0 gdn dc 0 ac 0

xin vdd 0 inp inn gcp gcn xp xn ib1 input_stage
xota vdd 0 inp inn gdp gdn vinref ib2 ota_m

.control
set num_threads=1
op

* voltage injection then current injection, differential then common mode
alter vpp ac = 0.5
alter vpn ac = -0.5
ac dec 40 1e5 1e10
alter vpp ac = 0
alter vpn ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac dec 40 1e5 1e10
alter iip ac = 0
alter iin ac = 0
alter vpp ac = 0.5
alter vpn ac = 0.5
ac dec 40 1e5 1e10
alter vpp ac = 0
alter vpn ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1e5 1e10

* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_d = -(ac1.v(gdp) - ac1.v(gdn))/(ac1.v(gcp) - ac1.v(gcn))
let ti_d = (1 + (ac2.i(vpp) - ac2.i(vpn)))/(-(ac2.i(vpp) - ac2.i(vpn)))
let tv_c = -(ac3.v(gdp) + ac3.v(gdn))/(ac3.v(gcp) + ac3.v(gcn))
let ti_c = (1 + (ac4.i(vpp) + ac4.i(vpn)))/(-(ac4.i(vpp) + ac4.i(vpn)))
let t_d = (tv_d*ti_d - 1)/(tv_d + ti_d + 2)
let t_c = (tv_c*ti_c - 1)/(tv_c + ti_c + 2)
let tdb_d = db(t_d)
let tdb_c = db(t_c)
let phase_d = 180/pi*cph(t_d)
let phase_c = 180/pi*cph(t_c)
let gdc_d = tdb_d[0]
let gdc_c = tdb_c[0]
echo "otam_dc_gain_db = $&gdc_d"
echo "otam_cm_dc_gain_db = $&gdc_c"
meas ac ugf_otam_hz when tdb_d=0 fall=last
meas ac phase_otam_deg find phase_d at=ugf_otam_hz
meas ac ugf_otam_cm_hz when tdb_c=0 fall=last
meas ac phase_otam_cm_deg find phase_c at=ugf_otam_cm_hz

* The common-mode gain stays near 0 dB over a wide band, so it can cross more than once.
* Each margin is therefore the worst over every point within 1 dB of unity gain.
let near_d = abs(tdb_d) lt 1
let near_c = abs(tdb_c) lt 1
let pm_otam_deg = vecmin((180 + phase_d)*near_d + 999*(1 - near_d))
let pm_otam_cm_deg = vecmin((180 + phase_c)*near_c + 999*(1 - near_c))
echo "pm_otam_deg = $&pm_otam_deg"
echo "pm_otam_cm_deg = $&pm_otam_cm_deg"

* input impedance
alter iip ac = 0
alter iin ac = 0
alter iap ac = 0.5
alter ian ac = -0.5
ac dec 40 1e5 1e10

* tau_in and ota_m gain with the loop closed
let zin = ac5.v(inp) - ac5.v(inn)
let zin_db = db(zin)
let am = (ac5.v(gdp) - ac5.v(gdn))/(ac5.v(inp) - ac5.v(inn))
let am_db = db(am)
let zin_3db = zin_db[0] - 3
let am_3db = am_db[0] - 3
let a_m_dc = mag(am[0])
echo "a_m_dc = $&a_m_dc"
let am_mag = mag(am)
meas ac a_m_500meg find am_mag at=500e6
meas ac f3db_otam_hz when am_db=am_3db fall=1
meas ac f3db_in_hz when zin_db=zin_3db fall=1
let tau_in_ns = 1e9/(2*pi*f3db_in_hz)
echo "tau_in_ns = $&tau_in_ns"
.endc
.end
