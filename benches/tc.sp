* tc: VREF against temperature, both ranges
.include ../cells/vildualref.spice

vdd AVDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
vrange RANGES 0 0
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(AVDD)
set supply = $&supply
dc temp -40 105 5
wrdata tc_600.dat v(VREF)
alter vrange dc = $supply
dc temp -40 105 5
wrdata tc_1000.dat v(VREF)
.endc
.end
