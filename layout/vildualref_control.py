# Draws vildualref_control, run as $PYTHON_EXE layout/vildualref_control.py [out.gds]
import sys

from primitives import Drawing

# four inverters side by side, NMOS below and PMOS above, at the schematic's lengths
PITCH = 3.5
NMOS_Y, PMOS_Y = 0.0, 5.0
NMOS_W, NMOS_L = 1.0, 0.6
PMOS_W, PMOS_L = 2.0, 0.5
# the PMOS sits 0.1 um right, so both drains line up at the NMOS's finger pitch
PMOS_SHIFT = 0.1
INPUT_Y = 2.8
PTAP_Y = NMOS_Y - 2.78
NTAP_Y = PMOS_Y + PMOS_W + 2.2

# (input, output), left to right
INVERTERS = [("EN", "ENB"), ("ENB", "EN_O"), ("RANGE", "RNGB"), ("RNGB", "RNG")]

drawing = Drawing("vildualref_control")
rect, cuts, via, label = drawing.rect, drawing.cuts, drawing.via, drawing.label
outputs = {}
right = PITCH * (len(INVERTERS) - 1) + 1.5

for index, (net_in, net_out) in enumerate(INVERTERS):
    x = PITCH * index
    nmos = drawing.mos("nmosHV", x, NMOS_Y, NMOS_W, NMOS_L, 1)
    pmos = drawing.mos("pmosHV", x + PMOS_SHIFT, PMOS_Y, PMOS_W, PMOS_L, 1)

    # sources to the rails
    drawing.strips(nmos, [0], PTAP_Y + 0.2, NMOS_Y + NMOS_W)
    drawing.strips(pmos, [0], PMOS_Y, NTAP_Y + 0.8)
    drawing.strips(nmos, [1])
    drawing.strips(pmos, [1])

    # gate: both heads in the gap, joined on Metal1, and the input line from the left
    low = drawing.gate_strap(nmos, [0], 1)
    high = drawing.gate_strap(pmos, [0], -1)
    bar_x1, bar_x2 = high[0], high[2]
    rect("Metal1", bar_x1, low[1], bar_x2, high[3])
    if net_in in outputs:
        rect("Metal1", outputs[net_in], INPUT_Y, bar_x2, INPUT_Y + 0.3)
    else:
        # a port: up to Metal2 left of the inverter
        rect("Metal1", x - 1.3, INPUT_Y, bar_x2, INPUT_Y + 0.3)
        via("Metal1", x - 1.3, INPUT_Y - 0.2, x - 0.8, INPUT_Y + 0.5)
        label("Metal2", net_in, x - 1.05, INPUT_Y + 0.15)

    # drains joined on Metal2
    drain = nmos.strip(1)
    rect("Metal2", drain + 0.02, NMOS_Y + 0.1, drain + 0.28, PMOS_Y + PMOS_W - 0.1)
    cuts("Via1", drain + 0.02, NMOS_Y + 0.1, drain + 0.28, NMOS_Y + NMOS_W - 0.1)
    cuts("Via1", drain + 0.02, PMOS_Y + 0.1, drain + 0.28, PMOS_Y + PMOS_W - 0.1)
    label("Metal2", net_out, drain + 0.15, PMOS_Y + 1.0)
    if net_out in dict(INVERTERS):
        # feeds the next inverter's gate on Metal1
        via("Metal1", drain + 0.02, INPUT_Y - 0.1, drain + 0.28, INPUT_Y + 0.4)
        outputs[net_out] = drain + 0.02

# substrate and well ties, one each along the whole row
left = -1.6
drawing.tap("ptap1", left, PTAP_Y, right - left, 0.78)
drawing.tap("ntap1", left, NTAP_Y, right - left, 1.0)
rect("Metal1", left + 0.2, NTAP_Y + 0.1, right - 0.2, NTAP_Y + 0.9)
rect("Metal1", left + 0.2, PTAP_Y + 0.09, right - 0.2, PTAP_Y + 0.69)
rect("NWell", left - 0.5, PMOS_Y - 0.62, right + 0.5, NTAP_Y + 1.5)
label("Metal1", "AVSS", left + 1.0, PTAP_Y + 0.39)
label("Metal1", "AVDD", left + 1.0, NTAP_Y + 0.5)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_control.gds")
