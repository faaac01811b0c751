* linestep: AVDD 2.4 V to 3.6 V and back with 1 us edges, one copy of the IP in each range
.include ../cells/vildualref.spice

* The steps span the whole supply range at every corner.
vdd AVDD 0 pwl(0 0 10u 2.4 150u 2.4 151u 3.6 250u 3.6 251u 2.4)
ren AVDD EN 1k

rrange600 0 RANGE600 1k
xdut600 AVDD 0 EN RANGE600 VREF600 vildualref
xload600 VREF600 0 cap_cmim w=81.6u l=81.6u

rrange1000 AVDD RANGE1000 1k
xdut1000 AVDD 0 EN RANGE1000 VREF1000 vildualref
xload1000 VREF1000 0 cap_cmim w=81.6u l=81.6u

.tran 10n 350u 0 50n

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* VREF, the voltage across R0, and GATE against AVDD
let vref = v(VREF600)
let ptat = v(xdut600.xloops.xcore.VB) - v(xdut600.xloops.xcore.VQ2)
let gate = v(xdut600.xloops.GATE) - v(AVDD)
wrdata linestep_600.dat vref ptat gate
let vref = v(VREF1000)
let ptat = v(xdut1000.xloops.xcore.VB) - v(xdut1000.xloops.xcore.VQ2)
let gate = v(xdut1000.xloops.GATE) - v(AVDD)
wrdata linestep_1000.dat vref ptat gate
.endc
.end
