* blocks: string tap ratio, buffer offset and control levels, settled in each range and disabled
.include ../cells/vildualref.spice

* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd} 250u {vdd} 250.01u 0)
ren ENS EN 1k
vrange RANGES 0 pwl(0 0 150u 0 150.01u {vdd})
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

.tran 20n 270u 0 1u

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
save v(AVDD) v(VREF) v(xdut.xloops.SEL) v(xdut.xloops.IOUT) v(xdut.xloops.EN_O) v(xdut.xloops.ENB)
+ v(xdut.xloops.RNG) v(xdut.xloops.RNGB)
run

* string and buffer, each range settled
let offset = v(VREF) - v(xdut.xloops.SEL)
meas tran sel_600 avg v(xdut.xloops.SEL) from=130u to=150u
meas tran iout_600 avg v(xdut.xloops.IOUT) from=130u to=150u
meas tran offset_600 avg offset from=130u to=150u
meas tran sel_1000 avg v(xdut.xloops.SEL) from=230u to=250u
meas tran iout_1000 avg v(xdut.xloops.IOUT) from=230u to=250u
meas tran offset_1000 avg offset from=230u to=250u
let tap_ratio_600 = sel_600 / iout_600
let tap_ratio_1000 = sel_1000 / iout_1000
let buffer_offset_600_mv = offset_600 * 1e3
let buffer_offset_1000_mv = offset_1000 * 1e3

* control: the sum of the four outputs' distances from their rails in each state,
* the worst of 600 mV, 1000 mV and disabled
let high = v(AVDD)
let error_600 = abs(high - v(xdut.xloops.EN_O)) + abs(v(xdut.xloops.ENB)) + abs(v(xdut.xloops.RNG)) + abs(high - v(xdut.xloops.RNGB))
let error_1000 = abs(high - v(xdut.xloops.EN_O)) + abs(v(xdut.xloops.ENB)) + abs(high - v(xdut.xloops.RNG)) + abs(v(xdut.xloops.RNGB))
let error_off = abs(v(xdut.xloops.EN_O)) + abs(high - v(xdut.xloops.ENB)) + abs(high - v(xdut.xloops.RNG)) + abs(v(xdut.xloops.RNGB))
meas tran worst_600 max error_600 from=130u to=150u
meas tran worst_1000 max error_1000 from=230u to=250u
meas tran worst_off max error_off from=260u to=270u
let control_error_mv = worst_600 * 1e3
if worst_1000 * 1e3 > control_error_mv
  let control_error_mv = worst_1000 * 1e3
end
if worst_off * 1e3 > control_error_mv
  let control_error_mv = worst_off * 1e3
end
print tap_ratio_600 tap_ratio_1000 buffer_offset_600_mv buffer_offset_1000_mv control_error_mv
.endc
.end
