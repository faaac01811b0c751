* vildualref_erramp: tail, second stage and GATE driver of the core amplifier
.subckt vildualref_erramp AVDD AVSS GATE TAIL STAGE1 STAGE2 DRIVE EN ENB

* tail
xmt TAIL GATE AVDD AVDD sg13_hv_pmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ one leg unit, 4.8 uA tail

* second stage
xm2 STAGE2 STAGE1 AVSS AVSS sg13_hv_nmos w=30u l=30u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u $ load copy, STAGE1 sits at LOADG
xml2 STAGE2 GATE AVDD AVDD sg13_hv_pmos w=50u l=4u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ half a leg unit, 2.4 uA

* Miller RC
xcc_1 STAGE1 CCZ cap_cmim w=80u l=40u $ 9.6 pF, core crossover near 60 kHz; two halves, as MIM.g allows 5625 um2 a device
xcc_2 STAGE1 CCZ cap_cmim w=80u l=40u
xrz_1 CCZ rz_1 AVSS rppd w=1u l=77u $ 100 kOhm above 1/gm of the second stage, 5 units of 77 um for the drawn column
xrz_2 rz_1 rz_2 AVSS rppd w=1u l=77u
xrz_3 rz_2 rz_3 AVSS rppd w=1u l=77u
xrz_4 rz_3 rz_4 AVSS rppd w=1u l=77u
xrz_5 rz_4 STAGE2 AVSS rppd w=1u l=77u

* GATE driver
* The source resistor keeps the driver's gm/ID well below the second stage's,
* because the second-stage load also hangs on GATE and closes a positive loop.
xmgd GATE GATE AVDD AVDD sg13_hv_pmos w=100u l=4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ one leg unit, sets GATE
xmdrv GATE DRIVE DRVS AVSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ sinks the GATE diode current
xrdeg_1 DRVS rdeg_1 AVSS rppd w=1u l=75u $ 154 kOhm, driver gm/ID near 1.1 /V, 8 units of 75 um for the drawn column
xrdeg_2 rdeg_1 rdeg_2 AVSS rppd w=1u l=75u
xrdeg_3 rdeg_2 rdeg_3 AVSS rppd w=1u l=75u
xrdeg_4 rdeg_3 rdeg_4 AVSS rppd w=1u l=75u
xrdeg_5 rdeg_4 rdeg_5 AVSS rppd w=1u l=75u
xrdeg_6 rdeg_5 rdeg_6 AVSS rppd w=1u l=75u
xrdeg_7 rdeg_6 rdeg_7 AVSS rppd w=1u l=75u
xrdeg_8 rdeg_7 AVSS AVSS rppd w=1u l=75u

* supply-edge feed-forward
* On an AVDD edge the GATE diode must also charge GATE's capacitance to nodes
* that do not follow AVDD (about 0.2 pF), and every leg copies that extra
* current. This capacitor takes the same current out of the driver, so the
* diode's current, and the legs', stay put. The driver's source follows DRIVE,
* so the capacitor's current comes out of its drain.
xcff AVDD DRVS cap_cmim w=14u l=19.5u $ 0.41 pF, GATE's C_GS and the drawn wiring from GATE to nodes that do not follow AVDD

* disable
xmeg GATE EN AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.6 V gate, long L
xmes1 STAGE1 ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xmes2 STAGE2 ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xmet TAIL ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
.ends vildualref_erramp
