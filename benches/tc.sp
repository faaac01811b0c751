* tc: VREF against temperature, both ranges
.include ../cells/vildualref.spice

vdd AVDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
vrange RANGES 0 0
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

* ngspice solves each sweep's first point from scratch, and there the start-up's
* timer can come out half charged with the hold closed. The sweeps start one step
* early at -45 C, and the measurement drops that point. A 100 GOhm shunt on every
* node lets the sweep converge.
.options rshunt=1e11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(AVDD)
set supply = $&supply
dc temp -45 105 5
let vref = v(VREF)
let ptat = v(xdut.xloops.xcore.VB) - v(xdut.xloops.xcore.VQ2)
wrdata tc_600.dat vref ptat

alter vrange dc = $supply
dc temp -45 105 5
let vref = v(VREF)
let ptat = v(xdut.xloops.xcore.VB) - v(xdut.xloops.xcore.VQ2)
wrdata tc_1000.dat vref ptat
.endc
.end
