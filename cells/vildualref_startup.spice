* vildualref_startup: weak self-biased kick on GATE, released by a replica of one Q1 device
.subckt vildualref_startup AVDD AVSS GATE VA EN ENB

* weak reference
* A diode drop and two long devices in series keep the gate-grounded sources
* near 0.1 uA, because the weak current sets where the kick lets go.
xmwd AVDDW AVDDW AVDDS AVDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw1a WEAKS AVSS AVDDW AVDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmw1b WEAK AVSS WEAKS AVDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmw2 WEAK WEAK WMID AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmw3 WMID WMID AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release sense
xmw4a SENSES AVSS AVDDW AVDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmw4b SENSE AVSS SENSES AVDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc SENSE WEAK QC AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqr QC VA AVSS AVSS npn13G2

* kick, current-limited by its length
xmk GATE SENSE AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable
xmen AVDDS ENB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmds SENSE ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vildualref_startup
