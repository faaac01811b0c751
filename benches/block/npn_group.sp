* npn_group: Q1 at the core's PTAT current against temperature
.include header.spice
.include cells.spice

* The core's mirror and amplifier are ideal here: VB follows VA and Q1 gets the
* current that R0 carries into Q2, never less than zero, as a PMOS mirror gives. With
* 100 pA more into Q1 (7e-5 of its current) the loop has no zero-current state; the
* nodeset alone left the slow corner there at -40 C, and a mirror that could sink let it
* settle with VA below AVSS. The copy is rounded off within 1 nA of zero, because a
* sharp max() stalled the typical corner's sweep.
eloop VB 0 VA 0 1
vr0 VB R0TOP 0
bcopy 0 VA i=(i(vr0) + sqrt(i(vr0) * i(vr0) + 1e-18)) / 2
istart 0 VA 100p
.nodeset v(VA)=0.7

* R0, 4 units
xr0_1 R0TOP r0_1 0 rppd w=1u l=25.9u
xr0_2 r0_1 r0_2 0 rppd w=1u l=25.9u
xr0_3 r0_2 r0_3 0 rppd w=1u l=25.9u
xr0_4 r0_3 VQ2 0 rppd w=1u l=25.9u

* Q1, 16 devices
xq1_1 VA VA 0 0 npn13G2
xq1_2 VA VA 0 0 npn13G2
xq1_3 VA VA 0 0 npn13G2
xq1_4 VA VA 0 0 npn13G2
xq1_5 VA VA 0 0 npn13G2
xq1_6 VA VA 0 0 npn13G2
xq1_7 VA VA 0 0 npn13G2
xq1_8 VA VA 0 0 npn13G2
xq1_9 VA VA 0 0 npn13G2
xq1_10 VA VA 0 0 npn13G2
xq1_11 VA VA 0 0 npn13G2
xq1_12 VA VA 0 0 npn13G2
xq1_13 VA VA 0 0 npn13G2
xq1_14 VA VA 0 0 npn13G2
xq1_15 VA VA 0 0 npn13G2
xq1_16 VA VA 0 0 npn13G2

* Q2, 128 devices
xq2_1 VQ2 VQ2 0 0 npn13G2
xq2_2 VQ2 VQ2 0 0 npn13G2
xq2_3 VQ2 VQ2 0 0 npn13G2
xq2_4 VQ2 VQ2 0 0 npn13G2
xq2_5 VQ2 VQ2 0 0 npn13G2
xq2_6 VQ2 VQ2 0 0 npn13G2
xq2_7 VQ2 VQ2 0 0 npn13G2
xq2_8 VQ2 VQ2 0 0 npn13G2
xq2_9 VQ2 VQ2 0 0 npn13G2
xq2_10 VQ2 VQ2 0 0 npn13G2
xq2_11 VQ2 VQ2 0 0 npn13G2
xq2_12 VQ2 VQ2 0 0 npn13G2
xq2_13 VQ2 VQ2 0 0 npn13G2
xq2_14 VQ2 VQ2 0 0 npn13G2
xq2_15 VQ2 VQ2 0 0 npn13G2
xq2_16 VQ2 VQ2 0 0 npn13G2
xq2_17 VQ2 VQ2 0 0 npn13G2
xq2_18 VQ2 VQ2 0 0 npn13G2
xq2_19 VQ2 VQ2 0 0 npn13G2
xq2_20 VQ2 VQ2 0 0 npn13G2
xq2_21 VQ2 VQ2 0 0 npn13G2
xq2_22 VQ2 VQ2 0 0 npn13G2
xq2_23 VQ2 VQ2 0 0 npn13G2
xq2_24 VQ2 VQ2 0 0 npn13G2
xq2_25 VQ2 VQ2 0 0 npn13G2
xq2_26 VQ2 VQ2 0 0 npn13G2
xq2_27 VQ2 VQ2 0 0 npn13G2
xq2_28 VQ2 VQ2 0 0 npn13G2
xq2_29 VQ2 VQ2 0 0 npn13G2
xq2_30 VQ2 VQ2 0 0 npn13G2
xq2_31 VQ2 VQ2 0 0 npn13G2
xq2_32 VQ2 VQ2 0 0 npn13G2
xq2_33 VQ2 VQ2 0 0 npn13G2
xq2_34 VQ2 VQ2 0 0 npn13G2
xq2_35 VQ2 VQ2 0 0 npn13G2
xq2_36 VQ2 VQ2 0 0 npn13G2
xq2_37 VQ2 VQ2 0 0 npn13G2
xq2_38 VQ2 VQ2 0 0 npn13G2
xq2_39 VQ2 VQ2 0 0 npn13G2
xq2_40 VQ2 VQ2 0 0 npn13G2
xq2_41 VQ2 VQ2 0 0 npn13G2
xq2_42 VQ2 VQ2 0 0 npn13G2
xq2_43 VQ2 VQ2 0 0 npn13G2
xq2_44 VQ2 VQ2 0 0 npn13G2
xq2_45 VQ2 VQ2 0 0 npn13G2
xq2_46 VQ2 VQ2 0 0 npn13G2
xq2_47 VQ2 VQ2 0 0 npn13G2
xq2_48 VQ2 VQ2 0 0 npn13G2
xq2_49 VQ2 VQ2 0 0 npn13G2
xq2_50 VQ2 VQ2 0 0 npn13G2
xq2_51 VQ2 VQ2 0 0 npn13G2
xq2_52 VQ2 VQ2 0 0 npn13G2
xq2_53 VQ2 VQ2 0 0 npn13G2
xq2_54 VQ2 VQ2 0 0 npn13G2
xq2_55 VQ2 VQ2 0 0 npn13G2
xq2_56 VQ2 VQ2 0 0 npn13G2
xq2_57 VQ2 VQ2 0 0 npn13G2
xq2_58 VQ2 VQ2 0 0 npn13G2
xq2_59 VQ2 VQ2 0 0 npn13G2
xq2_60 VQ2 VQ2 0 0 npn13G2
xq2_61 VQ2 VQ2 0 0 npn13G2
xq2_62 VQ2 VQ2 0 0 npn13G2
xq2_63 VQ2 VQ2 0 0 npn13G2
xq2_64 VQ2 VQ2 0 0 npn13G2
xq2_65 VQ2 VQ2 0 0 npn13G2
xq2_66 VQ2 VQ2 0 0 npn13G2
xq2_67 VQ2 VQ2 0 0 npn13G2
xq2_68 VQ2 VQ2 0 0 npn13G2
xq2_69 VQ2 VQ2 0 0 npn13G2
xq2_70 VQ2 VQ2 0 0 npn13G2
xq2_71 VQ2 VQ2 0 0 npn13G2
xq2_72 VQ2 VQ2 0 0 npn13G2
xq2_73 VQ2 VQ2 0 0 npn13G2
xq2_74 VQ2 VQ2 0 0 npn13G2
xq2_75 VQ2 VQ2 0 0 npn13G2
xq2_76 VQ2 VQ2 0 0 npn13G2
xq2_77 VQ2 VQ2 0 0 npn13G2
xq2_78 VQ2 VQ2 0 0 npn13G2
xq2_79 VQ2 VQ2 0 0 npn13G2
xq2_80 VQ2 VQ2 0 0 npn13G2
xq2_81 VQ2 VQ2 0 0 npn13G2
xq2_82 VQ2 VQ2 0 0 npn13G2
xq2_83 VQ2 VQ2 0 0 npn13G2
xq2_84 VQ2 VQ2 0 0 npn13G2
xq2_85 VQ2 VQ2 0 0 npn13G2
xq2_86 VQ2 VQ2 0 0 npn13G2
xq2_87 VQ2 VQ2 0 0 npn13G2
xq2_88 VQ2 VQ2 0 0 npn13G2
xq2_89 VQ2 VQ2 0 0 npn13G2
xq2_90 VQ2 VQ2 0 0 npn13G2
xq2_91 VQ2 VQ2 0 0 npn13G2
xq2_92 VQ2 VQ2 0 0 npn13G2
xq2_93 VQ2 VQ2 0 0 npn13G2
xq2_94 VQ2 VQ2 0 0 npn13G2
xq2_95 VQ2 VQ2 0 0 npn13G2
xq2_96 VQ2 VQ2 0 0 npn13G2
xq2_97 VQ2 VQ2 0 0 npn13G2
xq2_98 VQ2 VQ2 0 0 npn13G2
xq2_99 VQ2 VQ2 0 0 npn13G2
xq2_100 VQ2 VQ2 0 0 npn13G2
xq2_101 VQ2 VQ2 0 0 npn13G2
xq2_102 VQ2 VQ2 0 0 npn13G2
xq2_103 VQ2 VQ2 0 0 npn13G2
xq2_104 VQ2 VQ2 0 0 npn13G2
xq2_105 VQ2 VQ2 0 0 npn13G2
xq2_106 VQ2 VQ2 0 0 npn13G2
xq2_107 VQ2 VQ2 0 0 npn13G2
xq2_108 VQ2 VQ2 0 0 npn13G2
xq2_109 VQ2 VQ2 0 0 npn13G2
xq2_110 VQ2 VQ2 0 0 npn13G2
xq2_111 VQ2 VQ2 0 0 npn13G2
xq2_112 VQ2 VQ2 0 0 npn13G2
xq2_113 VQ2 VQ2 0 0 npn13G2
xq2_114 VQ2 VQ2 0 0 npn13G2
xq2_115 VQ2 VQ2 0 0 npn13G2
xq2_116 VQ2 VQ2 0 0 npn13G2
xq2_117 VQ2 VQ2 0 0 npn13G2
xq2_118 VQ2 VQ2 0 0 npn13G2
xq2_119 VQ2 VQ2 0 0 npn13G2
xq2_120 VQ2 VQ2 0 0 npn13G2
xq2_121 VQ2 VQ2 0 0 npn13G2
xq2_122 VQ2 VQ2 0 0 npn13G2
xq2_123 VQ2 VQ2 0 0 npn13G2
xq2_124 VQ2 VQ2 0 0 npn13G2
xq2_125 VQ2 VQ2 0 0 npn13G2
xq2_126 VQ2 VQ2 0 0 npn13G2
xq2_127 VQ2 VQ2 0 0 npn13G2
xq2_128 VQ2 VQ2 0 0 npn13G2

* emission: a second Q1 group at the same current, a third at an eighth of it,
* the current density of Q2
funit 0 VU vr0 1
xqu_1 VU VU 0 0 npn13G2
xqu_2 VU VU 0 0 npn13G2
xqu_3 VU VU 0 0 npn13G2
xqu_4 VU VU 0 0 npn13G2
xqu_5 VU VU 0 0 npn13G2
xqu_6 VU VU 0 0 npn13G2
xqu_7 VU VU 0 0 npn13G2
xqu_8 VU VU 0 0 npn13G2
xqu_9 VU VU 0 0 npn13G2
xqu_10 VU VU 0 0 npn13G2
xqu_11 VU VU 0 0 npn13G2
xqu_12 VU VU 0 0 npn13G2
xqu_13 VU VU 0 0 npn13G2
xqu_14 VU VU 0 0 npn13G2
xqu_15 VU VU 0 0 npn13G2
xqu_16 VU VU 0 0 npn13G2
feighth 0 VE vr0 0.125
xqe_1 VE VE 0 0 npn13G2
xqe_2 VE VE 0 0 npn13G2
xqe_3 VE VE 0 0 npn13G2
xqe_4 VE VE 0 0 npn13G2
xqe_5 VE VE 0 0 npn13G2
xqe_6 VE VE 0 0 npn13G2
xqe_7 VE VE 0 0 npn13G2
xqe_8 VE VE 0 0 npn13G2
xqe_9 VE VE 0 0 npn13G2
xqe_10 VE VE 0 0 npn13G2
xqe_11 VE VE 0 0 npn13G2
xqe_12 VE VE 0 0 npn13G2
xqe_13 VE VE 0 0 npn13G2
xqe_14 VE VE 0 0 npn13G2
xqe_15 VE VE 0 0 npn13G2
xqe_16 VE VE 0 0 npn13G2

* load of the start-up circuit on VA: its replica of Q1 sits in saturation and
* draws base current, which Q1 does not get
vdd AVDD 0 {vdd}
ven EN AVDD 0
venb ENB 0 0
vgate GATE AVDD -1.2
ereplica SHARED 0 VA 0 1
vreplica SHARED VREPLICA 0
xstart AVDD 0 GATE VREPLICA STAGE1 EN ENB HOLD vildualref_startup
vstage1 STAGE1 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
dc temp -40 105 5
let vbe = v(VA)
let iq1 = i(vr0)
let dvbe = v(VU) - v(VE)
let load = i(vreplica)
wrdata npn_group.dat vbe iq1 dvbe load
.endc
.end
