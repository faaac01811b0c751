* core_loop: amplifier offset and output leg, core in its own loop with IOUT held
.include header.spice
.include cells.spice

* supply and enable, stepped together for the supply runs. The steps go up from
* 2.4 V and 3.0 V and down from 3.6 V, so every run stays in the supply range.
.param step=0 follow=0 inward={vdd > 3.01 ? -1 : 1}
vdd AVDD 0 {vdd + inward * step}
ven EN AVDD 0
venb ENB 0 0

* The core, its amplifier and the start-up circuit, as in the IP. The string
* is left out: IOUT is held at 1.0 V, or follows VA (follow=1) so that the OUT
* leg sees leg A's drain voltage.
xcore AVDD 0 GATE IOUT TAIL STAGE1 VA vildualref_core
xamp AVDD 0 GATE TAIL STAGE1 STAGE2 STAGE2 EN ENB vildualref_erramp
xstart AVDD 0 GATE VA EN ENB vildualref_startup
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

* IOUT at 1.0 V, AVDD 0.3 V and 0.6 V nearer 3.0 V
alterparam follow=0
alterparam step=0.3
reset
op
dc temp -40 105 5
let iout = i(viout)
let avdd = v(AVDD)
wrdata core_supply_near.dat iout avdd

alterparam step=0.6
reset
op
dc temp -40 105 5
let iout = i(viout)
let avdd = v(AVDD)
wrdata core_supply_far.dat iout avdd
.endc
.end
