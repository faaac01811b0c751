* tc: VREF against temperature, both ranges
.include ../cells/vildualref.spice

vdd AVDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
vrange RANGES 0 0
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

* The sweep starts from scratch at -40 C. A 100 GOhm shunt on every node lets it
* converge with the start-up's timer, which floats while the core is off during
* gmin stepping. With 1 TOhm the 1000 mV sweep at tt settled in the zero state.
.options rshunt=1e11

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
wrdata tc_600.dat vref ptat

alter vrange dc = $supply
dc temp -40 105 5
let vref = v(VREF)
let ptat = v(xdut.xloops.xcore.VB) - v(xdut.xloops.xcore.VQ2)
wrdata tc_1000.dat vref ptat
.endc
.end
