* model_sweep: VREF of the whole circuit against temperature, both ranges
.include header.spice
.include cells.spice
.include top.spice

vdd AVDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
vrange RANGES 0 0
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

* a 1 TOhm shunt on every node lets the sweep start at -40 C
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(AVDD)
set supply = $&supply
dc temp -40 105 5
let vref = v(VREF)
let ptat = v(xdut.xloops.xcore.VB) - v(xdut.xloops.xcore.VQ2)
wrdata sweep_600.dat vref ptat

alter vrange dc = $supply
op
dc temp -40 105 5
let vref = v(VREF)
let ptat = v(xdut.xloops.xcore.VB) - v(xdut.xloops.xcore.VQ2)
wrdata sweep_1000.dat vref ptat
.endc
.end
