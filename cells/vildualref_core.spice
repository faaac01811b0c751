* vildualref_core: Banba core, matched mirror legs and the error amplifier's input stage
.subckt vildualref_core AVDD AVSS GATE IOUT TAIL STAGE1 VA

* mirror legs A, B and OUT
* equal L in all three so the loop corrects their output conductance together
xmpa VA GATE AVDD AVDD sg13_hv_pmos w=200u l=8u ng=10 as=44p ad=38p ps=244.4u pd=203.8u $ 1600 um2, 4.8 uA leg
xmpb VB GATE AVDD AVDD sg13_hv_pmos w=200u l=8u ng=10 as=44p ad=38p ps=244.4u pd=203.8u $ 1600 um2, 4.8 uA leg
xmpo IOUT GATE AVDD AVDD sg13_hv_pmos w=200u l=8u ng=10 as=44p ad=38p ps=244.4u pd=203.8u $ same as the legs it copies

* CTAT and PTAT resistors, in 25.9 um unit segments
* R1/R0 = 31/4 from the core TC sweep; the units keep the ratio in layout
xr1a_1 VA r1a_1 AVSS rppd w=1u l=25.9u $ R1, 31 units
xr1a_2 r1a_1 r1a_2 AVSS rppd w=1u l=25.9u
xr1a_3 r1a_2 r1a_3 AVSS rppd w=1u l=25.9u
xr1a_4 r1a_3 r1a_4 AVSS rppd w=1u l=25.9u
xr1a_5 r1a_4 r1a_5 AVSS rppd w=1u l=25.9u
xr1a_6 r1a_5 r1a_6 AVSS rppd w=1u l=25.9u
xr1a_7 r1a_6 r1a_7 AVSS rppd w=1u l=25.9u
xr1a_8 r1a_7 r1a_8 AVSS rppd w=1u l=25.9u
xr1a_9 r1a_8 r1a_9 AVSS rppd w=1u l=25.9u
xr1a_10 r1a_9 r1a_10 AVSS rppd w=1u l=25.9u
xr1a_11 r1a_10 r1a_11 AVSS rppd w=1u l=25.9u
xr1a_12 r1a_11 r1a_12 AVSS rppd w=1u l=25.9u
xr1a_13 r1a_12 r1a_13 AVSS rppd w=1u l=25.9u
xr1a_14 r1a_13 r1a_14 AVSS rppd w=1u l=25.9u
xr1a_15 r1a_14 r1a_15 AVSS rppd w=1u l=25.9u
xr1a_16 r1a_15 r1a_16 AVSS rppd w=1u l=25.9u
xr1a_17 r1a_16 r1a_17 AVSS rppd w=1u l=25.9u
xr1a_18 r1a_17 r1a_18 AVSS rppd w=1u l=25.9u
xr1a_19 r1a_18 r1a_19 AVSS rppd w=1u l=25.9u
xr1a_20 r1a_19 r1a_20 AVSS rppd w=1u l=25.9u
xr1a_21 r1a_20 r1a_21 AVSS rppd w=1u l=25.9u
xr1a_22 r1a_21 r1a_22 AVSS rppd w=1u l=25.9u
xr1a_23 r1a_22 r1a_23 AVSS rppd w=1u l=25.9u
xr1a_24 r1a_23 r1a_24 AVSS rppd w=1u l=25.9u
xr1a_25 r1a_24 r1a_25 AVSS rppd w=1u l=25.9u
xr1a_26 r1a_25 r1a_26 AVSS rppd w=1u l=25.9u
xr1a_27 r1a_26 r1a_27 AVSS rppd w=1u l=25.9u
xr1a_28 r1a_27 r1a_28 AVSS rppd w=1u l=25.9u
xr1a_29 r1a_28 r1a_29 AVSS rppd w=1u l=25.9u
xr1a_30 r1a_29 r1a_30 AVSS rppd w=1u l=25.9u
xr1a_31 r1a_30 AVSS AVSS rppd w=1u l=25.9u

xr1b_1 VB r1b_1 AVSS rppd w=1u l=25.9u $ R1, 31 units
xr1b_2 r1b_1 r1b_2 AVSS rppd w=1u l=25.9u
xr1b_3 r1b_2 r1b_3 AVSS rppd w=1u l=25.9u
xr1b_4 r1b_3 r1b_4 AVSS rppd w=1u l=25.9u
xr1b_5 r1b_4 r1b_5 AVSS rppd w=1u l=25.9u
xr1b_6 r1b_5 r1b_6 AVSS rppd w=1u l=25.9u
xr1b_7 r1b_6 r1b_7 AVSS rppd w=1u l=25.9u
xr1b_8 r1b_7 r1b_8 AVSS rppd w=1u l=25.9u
xr1b_9 r1b_8 r1b_9 AVSS rppd w=1u l=25.9u
xr1b_10 r1b_9 r1b_10 AVSS rppd w=1u l=25.9u
xr1b_11 r1b_10 r1b_11 AVSS rppd w=1u l=25.9u
xr1b_12 r1b_11 r1b_12 AVSS rppd w=1u l=25.9u
xr1b_13 r1b_12 r1b_13 AVSS rppd w=1u l=25.9u
xr1b_14 r1b_13 r1b_14 AVSS rppd w=1u l=25.9u
xr1b_15 r1b_14 r1b_15 AVSS rppd w=1u l=25.9u
xr1b_16 r1b_15 r1b_16 AVSS rppd w=1u l=25.9u
xr1b_17 r1b_16 r1b_17 AVSS rppd w=1u l=25.9u
xr1b_18 r1b_17 r1b_18 AVSS rppd w=1u l=25.9u
xr1b_19 r1b_18 r1b_19 AVSS rppd w=1u l=25.9u
xr1b_20 r1b_19 r1b_20 AVSS rppd w=1u l=25.9u
xr1b_21 r1b_20 r1b_21 AVSS rppd w=1u l=25.9u
xr1b_22 r1b_21 r1b_22 AVSS rppd w=1u l=25.9u
xr1b_23 r1b_22 r1b_23 AVSS rppd w=1u l=25.9u
xr1b_24 r1b_23 r1b_24 AVSS rppd w=1u l=25.9u
xr1b_25 r1b_24 r1b_25 AVSS rppd w=1u l=25.9u
xr1b_26 r1b_25 r1b_26 AVSS rppd w=1u l=25.9u
xr1b_27 r1b_26 r1b_27 AVSS rppd w=1u l=25.9u
xr1b_28 r1b_27 r1b_28 AVSS rppd w=1u l=25.9u
xr1b_29 r1b_28 r1b_29 AVSS rppd w=1u l=25.9u
xr1b_30 r1b_29 r1b_30 AVSS rppd w=1u l=25.9u
xr1b_31 r1b_30 AVSS AVSS rppd w=1u l=25.9u

xr0_1 VB r0_1 AVSS rppd w=1u l=25.9u $ R0, 4 units, 2 uA of PTAT current
xr0_2 r0_1 r0_2 AVSS rppd w=1u l=25.9u
xr0_3 r0_2 r0_3 AVSS rppd w=1u l=25.9u
xr0_4 r0_3 VQ2 AVSS rppd w=1u l=25.9u

* input pair, own n-well on TAIL
xmia STAGE1 VA TAIL TAIL sg13_hv_pmos w=160u l=10u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ 1600 um2, weak inversion
xmib LOADG VB TAIL TAIL sg13_hv_pmos w=160u l=10u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ 1600 um2, weak inversion

* NMOS load
* Each load's drains are the outer strips of two diffusions, its source the strip between its fingers.
xmla STAGE1 LOADG AVSS AVSS sg13_hv_nmos w=30u l=30u ng=2 as=5.7p ad=10.2p ps=30.76u pd=61.36u $ 900 um2, gm below the pair's
xmlb LOADG LOADG AVSS AVSS sg13_hv_nmos w=30u l=30u ng=2 as=5.7p ad=10.2p ps=30.76u pd=61.36u $ 900 um2, gm below the pair's

* Q1, sixteen separate devices so each draws its own Is
xq1_1 VA VA AVSS AVSS npn13G2
xq1_2 VA VA AVSS AVSS npn13G2
xq1_3 VA VA AVSS AVSS npn13G2
xq1_4 VA VA AVSS AVSS npn13G2
xq1_5 VA VA AVSS AVSS npn13G2
xq1_6 VA VA AVSS AVSS npn13G2
xq1_7 VA VA AVSS AVSS npn13G2
xq1_8 VA VA AVSS AVSS npn13G2
xq1_9 VA VA AVSS AVSS npn13G2
xq1_10 VA VA AVSS AVSS npn13G2
xq1_11 VA VA AVSS AVSS npn13G2
xq1_12 VA VA AVSS AVSS npn13G2
xq1_13 VA VA AVSS AVSS npn13G2
xq1_14 VA VA AVSS AVSS npn13G2
xq1_15 VA VA AVSS AVSS npn13G2
xq1_16 VA VA AVSS AVSS npn13G2

* Q2, 128 separate devices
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
xq2_65 VQ2 VQ2 AVSS AVSS npn13G2
xq2_66 VQ2 VQ2 AVSS AVSS npn13G2
xq2_67 VQ2 VQ2 AVSS AVSS npn13G2
xq2_68 VQ2 VQ2 AVSS AVSS npn13G2
xq2_69 VQ2 VQ2 AVSS AVSS npn13G2
xq2_70 VQ2 VQ2 AVSS AVSS npn13G2
xq2_71 VQ2 VQ2 AVSS AVSS npn13G2
xq2_72 VQ2 VQ2 AVSS AVSS npn13G2
xq2_73 VQ2 VQ2 AVSS AVSS npn13G2
xq2_74 VQ2 VQ2 AVSS AVSS npn13G2
xq2_75 VQ2 VQ2 AVSS AVSS npn13G2
xq2_76 VQ2 VQ2 AVSS AVSS npn13G2
xq2_77 VQ2 VQ2 AVSS AVSS npn13G2
xq2_78 VQ2 VQ2 AVSS AVSS npn13G2
xq2_79 VQ2 VQ2 AVSS AVSS npn13G2
xq2_80 VQ2 VQ2 AVSS AVSS npn13G2
xq2_81 VQ2 VQ2 AVSS AVSS npn13G2
xq2_82 VQ2 VQ2 AVSS AVSS npn13G2
xq2_83 VQ2 VQ2 AVSS AVSS npn13G2
xq2_84 VQ2 VQ2 AVSS AVSS npn13G2
xq2_85 VQ2 VQ2 AVSS AVSS npn13G2
xq2_86 VQ2 VQ2 AVSS AVSS npn13G2
xq2_87 VQ2 VQ2 AVSS AVSS npn13G2
xq2_88 VQ2 VQ2 AVSS AVSS npn13G2
xq2_89 VQ2 VQ2 AVSS AVSS npn13G2
xq2_90 VQ2 VQ2 AVSS AVSS npn13G2
xq2_91 VQ2 VQ2 AVSS AVSS npn13G2
xq2_92 VQ2 VQ2 AVSS AVSS npn13G2
xq2_93 VQ2 VQ2 AVSS AVSS npn13G2
xq2_94 VQ2 VQ2 AVSS AVSS npn13G2
xq2_95 VQ2 VQ2 AVSS AVSS npn13G2
xq2_96 VQ2 VQ2 AVSS AVSS npn13G2
xq2_97 VQ2 VQ2 AVSS AVSS npn13G2
xq2_98 VQ2 VQ2 AVSS AVSS npn13G2
xq2_99 VQ2 VQ2 AVSS AVSS npn13G2
xq2_100 VQ2 VQ2 AVSS AVSS npn13G2
xq2_101 VQ2 VQ2 AVSS AVSS npn13G2
xq2_102 VQ2 VQ2 AVSS AVSS npn13G2
xq2_103 VQ2 VQ2 AVSS AVSS npn13G2
xq2_104 VQ2 VQ2 AVSS AVSS npn13G2
xq2_105 VQ2 VQ2 AVSS AVSS npn13G2
xq2_106 VQ2 VQ2 AVSS AVSS npn13G2
xq2_107 VQ2 VQ2 AVSS AVSS npn13G2
xq2_108 VQ2 VQ2 AVSS AVSS npn13G2
xq2_109 VQ2 VQ2 AVSS AVSS npn13G2
xq2_110 VQ2 VQ2 AVSS AVSS npn13G2
xq2_111 VQ2 VQ2 AVSS AVSS npn13G2
xq2_112 VQ2 VQ2 AVSS AVSS npn13G2
xq2_113 VQ2 VQ2 AVSS AVSS npn13G2
xq2_114 VQ2 VQ2 AVSS AVSS npn13G2
xq2_115 VQ2 VQ2 AVSS AVSS npn13G2
xq2_116 VQ2 VQ2 AVSS AVSS npn13G2
xq2_117 VQ2 VQ2 AVSS AVSS npn13G2
xq2_118 VQ2 VQ2 AVSS AVSS npn13G2
xq2_119 VQ2 VQ2 AVSS AVSS npn13G2
xq2_120 VQ2 VQ2 AVSS AVSS npn13G2
xq2_121 VQ2 VQ2 AVSS AVSS npn13G2
xq2_122 VQ2 VQ2 AVSS AVSS npn13G2
xq2_123 VQ2 VQ2 AVSS AVSS npn13G2
xq2_124 VQ2 VQ2 AVSS AVSS npn13G2
xq2_125 VQ2 VQ2 AVSS AVSS npn13G2
xq2_126 VQ2 VQ2 AVSS AVSS npn13G2
xq2_127 VQ2 VQ2 AVSS AVSS npn13G2
xq2_128 VQ2 VQ2 AVSS AVSS npn13G2
.ends vildualref_core
