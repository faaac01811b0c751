* model_vref: the compiled Verilog-A model against temperature, both ranges
.include header.spice
.include model_card.spice

vdd AVDD 0 {vdd}
ven EN 0 {vdd}
vrange RANGE 0 0
ndut AVDD 0 EN RANGE VREF vildualref_fit
xload VREF 0 cap_cmim w=81.6u l=81.6u

.control
pre_osdi vildualref.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(AVDD)
set supply = $&supply
dc temp -40 105 5
let vref = v(VREF)
wrdata model_600.dat vref

alter vrange dc = $supply
op
dc temp -40 105 5
let vref = v(VREF)
wrdata model_1000.dat vref
.endc
.end
