* tc: VREF against temperature, both ranges
.include ../cells/vildualref.spice

* Each temperature is a run of its own, as in the vref testbench: EN rises at 1 us, the
* 600 mV range is read from 140 to 150 us, RANGE rises at 150 us and the 1000 mV range is
* read from 240 to 250 us. A DC temperature sweep does not serve (Design failures,
* "Temperature sweep of the whole circuit does not converge"). The temperatures are 10 C
* apart, because at 5 C this testbench, run at ten corners and supplies and again in the
* model bench, took half of CI's simulation time.
* AVDD rises in the first microsecond, before EN, so that the operating point at 0 is
* the one with every node at AVSS (Design failures, "Operating point with AVDD up and EN low")
vdd AVDD 0 pwl(0 0 1u {vdd})
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
vrange RANGES 0 pwl(0 0 150u 0 150.01u {vdd})
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

* KLU as the linear solver: with Sparse, the default, the startup and ramp runs at the
* slow corner and 105 C outlasted signoff's time limit (Design failures, "Start-up and
* ramp runs at the slow corner and 105 C outlasted the time limit").
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VREF) v(xdut.xloops.xcore.VB) v(xdut.xloops.xcore.VQ2)

* results gather in the const plot, which every run's plot can reach
setplot const
let tc_temp = vector(16)
let tc_vref_600 = vector(16)
let tc_ptat_600 = vector(16)
let tc_drift_600 = vector(16)
let tc_vref_1000 = vector(16)
let tc_ptat_1000 = vector(16)
let tc_drift_1000 = vector(16)
let tc_index = 0
foreach temperature -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100 105
  option temp = $temperature
  tran 20n 250u 0 1u
  set tc_plot = $curplot

  * the level, the PTAT voltage across R0 at its end, and how far the level still moved
  * since 20 us earlier
  meas tran vref_600 avg v(VREF) from=140u to=150u
  meas tran early_600 avg v(VREF) from=120u to=130u
  meas tran vb_600 find v(xdut.xloops.xcore.VB) at=150u
  meas tran vq2_600 find v(xdut.xloops.xcore.VQ2) at=150u
  meas tran vref_1000 avg v(VREF) from=240u to=250u
  meas tran early_1000 avg v(VREF) from=220u to=230u
  meas tran vb_1000 find v(xdut.xloops.xcore.VB) at=250u
  meas tran vq2_1000 find v(xdut.xloops.xcore.VQ2) at=250u
  * the table's scale is the temperature each run was made at
  let const.tc_temp[const.tc_index] = $temperature
  let const.tc_vref_600[const.tc_index] = vref_600
  let const.tc_ptat_600[const.tc_index] = vb_600 - vq2_600
  let const.tc_drift_600[const.tc_index] = vref_600 - early_600
  let const.tc_vref_1000[const.tc_index] = vref_1000
  let const.tc_ptat_1000[const.tc_index] = vb_1000 - vq2_1000
  let const.tc_drift_1000[const.tc_index] = vref_1000 - early_1000
  let const.tc_index = const.tc_index + 1
  setplot const
  destroy $tc_plot
end

* one table a range, with the temperature as its scale
setplot new
let temperature = const.tc_temp
setscale temperature
let vref = const.tc_vref_600
let ptat = const.tc_ptat_600
let drift = const.tc_drift_600
wrdata tc_600.dat vref ptat drift
let vref = const.tc_vref_1000
let ptat = const.tc_ptat_1000
let drift = const.tc_drift_1000
wrdata tc_1000.dat vref ptat drift
.endc
.end
