* startup: AVDD ramped 0 to 2.4 V in 10 us, one copy of the IP in each range
.include ../cells/vildualref.spice

* The ramp ends at 2.4 V at every corner, as the start-up row asks.
vdd AVDD 0 pwl(0 0 10u {2.4 + 0})
ren AVDD EN 1k

rrange600 0 RANGE600 1k
xdut600 AVDD 0 EN RANGE600 VREF600 vildualref
xload600 VREF600 0 cap_cmim w=81.6u l=81.6u

rrange1000 AVDD RANGE1000 1k
xdut1000 AVDD 0 EN RANGE1000 VREF1000 vildualref
xload1000 VREF1000 0 cap_cmim w=81.6u l=81.6u

.tran 20n 300u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vref = v(VREF600)
wrdata startup_600.dat vref
let vref = v(VREF1000)
wrdata startup_1000.dat vref

* kick release, taken where the kick's gate falls through 0.4 V for the last time
let split_600 = v(xdut600.xloops.VA) - v(xdut600.xloops.xcore.VB)
let split_1000 = v(xdut1000.xloops.VA) - v(xdut1000.xloops.xcore.VB)
meas tran release_600 when v(xdut600.xloops.xstart.SENSE)=0.4 fall=last
meas tran release_1000 when v(xdut1000.xloops.xstart.SENSE)=0.4 fall=last
meas tran split_600_release find split_600 at=$&release_600
meas tran split_1000_release find split_1000 at=$&release_1000

* lowest GATE against AVDD
let headroom_600 = v(xdut600.xloops.GATE) - v(AVDD)
let headroom_1000 = v(xdut1000.xloops.GATE) - v(AVDD)
meas tran gate_600_lowest min headroom_600
meas tran gate_1000_lowest min headroom_1000

let release_600_va_vb_mv = split_600_release * 1e3
let release_1000_va_vb_mv = split_1000_release * 1e3
let gate_avdd_600_min_v = gate_600_lowest
let gate_avdd_1000_min_v = gate_1000_lowest
print release_600_va_vb_mv release_1000_va_vb_mv gate_avdd_600_min_v gate_avdd_1000_min_v
.endc
.end
