* startup: AVDD ramped 0 to 2.4 V in 10 us, one copy of the IP in each range
.include ../cells/vildualref.spice

* The ramp ends at 2.4 V at every corner, as the start-up row asks.
vdd AVDD 0 pwl(0 0 10u 2.4)
ren AVDD EN 1k

rrange600 0 RANGE600 1k
xdut600 AVDD 0 EN RANGE600 VREF600 vildualref
xload600 VREF600 0 cap_cmim w=81.6u l=81.6u

rrange1000 AVDD RANGE1000 1k
xdut1000 AVDD 0 EN RANGE1000 VREF1000 vildualref
xload1000 VREF1000 0 cap_cmim w=81.6u l=81.6u

.tran 20n 300u 0 100n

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
wrdata startup_600.dat vref ptat
let vref = v(VREF1000)
let ptat = v(xdut1000.xloops.xcore.VB) - v(xdut1000.xloops.xcore.VQ2)
wrdata startup_1000.dat vref ptat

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

* highest VREF over the whole run
meas tran peak_600 max v(VREF600)
meas tran peak_1000 max v(VREF1000)

* lowest voltage on any of the start-up's internal nodes
let node_min_600 = vecmin(v(xdut600.xloops.xstart.AVDDW))
let node_min_1000 = vecmin(v(xdut1000.xloops.xstart.AVDDW))
foreach node WEAK WMID SENSE QC WSW LATCHS KOFF UNREG TMR
  let low_600 = vecmin(v(xdut600.xloops.xstart.$node))
  let low_1000 = vecmin(v(xdut1000.xloops.xstart.$node))
  if low_600 < node_min_600
    let node_min_600 = low_600
  end
  if low_1000 < node_min_1000
    let node_min_1000 = low_1000
  end
end

let release_600_va_vb_mv = split_600_release * 1e3
let release_1000_va_vb_mv = split_1000_release * 1e3
let gate_avdd_600_min_v = gate_600_lowest
let gate_avdd_1000_min_v = gate_1000_lowest
let startup_peak_600_mv = peak_600 * 1e3
let startup_peak_1000_mv = peak_1000 * 1e3
let startup_node_min_600_v = node_min_600
let startup_node_min_1000_v = node_min_1000
print release_600_va_vb_mv release_1000_va_vb_mv gate_avdd_600_min_v gate_avdd_1000_min_v
print startup_peak_600_mv startup_peak_1000_mv startup_node_min_600_v startup_node_min_1000_v
.endc
.end
