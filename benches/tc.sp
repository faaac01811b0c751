* tc: VREF against temperature, both ranges
.include ../cells/vildualref.spice

vdd AVDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k
vrange RANGES 0 0
rrange RANGES RANGE 1k
xdut AVDD 0 EN RANGE VREF vildualref
xload VREF 0 cap_cmim w=81.6u l=81.6u

* Each sweep starts from scratch at -40 C, where the start-up's latch and timer also
* have a balanced, unstable DC solution with the kick half on and the hold closed.
* The nodesets start the solver at the running state, and a 100 GOhm shunt and a
* gmin of 10 pS on every node let it converge there (with 1 TOhm and 1 pS alone,
* the sweep settled in the wrong state at slow and at fast).
.options rshunt=1e11 gmin=1e-11
.nodeset v(xdut.xloops.VA)=0.65 v(xdut.xloops.xcore.VB)=0.65 v(xdut.xloops.xcore.VQ2)=0.6
+ v(xdut.xloops.GATE)={vdd-0.8} v(xdut.xloops.xstart.SENSE)=0 v(xdut.xloops.xstart.KOFF)={vdd}
+ v(xdut.xloops.xstart.TMR)={vdd} v(xdut.xloops.HOLD)=0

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
