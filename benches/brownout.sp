* brownout: AVDD dips to 1.0 V for 20 us, to 0.3 V for 50 us and to 1.6 V for 8 us with EN high, one copy of the IP in each range
.include ../cells/vildualref.spice

* Ramp and settle, then the three dips with 1 us edges. Each recovery is followed by
* at least 151 us at the corner supply, which the post script reads as its window. The
* short dip to 1.6 V winds the core amplifier down without stopping the core.
vdd AVDD 0 pwl(0 0 10u {vdd} 150u {vdd} 151u 1.0 171u 1.0 172u {vdd}
+ 330u {vdd} 331u 0.3 381u 0.3 382u {vdd} 540u {vdd} 541u 1.6 549u 1.6 550u {vdd})
ren AVDD EN 1k

rrange600 0 RANGE600 1k
xdut600 AVDD 0 EN RANGE600 VREF600 vildualref
xload600 VREF600 0 cap_cmim w=81.6u l=81.6u

rrange1000 AVDD RANGE1000 1k
xdut1000 AVDD 0 EN RANGE1000 VREF1000 vildualref
xload1000 VREF1000 0 cap_cmim w=81.6u l=81.6u

* The largest step is 250 ns, four points on each 1 us edge; at 100 ns the slow corner's
* figures were the same and the run took 40 % longer.
.tran 20n 701u 0 250n

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* VREF, the voltage across R0, the kick's gate and the hold
let vref = v(VREF600)
let ptat = v(xdut600.xloops.xcore.VB) - v(xdut600.xloops.xcore.VQ2)
let sense = v(xdut600.xloops.xstart.SENSE)
let hold = v(xdut600.xloops.HOLD)
wrdata brownout_600.dat vref ptat sense hold
let vref = v(VREF1000)
let ptat = v(xdut1000.xloops.xcore.VB) - v(xdut1000.xloops.xcore.VQ2)
let sense = v(xdut1000.xloops.xstart.SENSE)
let hold = v(xdut1000.xloops.HOLD)
wrdata brownout_1000.dat vref ptat sense hold
.endc
.end
