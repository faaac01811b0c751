* vildualref_string: rppd output string and range taps
.subckt vildualref_string IOUT AVSS SEL RNG RNGB

* string, 1000 mV at IOUT and 600 mV at TAP600
* The PMOS switches share one n-well on IOUT, the highest node of the string.
xrupper IOUT TAP600 AVSS rppd w=1u l=312.8u $ 400 mV at the string current
xrlower TAP600 AVSS AVSS rppd w=1u l=469.2u $ 600 mV at the string current

* 1000 mV transmission gate, on with RNG high
xmn1000 IOUT RNG SEL AVSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS carries the low taps
xmp1000 IOUT RNGB SEL IOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.6 V gate, long L

* 600 mV transmission gate, on with RNG low
xmn600 TAP600 RNGB SEL AVSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS carries the low taps
xmp600 TAP600 RNG SEL IOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.6 V gate, long L
.ends vildualref_string
