* core_loop: amplifier offset and output leg, core in its own loop with IOUT held
.include header.spice
.include cells.spice

* supply and enable, moved together for the supply runs. Those take the other
* two of 2.4, 3.0 and 3.6 V, so the fitted quadratic spans the whole supply range.
.param pick=0 follow=0 lower={vdd > 2.7 ? 2.4 : 3.0} upper={vdd < 3.3 ? 3.6 : 3.0}
vdd AVDD 0 {pick == 1 ? lower : (pick == 2 ? upper : vdd)}
ven EN AVDD 0
venb ENB 0 0

* The core, its amplifier and the start-up circuit, as in the IP. The string
* is left out: IOUT is held at 1.0 V, or follows VA (follow=1) so that the OUT
* leg sees leg A's drain voltage.
xcore AVDD 0 GATE IOUT TAIL STAGE1 VA vildualref_core
xamp AVDD 0 GATE TAIL STAGE1 STAGE2 STAGE2 EN ENB vildualref_erramp
xstart AVDD 0 GATE VA STAGE1 EN ENB HOLD vildualref_startup
viout IOUT HELD 0
vheld HELD FOLLOW {1.0 * (1 - follow)}
efollow FOLLOW 0 VA 0 {follow}

* a 1 TOhm shunt on every node lets the sweeps start at -40 C
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IOUT at 1.0 V
op
dc temp -40 105 5
let iout = i(viout)
let offset = v(VA) - v(xcore.VB)
let avdd = v(AVDD)
wrdata core_held.dat iout offset avdd

* IOUT at VA
alterparam follow=1
reset
op
dc temp -40 105 5
let iout = i(viout)
let va = v(VA)
wrdata core_follow.dat iout va

* IOUT at 1.0 V, AVDD at the other two supplies
alterparam follow=0
alterparam pick=1
reset
op
dc temp -40 105 5
let iout = i(viout)
let avdd = v(AVDD)
wrdata core_supply_lower.dat iout avdd

alterparam pick=2
reset
op
dc temp -40 105 5
let iout = i(viout)
let avdd = v(AVDD)
wrdata core_supply_upper.dat iout avdd
.endc
.end
