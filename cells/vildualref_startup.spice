* vildualref_startup: weak self-biased kick on GATE, released by a replica of one eighth of Q1
.subckt vildualref_startup AVDD AVSS GATE VA EN ENB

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
xmw4 SENSE AVDDW AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 um2, 5% copy error
xmc SENSE WEAK QC AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps VCE of the replica low
xqr_1 QC VA AVSS AVSS npn13G2 $ one eighth of Q1
xqr_2 QC VA AVSS AVSS npn13G2 $ one eighth of Q1

* kick, current-limited by its length
xmk GATE SENSE AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, kick current limit

* disable
xmds SENSE ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
.ends vildualref_startup
