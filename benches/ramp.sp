* ramp: AVDD ramped 0 to 2.4 V in 1 ms, one copy of the IP in each range
.include ../cells/vildualref.spice

* The ramp ends at 2.4 V at every corner, the slowest supply the IP must start on.
vdd AVDD 0 pwl(0 0 1m 2.4)
ren AVDD EN 1k

rrange600 0 RANGE600 1k
xdut600 AVDD 0 EN RANGE600 VREF600 vildualref
xload600 VREF600 0 cap_cmim w=81.6u l=81.6u

rrange1000 AVDD RANGE1000 1k
xdut1000 AVDD 0 EN RANGE1000 VREF1000 vildualref
xload1000 VREF1000 0 cap_cmim w=81.6u l=81.6u

* The largest step is 250 ns. At 100 ns the run took twice as long, and the highest VREF
* at slow and 105 C read 627.3 mV instead of 628.4 mV.
.tran 20n 1.2m 0 250n

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* VREF, and the voltage across R0 that tells the measurement whether the core runs
let vref = v(VREF600)
let ptat = v(xdut600.xloops.xcore.VB) - v(xdut600.xloops.xcore.VQ2)
wrdata ramp_600.dat vref ptat
let vref = v(VREF1000)
let ptat = v(xdut1000.xloops.xcore.VB) - v(xdut1000.xloops.xcore.VQ2)
wrdata ramp_1000.dat vref ptat
.endc
.end
