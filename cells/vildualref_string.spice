* vildualref_string: rppd output string and range taps
.subckt vildualref_string IOUT AVSS SEL RNG RNGB

* string, 1000 mV at IOUT and 600 mV at TAP600
* The PMOS switches share one n-well on IOUT, the highest node of the string.
* 400 mV above TAP600 and 600 mV below it, at the string current, in ten equal
* units so that the drawn 4 : 6 sets the tap ratio. A unit is 77.98 um, not 78.2 um,
* because each unit adds its two 35 Ohm contact heads: ten units then make the same
* 202 kOhm as the two resistors of 312.8 um and 469.2 um they replace.
xrupper_1 IOUT upper_1 AVSS rppd w=1u l=77.98u $ upper part, four units
xrupper_2 upper_1 upper_2 AVSS rppd w=1u l=77.98u
xrupper_3 upper_2 upper_3 AVSS rppd w=1u l=77.98u
xrupper_4 upper_3 TAP600 AVSS rppd w=1u l=77.98u
xrlower_1 TAP600 lower_1 AVSS rppd w=1u l=77.98u $ lower part, six units
xrlower_2 lower_1 lower_2 AVSS rppd w=1u l=77.98u
xrlower_3 lower_2 lower_3 AVSS rppd w=1u l=77.98u
xrlower_4 lower_3 lower_4 AVSS rppd w=1u l=77.98u
xrlower_5 lower_4 lower_5 AVSS rppd w=1u l=77.98u
xrlower_6 lower_5 AVSS AVSS rppd w=1u l=77.98u

* 1000 mV transmission gate, on with RNG high
xmn1000 IOUT RNG SEL AVSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS carries the low taps
xmp1000 IOUT RNGB SEL IOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.6 V gate, long L

* 600 mV transmission gate, on with RNG low
xmn600 TAP600 RNGB SEL AVSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS carries the low taps
xmp600 TAP600 RNG SEL IOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.6 V gate, long L
.ends vildualref_string
