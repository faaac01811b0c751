* vildualref VREF buffer, two-stage Miller with PMOS input

.subckt vildualref_buffer AVDD AVSS GATE SEL FB VREF EN ENB HOLD

* own bias
* Only one small copy sits on GATE. On an AVDD edge every device on GATE carries
* an extra C_GS dV/dt, so the big output source is fed from PBIAS instead, and
* PBIAS carries less gate capacitance for its current than GATE does.
xbias_copy NBIAS GATE AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one leg finger, 0.5 uA
xbias_n NBIAS NBIAS AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for the copy
xbias_mirror PBIAS NBIAS AVSS AVSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ twice the copy, 1 uA into PBIAS
xbias_p PBIAS PBIAS AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ two units, 1 uA for about 20 fF on PBIAS

* mirrors on PBIAS
* L = 2 um keeps the source narrow, so its overlap capacitance to VREF stays small.
xtail tail PBIAS AVDD AVDD sg13_hv_pmos w=15u l=2u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u $ three units, 1.6 uA
xsource VREF PBIAS AVDD AVDD sg13_hv_pmos w=70u l=2u ng=14 as=23.8p ad=23.8p ps=149.52u pd=149.52u $ 14 units, 7.6 uA, sized against the tail (see Cc)

* input pair, n-well on tail
xinput_sel stage1 SEL tail tail sg13_hv_pmos w=96u l=1.5u ng=8 as=32.64p ad=32.64p ps=197.44u pd=197.44u $ WL for offset, 0.38 mV sigma
xinput_fb mirror FB tail tail sg13_hv_pmos w=96u l=1.5u ng=8 as=32.64p ad=32.64p ps=197.44u pd=197.44u $ WL for offset, 0.38 mV sigma

* mirror load
xmirror_in mirror mirror AVSS AVSS sg13_hv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L, strong inversion for offset
xmirror_out stage1 mirror AVSS AVSS sg13_hv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L, strong inversion for offset

* second stage
xdriver VREF stage1 AVSS AVSS sg13_hv_nmos w=37.8u l=6u ng=14 as=12.852p ad=12.852p ps=85.12u pd=85.12u $ density of the mirror, 9.4 load units

* Miller compensation
* The source must charge the load faster than the tail charges Cc (I_source /
* I_tail above 1 + CL / Cc). Otherwise stage1 falls below its working point while
* VREF slews up after the start-up hold, and VREF overshoots when it arrives:
* 663 mV at ff, 3.6 V and -40 C with 2.2 uA of tail, 7.1 uA of source and 2.5 pF.
* The MIM bottom plate goes on VREF, so its substrate parasitic sits on the driven node.
* Rz is drawn as four straight 34.25 um segments in series, 137 um in all.
xzero_1 stage1 zero_1 AVSS rppd w=0.5u l=34.25u $ 69 kOhm, zero near 0.6 MHz, which damps the end of the slew after the hold
xzero_2 zero_1 zero_2 AVSS rppd w=0.5u l=34.25u
xzero_3 zero_2 zero_3 AVSS rppd w=0.5u l=34.25u
xzero_4 zero_3 miller AVSS rppd w=0.5u l=34.25u
xmiller miller VREF cap_cmim w=51.5u l=51.5u $ 4 pF, GBW 0.7 MHz, 1.5 times the slew bound

* Miller capacitor precharge
* A tail this small charges 4 pF too slowly to reach the driver's working gate
* voltage within the start-up hold, so a second source helps while HOLD is high.
xprecharge_source precharge PBIAS AVDD AVDD sg13_hv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ four units, 2.2 uA, none after the hold
xprecharge stage1 HOLD precharge AVSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L for low leakage

* disable
xoff_stage1 stage1 ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xoff_vref VREF ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xoff_nbias NBIAS ENB AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xoff_pbias PBIAS EN AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

* start-up hold
* While HOLD is high, stage1 is shorted to the mirror and VREF to AVSS. The
* Miller capacitor then starts from the driver's working gate voltage, not
* from AVSS, which is what made VREF overshoot in the 600 mV range.
xshort stage1 HOLD mirror AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L
xhold VREF HOLD AVSS AVSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.6 V gate, long L

.ends vildualref_buffer
