* vildualref_startup: kick on GATE, latched release, and the hold that keeps VREF at AVSS until the core regulates
.subckt vildualref_startup AVDD AVSS GATE VA STAGE1 EN ENB HOLD

* weak reference
* The 200 um device keeps its gate on AVSS and is switched at its drain, so
* its channel never forms or empties on an edge and pulls no node below AVSS.
* AVDDW is held at AVDD while disabled, so no node is left to leakage.
xmwd AVDDW AVDDW AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, matched to xmw4
xmw1 WSW AVSS AVDDW AVDD sg13_hv_pmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, about 50 nA
xmwe WSW EN AVSS AVSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 3.6 V gate, small charge
xcsw WSW AVSS cap_cmim w=5u l=5u $ takes xmwe's channel charge
xmwu AVDDW EN AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xmw5 WEAK AVDDW AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy for the cascode bias
xmw2 WEAK WEAK WMID AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode bias stack
xmw3 WMID WMID AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode bias stack

* release sense
* The cascode holds the replica's collector near one diode drop.
xmw4 SENSE AVDDW AVDD AVDD sg13_hv_pmos w=2u l=17u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.47 of the weak current, so the kick lets go 15 mV or more short of balance at 3.6 V and -40 C with the drawn SENSE wiring
xmc SENSE WEAK QC AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps VCE of the replica low
xqr_1 QC VA AVSS AVSS npn13G2 $ one eighth of Q1
xqr_2 QC VA AVSS AVSS npn13G2 $ one eighth of Q1

* kick, current-limited by its length
xmk GATE SENSE AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, kick current limit

* release latch
* Once SENSE has stayed low for about 10 us, KOFF holds it at AVSS, so the
* kick and the replica can't ring against each other. Until then the kick
* lets go gradually as before. KOFF is pulled up only by a copy of the core's
* current, and leaks away when the core stops, which re-arms the kick after
* a brown-out deep enough to stop the core.
xmlc LATCHS GATE AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/200 leg, about 24 nA
xmlp KOFF SENSE LATCHS AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter, current-starved
xmln KOFF SENSE AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xmll KOFF WMID AVSS AVSS sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 nA leak, a tenth of xmlc
xckoff KOFF AVSS cap_cmim w=15u l=15u $ 0.34 pF, 10 us at 24 nA to the latch threshold
xml SENSE KOFF AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch, far above the weak pull-up

* disable
* With the core off, nothing pulls KOFF up, so the latch is open when EN
* rises and SENSE climbs on the weak current alone, as a gentle kick.
xmds SENSE ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xmkd KOFF ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

* regulation sense
* A scaled copy of the second stage (xm2 of the erramp, 30u/30u at 2.4 uA)
* against a GATE copy of 2/5 of its current. UNREG rises when STAGE1
* falls about 60 to 100 mV below its working level, as it does while the supply is
* too low for the GATE driver.
xmup UNREG GATE AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 64 nA
xmun UNREG STAGE1 AVSS AVSS sg13_hv_nmos w=2u l=30u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ xm2's L, about 160 nA when regulating
xmud UNREG ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

* hold timer
* TMR restarts from AVSS while the kick is on, while the loop is out of
* regulation and while disabled. The delay outlasts the core's settling.
xmt TMR GATE AVDD AVDD sg13_hv_pmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/300 leg, about 16 nA
xct TMR AVSS cap_cmim w=22u l=22u $ 0.73 pF, 25 to 40 us to the HOLD threshold
xmtk TMR SENSE AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restart while the kick is on; weaker than xmt until SENSE passes the latch's threshold
xmtu TMR UNREG AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restart out of regulation
xmtl TMR WMID AVSS AVSS sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 nA, so TMR is held low while the core is off
xmte TMR ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

* HOLD
xmhp HOLD TMR AVDD AVDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, threshold near one VTH
xmhn HOLD TMR AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ threshold near one VTH
.ends vildualref_startup
