* vildualref_core: Banba core, matched mirror legs and the error amplifier's input stage
.subckt vildualref_core AVDD AVSS GATE IOUT TAIL STAGE1 VA

* mirror legs A, B and OUT
* equal L in all three so the loop corrects their output conductance together
xmpa VA GATE AVDD AVDD sg13_hv_pmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 400 um2, 4.8 uA leg
xmpb VB GATE AVDD AVDD sg13_hv_pmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 400 um2, 4.8 uA leg
xmpo IOUT GATE AVDD AVDD sg13_hv_pmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ same as the legs it copies

* CTAT legs
xr1a VA AVSS AVSS rppd w=1u l=780u $ R1 = 7.5 R0, from the core TC sweep
xr1b VB AVSS AVSS rppd w=1u l=780u $ R1 = 7.5 R0, from the core TC sweep

* PTAT resistor
xr0 VB VQ2 AVSS rppd w=1u l=103.8u $ 27 kOhm, 2 uA of PTAT current

* input pair, own n-well on TAIL
xmia STAGE1 VA TAIL TAIL sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 400 um2, 0.23 mV VTH sigma
xmib LOADG VB TAIL TAIL sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 400 um2, 0.23 mV VTH sigma

* NMOS load
xmla STAGE1 LOADG AVSS AVSS sg13_hv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 400 um2, moderate inversion
xmlb LOADG LOADG AVSS AVSS sg13_hv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 400 um2, moderate inversion

* Q1, eight separate devices so each draws its own Is
xq1_1 VA VA AVSS AVSS npn13G2
xq1_2 VA VA AVSS AVSS npn13G2
xq1_3 VA VA AVSS AVSS npn13G2
xq1_4 VA VA AVSS AVSS npn13G2
xq1_5 VA VA AVSS AVSS npn13G2
xq1_6 VA VA AVSS AVSS npn13G2
xq1_7 VA VA AVSS AVSS npn13G2
xq1_8 VA VA AVSS AVSS npn13G2

* Q2, 64 separate devices
xq2_1 VQ2 VQ2 AVSS AVSS npn13G2
xq2_2 VQ2 VQ2 AVSS AVSS npn13G2
xq2_3 VQ2 VQ2 AVSS AVSS npn13G2
xq2_4 VQ2 VQ2 AVSS AVSS npn13G2
xq2_5 VQ2 VQ2 AVSS AVSS npn13G2
xq2_6 VQ2 VQ2 AVSS AVSS npn13G2
xq2_7 VQ2 VQ2 AVSS AVSS npn13G2
xq2_8 VQ2 VQ2 AVSS AVSS npn13G2
xq2_9 VQ2 VQ2 AVSS AVSS npn13G2
xq2_10 VQ2 VQ2 AVSS AVSS npn13G2
xq2_11 VQ2 VQ2 AVSS AVSS npn13G2
xq2_12 VQ2 VQ2 AVSS AVSS npn13G2
xq2_13 VQ2 VQ2 AVSS AVSS npn13G2
xq2_14 VQ2 VQ2 AVSS AVSS npn13G2
xq2_15 VQ2 VQ2 AVSS AVSS npn13G2
xq2_16 VQ2 VQ2 AVSS AVSS npn13G2
xq2_17 VQ2 VQ2 AVSS AVSS npn13G2
xq2_18 VQ2 VQ2 AVSS AVSS npn13G2
xq2_19 VQ2 VQ2 AVSS AVSS npn13G2
xq2_20 VQ2 VQ2 AVSS AVSS npn13G2
xq2_21 VQ2 VQ2 AVSS AVSS npn13G2
xq2_22 VQ2 VQ2 AVSS AVSS npn13G2
xq2_23 VQ2 VQ2 AVSS AVSS npn13G2
xq2_24 VQ2 VQ2 AVSS AVSS npn13G2
xq2_25 VQ2 VQ2 AVSS AVSS npn13G2
xq2_26 VQ2 VQ2 AVSS AVSS npn13G2
xq2_27 VQ2 VQ2 AVSS AVSS npn13G2
xq2_28 VQ2 VQ2 AVSS AVSS npn13G2
xq2_29 VQ2 VQ2 AVSS AVSS npn13G2
xq2_30 VQ2 VQ2 AVSS AVSS npn13G2
xq2_31 VQ2 VQ2 AVSS AVSS npn13G2
xq2_32 VQ2 VQ2 AVSS AVSS npn13G2
xq2_33 VQ2 VQ2 AVSS AVSS npn13G2
xq2_34 VQ2 VQ2 AVSS AVSS npn13G2
xq2_35 VQ2 VQ2 AVSS AVSS npn13G2
xq2_36 VQ2 VQ2 AVSS AVSS npn13G2
xq2_37 VQ2 VQ2 AVSS AVSS npn13G2
xq2_38 VQ2 VQ2 AVSS AVSS npn13G2
xq2_39 VQ2 VQ2 AVSS AVSS npn13G2
xq2_40 VQ2 VQ2 AVSS AVSS npn13G2
xq2_41 VQ2 VQ2 AVSS AVSS npn13G2
xq2_42 VQ2 VQ2 AVSS AVSS npn13G2
xq2_43 VQ2 VQ2 AVSS AVSS npn13G2
xq2_44 VQ2 VQ2 AVSS AVSS npn13G2
xq2_45 VQ2 VQ2 AVSS AVSS npn13G2
xq2_46 VQ2 VQ2 AVSS AVSS npn13G2
xq2_47 VQ2 VQ2 AVSS AVSS npn13G2
xq2_48 VQ2 VQ2 AVSS AVSS npn13G2
xq2_49 VQ2 VQ2 AVSS AVSS npn13G2
xq2_50 VQ2 VQ2 AVSS AVSS npn13G2
xq2_51 VQ2 VQ2 AVSS AVSS npn13G2
xq2_52 VQ2 VQ2 AVSS AVSS npn13G2
xq2_53 VQ2 VQ2 AVSS AVSS npn13G2
xq2_54 VQ2 VQ2 AVSS AVSS npn13G2
xq2_55 VQ2 VQ2 AVSS AVSS npn13G2
xq2_56 VQ2 VQ2 AVSS AVSS npn13G2
xq2_57 VQ2 VQ2 AVSS AVSS npn13G2
xq2_58 VQ2 VQ2 AVSS AVSS npn13G2
xq2_59 VQ2 VQ2 AVSS AVSS npn13G2
xq2_60 VQ2 VQ2 AVSS AVSS npn13G2
xq2_61 VQ2 VQ2 AVSS AVSS npn13G2
xq2_62 VQ2 VQ2 AVSS AVSS npn13G2
xq2_63 VQ2 VQ2 AVSS AVSS npn13G2
xq2_64 VQ2 VQ2 AVSS AVSS npn13G2
.ends vildualref_core
