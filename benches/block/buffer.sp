* buffer: VREF buffer offset against temperature at both taps
.include header.spice
.include cells.spice

* supply and enable, hold released
vdd AVDD 0 {vdd}
ven EN AVDD 0
venb ENB 0 0
vhold HOLD 0 0

* GATE from a copy of a core leg, diode-connected at the core's 5 uA
xleg GATE GATE AVDD AVDD sg13_hv_pmos w=200u l=8u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
ibias GATE 0 5u

* unity-gain buffer on an ideal tap, 10 pF load
.param tap=0.6
vsel SEL 0 {tap}
xbuf AVDD 0 GATE SEL VREF VREF EN ENB HOLD vildualref_buffer
xload VREF 0 cap_cmim w=81.6u l=81.6u

* a 1 TOhm shunt on every node keeps the Miller node defined at DC
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 600 mV tap
op
dc temp -40 105 5
let offset = v(VREF) - v(SEL)
wrdata buffer_600.dat offset

* 1000 mV tap
alterparam tap=1.0
reset
op
dc temp -40 105 5
let offset = v(VREF) - v(SEL)
wrdata buffer_1000.dat offset
.endc
.end
