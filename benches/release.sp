* release: VA - VB where the start-up kick lets go after EN rises, 600 mV range
.include ../cells/vildualref.spice

* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
vrange RANGES 0 0
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

* the enable testbench's step, which its cold runs needed
.tran 10n 100u 0 200n

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
run
let split = v(xdut.xloops.VA) - v(xdut.xloops.xcore.VB)
meas tran release when v(xdut.xloops.xstart.SENSE)=0.4 fall=last from=1u to=100u
meas tran split_release find split at=$&release
let release_va_vb_mv = split_release * 1e3
print release_va_vb_mv
.endc
.end
