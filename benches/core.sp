* core: PTAT part of the core output in units of kT/q, the core current driving a copy of R1
.include ../cells/vildualref_erramp.spice
.include ../cells/vildualref_startup.spice

.subckt r1_copy A B
xr_1 A n1 B rppd w=1u l=25.9u
xr_2 n1 n2 B rppd w=1u l=25.9u
xr_3 n2 n3 B rppd w=1u l=25.9u
xr_4 n3 n4 B rppd w=1u l=25.9u
xr_5 n4 n5 B rppd w=1u l=25.9u
xr_6 n5 n6 B rppd w=1u l=25.9u
xr_7 n6 n7 B rppd w=1u l=25.9u
xr_8 n7 n8 B rppd w=1u l=25.9u
xr_9 n8 n9 B rppd w=1u l=25.9u
xr_10 n9 n10 B rppd w=1u l=25.9u
xr_11 n10 n11 B rppd w=1u l=25.9u
xr_12 n11 n12 B rppd w=1u l=25.9u
xr_13 n12 n13 B rppd w=1u l=25.9u
xr_14 n13 n14 B rppd w=1u l=25.9u
xr_15 n14 n15 B rppd w=1u l=25.9u
xr_16 n15 n16 B rppd w=1u l=25.9u
xr_17 n16 n17 B rppd w=1u l=25.9u
xr_18 n17 n18 B rppd w=1u l=25.9u
xr_19 n18 n19 B rppd w=1u l=25.9u
xr_20 n19 n20 B rppd w=1u l=25.9u
xr_21 n20 n21 B rppd w=1u l=25.9u
xr_22 n21 n22 B rppd w=1u l=25.9u
xr_23 n22 n23 B rppd w=1u l=25.9u
xr_24 n23 n24 B rppd w=1u l=25.9u
xr_25 n24 n25 B rppd w=1u l=25.9u
xr_26 n25 n26 B rppd w=1u l=25.9u
xr_27 n26 n27 B rppd w=1u l=25.9u
xr_28 n27 n28 B rppd w=1u l=25.9u
xr_29 n28 n29 B rppd w=1u l=25.9u
xr_30 n29 n30 B rppd w=1u l=25.9u
xr_31 n30 B B rppd w=1u l=25.9u
.ends r1_copy

vdd AVDD 0 {vdd}
ven EN 0 pwl(0 0 1u 0 1.01u {vdd})
venb ENB 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xcore AVDD 0 GATE IOUT TAIL STAGE1 VA vildualref_core
xamp AVDD 0 GATE TAIL STAGE1 STAGE2 STAGE2 EN ENB vildualref_erramp
xstart AVDD 0 GATE VA STAGE1 EN ENB HOLD vildualref_startup
xcopy IOUT 0 r1_copy

* kT/q at the run's temperature
bvt VT 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19

.tran 20n 200u

.control
set num_threads=1
run
meas tran vb_v avg v(xcore.VB) from=150u to=200u
meas tran vq2_v avg v(xcore.VQ2) from=150u to=200u
meas tran vt_v avg v(VT) from=150u to=200u
meas tran iout_v avg v(IOUT) from=150u to=200u
let r0_vt = (vb_v - vq2_v) / vt_v
let ptat_vt = (iout_v - vb_v) / vt_v
let r1_r0 = (iout_v - vb_v) / (vb_v - vq2_v)
print ptat_vt r0_vt r1_r0
.endc
.end
