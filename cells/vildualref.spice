* vildualref: dual-range sub-1 V bandgap reference, top level
.include vildualref_control.spice
.include vildualref_core.spice
.include vildualref_erramp.spice
.include vildualref_startup.spice
.include vildualref_string.spice
.include vildualref_buffer.spice

.subckt vildualref AVDD AVSS EN RANGE VREF
xloops AVDD AVSS EN RANGE VREF VREF STAGE2 STAGE2 vildualref_loops
.ends vildualref

* Both feedback loops come out on pins here (buffer VREF to FB, core STAGE2
* to DRIVE), so that the stability testbench can break them. The product
* joins them in vildualref above.
.subckt vildualref_loops AVDD AVSS EN RANGE VREF FB STAGE2 DRIVE
xctl AVDD AVSS EN RANGE EN_O ENB RNG RNGB vildualref_control
xcore AVDD AVSS GATE IOUT TAIL STAGE1 VA vildualref_core
xamp AVDD AVSS GATE TAIL STAGE1 STAGE2 DRIVE EN_O ENB vildualref_erramp
xstart AVDD AVSS GATE VA STAGE1 EN_O ENB HOLD vildualref_startup
xstr IOUT AVSS SEL RNG RNGB vildualref_string
xbuf AVDD AVSS GATE SEL FB VREF EN_O ENB HOLD vildualref_buffer

* estimated wire loads between blocks; the core's own come from its extraction
xwgate GATE AVSS cparasitic c=80f
xwiout IOUT AVSS cparasitic c=30f
xwsel SEL AVSS cparasitic c=30f
xwen EN_O AVSS cparasitic c=40f
xwenb ENB AVSS cparasitic c=40f
xwrng RNG AVSS cparasitic c=20f
xwrngb RNGB AVSS cparasitic c=20f
xwhold HOLD AVSS cparasitic c=30f
xwstage1 STAGE1 AVSS cparasitic c=20f
.ends vildualref_loops
