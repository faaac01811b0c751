* stability: loop gain of the core loop and of the buffer in each range
.include ../cells/vildualref.spice

vdd AVDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 1k

* 600 mV copy, with the core loop and the buffer loop probed
rrange600 0 RANGE600 1k
xrange600 AVDD 0 EN RANGE600 buffer_600_x buffer_600_y core_x core_y vildualref_loops
xload600 buffer_600_x 0 cap_cmim w=81.6u l=81.6u
vloop_buffer_600 buffer_600_y buffer_600_x dc 0 ac 0
iloop_buffer_600 0 buffer_600_x dc 0 ac 0
vloop_core core_y core_x dc 0 ac 0
iloop_core 0 core_x dc 0 ac 0

* 1000 mV copy, buffer loop probed
rrange1000 AVDD RANGE1000 1k
xrange1000 AVDD 0 EN RANGE1000 buffer_1000_x buffer_1000_y STAGE2_1000 STAGE2_1000 vildualref_loops
xload1000 buffer_1000_x 0 cap_cmim w=81.6u l=81.6u
vloop_buffer_1000 buffer_1000_y buffer_1000_x dc 0 ac 0
iloop_buffer_1000 0 buffer_1000_x dc 0 ac 0

* The operating point of two copies took 17 minutes of gmin stepping at the fast
* corner. A 1 TOhm shunt on every node brings it to seconds and moves no figure.
.options rshunt=1e12

* Start the operating point near the running core, so a core loop with little margin
* still solves instead of stalling in gmin and source stepping. The op_* rows show
* where it landed.
.nodeset v(xrange600.VA)=0.6 v(xrange600.xcore.VB)=0.6 v(xrange600.xcore.VQ2)=0.55 v(xrange600.GATE)={vdd-0.75}
+ v(xrange600.TAIL)=1.35 v(xrange600.STAGE1)=0.8 v(xrange600.xcore.LOADG)=0.8
.nodeset v(xrange1000.VA)=0.6 v(xrange1000.xcore.VB)=0.6 v(xrange1000.xcore.VQ2)=0.55 v(xrange1000.GATE)={vdd-0.75}
+ v(xrange1000.TAIL)=1.35 v(xrange1000.STAGE1)=0.8 v(xrange1000.xcore.LOADG)=0.8

* Replicas of the two tails, for their VDSAT. An extracted block's devices are split
* into fingers and renumbered, so the tails themselves can't be probed. Each replica
* has its tail's size, and ideal sources copy the tail's gate and drain voltages onto
* it, so it loads no node of the circuit.
xamp_tail_replica amp_tail_d amp_tail_g AVDD AVDD sg13_hv_pmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
eamp_tail_g amp_tail_g 0 xrange600.GATE 0 1
eamp_tail_d amp_tail_d 0 xrange600.TAIL 0 1
xbuffer_tail_600_replica buffer_tail_600_d buffer_tail_600_g AVDD AVDD sg13_hv_pmos w=15u l=2u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
ebuffer_tail_600_g buffer_tail_600_g 0 xrange600.xbuf.PBIAS 0 1
ebuffer_tail_600_d buffer_tail_600_d 0 xrange600.xbuf.tail 0 1
xbuffer_tail_1000_replica buffer_tail_1000_d buffer_tail_1000_g AVDD AVDD sg13_hv_pmos w=15u l=2u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
ebuffer_tail_1000_g buffer_tail_1000_g 0 xrange1000.xbuf.PBIAS 0 1
ebuffer_tail_1000_d buffer_tail_1000_d 0 xrange1000.xbuf.tail 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* tail headroom of both amplifiers, VSD - VDSAT
let amp_tail_margin_v = abs(@n.xamp_tail_replica.nsg13_hv_pmos[vds]) - abs(@n.xamp_tail_replica.nsg13_hv_pmos[vdss])
let buffer_tail_600_margin_v = abs(@n.xbuffer_tail_600_replica.nsg13_hv_pmos[vds]) - abs(@n.xbuffer_tail_600_replica.nsg13_hv_pmos[vdss])
let buffer_tail_1000_margin_v = abs(@n.xbuffer_tail_1000_replica.nsg13_hv_pmos[vds]) - abs(@n.xbuffer_tail_1000_replica.nsg13_hv_pmos[vdss])
print amp_tail_margin_v buffer_tail_600_margin_v buffer_tail_1000_margin_v

* the point each loop is linearised around
let op_vref_600_mv = v(buffer_600_x) * 1e3
let op_vref_1000_mv = v(buffer_1000_x) * 1e3
let op_split_600_mv = (v(xrange600.VA) - v(xrange600.xcore.VB)) * 1e3
let op_split_1000_mv = (v(xrange1000.VA) - v(xrange1000.xcore.VB)) * 1e3
print op_vref_600_mv op_vref_1000_mv op_split_600_mv op_split_1000_mv

alter @vloop_core[acmag]=1
ac dec 20 1 1g
wrdata loop_core_v.dat v(core_x) v(core_y) i(vloop_core)
alter @vloop_core[acmag]=0
alter @iloop_core[acmag]=1
ac dec 20 1 1g
wrdata loop_core_i.dat v(core_x) v(core_y) i(vloop_core)
alter @iloop_core[acmag]=0

alter @vloop_buffer_600[acmag]=1
ac dec 20 1 1g
wrdata loop_buffer_600_v.dat v(buffer_600_x) v(buffer_600_y) i(vloop_buffer_600)
alter @vloop_buffer_600[acmag]=0
alter @iloop_buffer_600[acmag]=1
ac dec 20 1 1g
wrdata loop_buffer_600_i.dat v(buffer_600_x) v(buffer_600_y) i(vloop_buffer_600)
alter @iloop_buffer_600[acmag]=0

alter @vloop_buffer_1000[acmag]=1
ac dec 20 1 1g
wrdata loop_buffer_1000_v.dat v(buffer_1000_x) v(buffer_1000_y) i(vloop_buffer_1000)
alter @vloop_buffer_1000[acmag]=0
alter @iloop_buffer_1000[acmag]=1
ac dec 20 1 1g
wrdata loop_buffer_1000_i.dat v(buffer_1000_x) v(buffer_1000_y) i(vloop_buffer_1000)
.endc
.end
