* vildualref_startup: weak self-biased kick on GATE, released by a replica of one Q1 device
.subckt vildualref_startup AVDD AVSS GATE VA EN ENB

* weak reference
* The long devices sit one diode below AVDD with their gates on ENB, which
* keeps them near 50 nA and doubles as the enable switch. The weak current
* sets where the kick lets go, at about a fifth of one Q1 device's current.
xmwd AVDDW AVDDW AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one diode below AVDD
xmw1 WEAK ENB AVDDW AVDD sg13_hv_pmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, about 50 nA
xmw2 WEAK WEAK WMID AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode bias stack
xmw3 WMID WMID AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode bias stack

* release sense
* The cascode holds the replica's collector near one diode drop.
xmw4 SENSE ENB AVDDW AVDD sg13_hv_pmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xmw1
xmc SENSE WEAK QC AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps VCE of the replica low
xqr QC VA AVSS AVSS npn13G2 $ one Q1 device

* kick, current-limited by its length
xmk GATE SENSE AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, kick current limit

* disable
xmds SENSE ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full-swing gate
.ends vildualref_startup
