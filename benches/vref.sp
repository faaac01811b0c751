* vref: VREF and AVDD current in both ranges
.include ../cells/vildualref.spice

* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
vrange RANGES 0 pwl(0 0 150u 0 150.01u {vdd})
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

.tran 20n 250u 0 1u

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu

* With the time step left to the truncation error, the npn13G2 model stopped 9 of 30
* mismatch runs with "timestep too small" near the kick's release. A truncation-error
* tolerance of 1 (7 by default) passed all of them. The other testbenches, which draw
* no mismatch, keep 7 and run about a third faster.
.options trtol=1
.control
set num_threads=1
run
meas tran vref_600 avg v(VREF) from=130u to=150u
meas tran idd_600 avg i(vdd) from=130u to=150u
meas tran vref_1000 avg v(VREF) from=230u to=250u
meas tran idd_1000 avg i(vdd) from=230u to=250u
let vref_600_mv = vref_600 * 1e3
let vref_1000_mv = vref_1000 * 1e3
let idd_600_ua = -idd_600 * 1e6
let idd_1000_ua = -idd_1000 * 1e6
print vref_600_mv vref_1000_mv idd_600_ua idd_1000_ua
.endc
.end
