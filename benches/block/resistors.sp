* resistors: R1, R0 and the output string against temperature
.include header.spice
.include cells.spice

* Each resistor sits at its working voltages, so its body effect is the one in the core.
.param va=0.65 ptat=0.054 string=1.0

* R1, 31 units
vr1 R1TOP 0 {va}
xr1_1 R1TOP r1_1 0 rppd w=1u l=25.9u
xr1_2 r1_1 r1_2 0 rppd w=1u l=25.9u
xr1_3 r1_2 r1_3 0 rppd w=1u l=25.9u
xr1_4 r1_3 r1_4 0 rppd w=1u l=25.9u
xr1_5 r1_4 r1_5 0 rppd w=1u l=25.9u
xr1_6 r1_5 r1_6 0 rppd w=1u l=25.9u
xr1_7 r1_6 r1_7 0 rppd w=1u l=25.9u
xr1_8 r1_7 r1_8 0 rppd w=1u l=25.9u
xr1_9 r1_8 r1_9 0 rppd w=1u l=25.9u
xr1_10 r1_9 r1_10 0 rppd w=1u l=25.9u
xr1_11 r1_10 r1_11 0 rppd w=1u l=25.9u
xr1_12 r1_11 r1_12 0 rppd w=1u l=25.9u
xr1_13 r1_12 r1_13 0 rppd w=1u l=25.9u
xr1_14 r1_13 r1_14 0 rppd w=1u l=25.9u
xr1_15 r1_14 r1_15 0 rppd w=1u l=25.9u
xr1_16 r1_15 r1_16 0 rppd w=1u l=25.9u
xr1_17 r1_16 r1_17 0 rppd w=1u l=25.9u
xr1_18 r1_17 r1_18 0 rppd w=1u l=25.9u
xr1_19 r1_18 r1_19 0 rppd w=1u l=25.9u
xr1_20 r1_19 r1_20 0 rppd w=1u l=25.9u
xr1_21 r1_20 r1_21 0 rppd w=1u l=25.9u
xr1_22 r1_21 r1_22 0 rppd w=1u l=25.9u
xr1_23 r1_22 r1_23 0 rppd w=1u l=25.9u
xr1_24 r1_23 r1_24 0 rppd w=1u l=25.9u
xr1_25 r1_24 r1_25 0 rppd w=1u l=25.9u
xr1_26 r1_25 r1_26 0 rppd w=1u l=25.9u
xr1_27 r1_26 r1_27 0 rppd w=1u l=25.9u
xr1_28 r1_27 r1_28 0 rppd w=1u l=25.9u
xr1_29 r1_28 r1_29 0 rppd w=1u l=25.9u
xr1_30 r1_29 r1_30 0 rppd w=1u l=25.9u
xr1_31 r1_30 0 0 rppd w=1u l=25.9u

* R0, 4 units
vr0 R0TOP 0 {va}
vq2 R0BOT 0 {va - ptat}
xr0_1 R0TOP r0_1 0 rppd w=1u l=25.9u
xr0_2 r0_1 r0_2 0 rppd w=1u l=25.9u
xr0_3 r0_2 r0_3 0 rppd w=1u l=25.9u
xr0_4 r0_3 R0BOT 0 rppd w=1u l=25.9u

* string, as drawn
vstring IOUT 0 {string}
vrange RNG 0 0
vrangeb RNGB 0 {vdd}
xstr IOUT 0 SEL RNG RNGB vildualref_string

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 105 5
let r1 = -v(R1TOP) / i(vr1)
let r0 = -(v(R0TOP) - v(R0BOT)) / i(vr0)
let rall = -v(IOUT) / i(vstring)
let rlower = -v(xstr.TAP600) / i(vstring)
wrdata resistors.dat r1 r0 rlower rall
.endc
.end
