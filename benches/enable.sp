* enable: EN low from 150 us to 200 us, one copy of the IP in each range
.include ../cells/vildualref.spice

* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd} 150u {vdd} 150.01u 0 200u 0 200.01u {vdd})
ren ENS EN 1k

vrange600 RANGE600S 0 0
rrange600 RANGE600S RANGE600 1k
vdd600 AVDD AVDD600 0
xdut600 AVDD600 0 EN RANGE600 VREF600 vildualref
xload600 VREF600 0 cap_cmim w=81.6u l=81.6u

vrange1000 RANGE1000S 0 {vdd}
rrange1000 RANGE1000S RANGE1000 1k
vdd1000 AVDD AVDD1000 0
xdut1000 AVDD1000 0 EN RANGE1000 VREF1000 vildualref
xload1000 VREF1000 0 cap_cmim w=81.6u l=81.6u

* Keep a 200 ns step here. A 1 us step stalled the tail_pulled_up fault 22 us after the
* second rising edge of EN, and a truncation-error tolerance of 1 stalled the cold runs in
* an npn13G2 3 ns into that edge.
.tran 10n 320u 0 200n

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
run
meas tran off_600 avg i(vdd600) from=180u to=200u
meas tran off_1000 avg i(vdd1000) from=180u to=200u
meas tran stage1_600 avg v(xdut600.xloops.STAGE1) from=180u to=200u
meas tran stage1_1000 avg v(xdut1000.xloops.STAGE1) from=180u to=200u
* highest VREF after either rising edge of EN, at 1 us and at 200 us
meas tran first_600 max v(VREF600) from=1u to=150u
meas tran first_1000 max v(VREF1000) from=1u to=150u
meas tran peak_600 max v(VREF600) from=200u to=320u
meas tran peak_1000 max v(VREF1000) from=200u to=320u
if first_600 > peak_600
  let peak_600 = first_600
end
if first_1000 > peak_1000
  let peak_1000 = first_1000
end

* VA - VB where the kick's gate falls through 0.4 V for the last time after each
* rising edge of EN, the lower of the two
let split_600 = v(xdut600.xloops.VA) - v(xdut600.xloops.xcore.VB)
let split_1000 = v(xdut1000.xloops.VA) - v(xdut1000.xloops.xcore.VB)
meas tran release_first_600 when v(xdut600.xloops.xstart.SENSE)=0.4 fall=last from=1u to=150u
meas tran release_first_1000 when v(xdut1000.xloops.xstart.SENSE)=0.4 fall=last from=1u to=150u
meas tran release_again_600 when v(xdut600.xloops.xstart.SENSE)=0.4 fall=last from=200u to=320u
meas tran release_again_1000 when v(xdut1000.xloops.xstart.SENSE)=0.4 fall=last from=200u to=320u
meas tran split_first_600 find split_600 at=$&release_first_600
meas tran split_first_1000 find split_1000 at=$&release_first_1000
meas tran split_600_release find split_600 at=$&release_again_600
meas tran split_1000_release find split_1000 at=$&release_again_1000
if split_first_600 < split_600_release
  let split_600_release = split_first_600
end
if split_first_1000 < split_1000_release
  let split_1000_release = split_first_1000
end
let idd_off_600_na = off_600 * 1e9
let idd_off_1000_na = off_1000 * 1e9
let stage1_off_600_mv = stage1_600 * 1e3
let stage1_off_1000_mv = stage1_1000 * 1e3
let vref_peak_600_mv = peak_600 * 1e3
let vref_peak_1000_mv = peak_1000 * 1e3
let release_600_va_vb_mv = split_600_release * 1e3
let release_1000_va_vb_mv = split_1000_release * 1e3
print idd_off_600_na idd_off_1000_na stage1_off_600_mv stage1_off_1000_mv vref_peak_600_mv vref_peak_1000_mv
print release_600_va_vb_mv release_1000_va_vb_mv
.endc
.end
