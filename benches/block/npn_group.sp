* npn_group: one group of eight npn13G2 at the PTAT current, VBE against temperature
.lib cornerHBT.lib hbt_typ
.param ptat=2u

iptat 0 BASE {ptat}
xq1 BASE BASE 0 0 npn13G2
xq2 BASE BASE 0 0 npn13G2
xq3 BASE BASE 0 0 npn13G2
xq4 BASE BASE 0 0 npn13G2
xq5 BASE BASE 0 0 npn13G2
xq6 BASE BASE 0 0 npn13G2
xq7 BASE BASE 0 0 npn13G2
xq8 BASE BASE 0 0 npn13G2

.control
set num_threads=1
dc temp -40 105 1
meas dc vbe_cold find v(BASE) at=-40
meas dc vbe_room find v(BASE) at=27
meas dc vbe_hot find v(BASE) at=105
let slope = deriv(v(BASE))
meas dc dvbe_dt find slope at=27
let dvbe_dt_mv_per_c = dvbe_dt * 1e3
let ratio_r1_r0 = -dvbe_dt / (8.617333e-5 * ln(8))
print dvbe_dt_mv_per_c ratio_r1_r0
.endc
.end
