* vildualref_control: enable and range decode at AVDD level
.subckt vildualref_control AVDD AVSS EN RANGE EN_O ENB RNG RNGB

* Every gate here swings to AVDD, so VGS reaches 3.6 V against a 3.3 V rating.
* We draw L at 0.6 um (NMOS) and 0.5 um (PMOS), above the kit's 0.45 and 0.4 um.

* enable
xmenbp ENB EN AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenbn ENB EN AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenop EN_O ENB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenon EN_O ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* range
xmrbp RNGB RANGE AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrbn RNGB RANGE AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp RNG RNGB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrn RNG RNGB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vildualref_control
