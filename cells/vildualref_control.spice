* vildualref_control: enable and range decode at AVDD level
.subckt vildualref_control AVDD AVSS EN RANGE EN_O ENB RNG RNGB

* enable
xmenbp ENB EN AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full-swing gate, minimum length
xmenbn ENB EN AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full-swing gate, minimum length
xmenop EN_O ENB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full-swing gate, minimum length
xmenon EN_O ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full-swing gate, minimum length

* range
xmrbp RNGB RANGE AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full-swing gate, minimum length
xmrbn RNGB RANGE AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full-swing gate, minimum length
xmrp RNG RNGB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full-swing gate, minimum length
xmrn RNG RNGB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full-swing gate, minimum length
.ends vildualref_control
