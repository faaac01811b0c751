* toggle: RANGE 0 to 1 at 150 us and back at 250 us
.include ../cells/vildualref.spice

* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
vrange RANGES 0 pwl(0 0 150u 0 150.01u {vdd} 250u {vdd} 250.01u 0)
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

.tran 10n 350u 0 100n

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vref = v(VREF)
let ptat = v(xdut.xloops.xcore.VB) - v(xdut.xloops.xcore.VQ2)
wrdata toggle.dat vref ptat
.endc
.end
