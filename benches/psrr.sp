* psrr: rejection of AVDD ripple at VREF, both ranges
.include ../cells/vildualref.spice

vdd AVDD 0 dc {vdd} ac 1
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
let op_vref_600_mv = v(VREF) * 1e3
let op_split_600_mv = (v(xdut.xloops.VA) - v(xdut.xloops.xcore.VB)) * 1e3
print op_vref_600_mv op_split_600_mv

ac dec 20 100 1meg
wrdata psrr_600.dat v(VREF)
meas ac gain_600_10k find vdb(VREF) at=10k
meas ac gain_600_1k find vdb(VREF) at=1k
meas ac gate_ripple_600_10k find vm(xdut.xloops.GATE) at=10k
let psrr_600_10k_db = -gain_600_10k
let psrr_600_1k_db = -gain_600_1k
print psrr_600_10k_db psrr_600_1k_db

alter vrange dc = $supply
op
let op_vref_1000_mv = v(VREF) * 1e3
let op_split_1000_mv = (v(xdut.xloops.VA) - v(xdut.xloops.xcore.VB)) * 1e3
print op_vref_1000_mv op_split_1000_mv

ac dec 20 100 1meg
wrdata psrr_1000.dat v(VREF)
meas ac gain_1000_10k find vdb(VREF) at=10k
meas ac gain_1000_1k find vdb(VREF) at=1k
meas ac gate_ripple_1000_10k find vm(xdut.xloops.GATE) at=10k
let psrr_1000_10k_db = -gain_1000_10k
let psrr_1000_1k_db = -gain_1000_1k
print psrr_1000_10k_db psrr_1000_1k_db
.endc
.end
