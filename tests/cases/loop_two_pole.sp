Two-pole loops of known phase margin for the loop measurement
* Two copies of one loop that differ only in the second pole. Each stage
* is a VCCS into R||C, and the load resistor on the y side of the break
* sets part of the second pole, so a formula that ignores loading is wrong.
.param gm1=1e-3 r1=1e6 c1=160e-12 gm2=1e-3 r2=2e3 rl=2e3
.param c2_pm45=226e-12 c2_pm76=41e-12

* loop pm45
vloop_pm45 pm45_y pm45_x dc 0 ac 0
iloop_pm45 0 pm45_x dc 0 ac 0
g1_pm45 pm45_a 0 pm45_y 0 {gm1}
r1_pm45 pm45_a 0 {r1}
c1_pm45 pm45_a 0 {c1}
g2_pm45 0 pm45_x pm45_a 0 {gm2}
r2_pm45 pm45_x 0 {r2}
c2_pm45 pm45_x 0 {c2_pm45}
rl_pm45 pm45_y 0 {rl}

* loop pm76
vloop_pm76 pm76_y pm76_x dc 0 ac 0
iloop_pm76 0 pm76_x dc 0 ac 0
g1_pm76 pm76_a 0 pm76_y 0 {gm1}
r1_pm76 pm76_a 0 {r1}
c1_pm76 pm76_a 0 {c1}
g2_pm76 0 pm76_x pm76_a 0 {gm2}
r2_pm76 pm76_x 0 {r2}
c2_pm76 pm76_x 0 {c2_pm76}
rl_pm76 pm76_y 0 {rl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter @vloop_pm45[acmag]=1
ac dec 50 1 1e9
wrdata loop_pm45_v.dat v(pm45_x) v(pm45_y) i(vloop_pm45)
alter @vloop_pm45[acmag]=0
alter @iloop_pm45[acmag]=1
ac dec 50 1 1e9
wrdata loop_pm45_i.dat v(pm45_x) v(pm45_y) i(vloop_pm45)
alter @iloop_pm45[acmag]=0

alter @vloop_pm76[acmag]=1
ac dec 50 1 1e9
wrdata loop_pm76_v.dat v(pm76_x) v(pm76_y) i(vloop_pm76)
alter @vloop_pm76[acmag]=0
alter @iloop_pm76[acmag]=1
ac dec 50 1 1e9
wrdata loop_pm76_i.dat v(pm76_x) v(pm76_y) i(vloop_pm76)
alter @iloop_pm76[acmag]=0
.endc
.end
