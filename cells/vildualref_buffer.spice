* vildualref VREF buffer, two-stage Miller with PMOS input

.subckt vildualref_buffer AVDD AVSS GATE SEL FB VREF EN ENB HOLD

* bias mirrors on GATE
xtail tail GATE AVDD AVDD sg13_hv_pmos w=80u l=4u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u $ 8 core fingers, 3.84 uA
xsource VREF GATE AVDD AVDD sg13_hv_pmos w=400u l=4u ng=40 as=136p ad=136p ps=827.2u pd=827.2u $ 40 core fingers, 19.2 uA

* input pair, n-well on tail
xinput_sel stage1 SEL tail tail sg13_hv_pmos w=96u l=1.5u ng=8 as=32.64p ad=32.64p ps=197.44u pd=197.44u $ WL for offset, 0.38 mV sigma
xinput_fb mirror FB tail tail sg13_hv_pmos w=96u l=1.5u ng=8 as=32.64p ad=32.64p ps=197.44u pd=197.44u $ WL for offset, 0.38 mV sigma

* mirror load
xmirror_in mirror mirror AVSS AVSS sg13_hv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L, strong inversion for offset
xmirror_out stage1 mirror AVSS AVSS sg13_hv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L, strong inversion for offset

* second stage
xdriver VREF stage1 AVSS AVSS sg13_hv_nmos w=40u l=6u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u $ ten load units, no systematic offset

* Miller compensation
* The MIM bottom plate goes on VREF, so its substrate parasitic sits on the driven node.
xzero stage1 miller AVSS rppd w=0.5u l=55u $ 28 kOhm, LHP zero near crossover
xmiller miller VREF cap_cmim w=54u l=54u $ 4.4 pF, GBW 1.5 MHz

* disable pull-downs
* Only ENB is needed here. EN is on the port list for the core's wiring.
xoff_stage1 stage1 ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xoff_vref VREF ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

* start-up hold
* While HOLD is high, stage1 is shorted to the mirror and VREF to AVSS. The
* Miller capacitor then starts from the driver's working gate voltage, not
* from AVSS, which is what made VREF overshoot in the 600 mV range.
xshort stage1 HOLD mirror AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xhold VREF HOLD AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

.ends vildualref_buffer
