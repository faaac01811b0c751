* vildualref_startup: weak self-biased kick on GATE, released by a replica of one Q1 device
.subckt vildualref_startup AVDD AVSS GATE VA EN ENB

* weak reference
* The long devices sit one diode below AVDD with their gates on ENB, which
* keeps them near 50 nA and doubles as the enable switch. The weak current
* sets where the kick lets go, at about a fifth of one Q1 device's current.
xmwd AVDDW AVDDW AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw1 WEAK ENB AVDDW AVDD sg13_hv_pmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmw2 WEAK WEAK WMID AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw3 WMID WMID AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release sense
* The cascode holds the replica's collector near one diode drop.
xmw4 SENSE ENB AVDDW AVDD sg13_hv_pmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc SENSE WEAK QC AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqr QC VA AVSS AVSS npn13G2

* kick, current-limited by its length
xmk GATE SENSE AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disable
xmds SENSE ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vildualref_startup
