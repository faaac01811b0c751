* current: AVDD current of each block in both ranges
.include ../cells/vildualref.spice

* The leaves are wired here as in vildualref_loops, each with its own 0 V
* source in AVDD, so the bench can read every block's share.
* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
vrange RANGES 0 pwl(0 0 150u 0 150.01u {vdd})
rrange RANGES RANGE 1k

vcontrol AVDD AVDD_CONTROL 0
vcore AVDD AVDD_CORE 0
verramp AVDD AVDD_ERRAMP 0
vstartup AVDD AVDD_STARTUP 0
vbuffer AVDD AVDD_BUFFER 0
xctl AVDD_CONTROL 0 EN RANGE EN_O ENB RNG RNGB vildualref_control
xcore AVDD_CORE 0 GATE IOUT TAIL STAGE1 VA vildualref_core
xamp AVDD_ERRAMP 0 GATE TAIL STAGE1 STAGE2 STAGE2 EN_O ENB vildualref_erramp
xstart AVDD_STARTUP 0 GATE VA STAGE1 EN_O ENB HOLD vildualref_startup
xstr IOUT 0 SEL RNG RNGB vildualref_string
xbuf AVDD_BUFFER 0 GATE SEL VREF VREF EN_O ENB HOLD vildualref_buffer
xload VREF 0 cap_cmim w=81.6u l=81.6u

.tran 20n 250u 0 1u

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
run
meas tran control_600 avg i(vcontrol) from=130u to=150u
meas tran core_600 avg i(vcore) from=130u to=150u
meas tran erramp_600 avg i(verramp) from=130u to=150u
meas tran startup_600 avg i(vstartup) from=130u to=150u
meas tran buffer_600 avg i(vbuffer) from=130u to=150u
meas tran buffer_1000 avg i(vbuffer) from=230u to=250u
meas tran total_600 avg i(vdd) from=130u to=150u
meas tran total_1000 avg i(vdd) from=230u to=250u
let idd_core_ua = core_600 * 1e6
let idd_erramp_ua = erramp_600 * 1e6
let idd_startup_ua = startup_600 * 1e6
let idd_buffer_600_ua = buffer_600 * 1e6
let idd_buffer_1000_ua = buffer_1000 * 1e6
let idd_control_na = control_600 * 1e9
let idd_total_600_ua = -total_600 * 1e6
let idd_total_1000_ua = -total_1000 * 1e6
print idd_core_ua idd_erramp_ua idd_startup_ua idd_buffer_600_ua idd_buffer_1000_ua idd_control_na idd_total_600_ua idd_total_1000_ua
.endc
.end
