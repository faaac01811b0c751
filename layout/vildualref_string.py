# Draws vildualref_string, run as $PYTHON_EXE layout/vildualref_string.py [out.gds]
import sys

from primitives import Drawing

# rppd units, upper (U) and lower (L) interleaved 4 : 6 about the middle, a dummy at each end
UNIT_L = 77.98
ORDER = "DLULULLULULD"
RES_X, RES_Y = 0.0, 5.0
RES_PITCH = 2.0

# transmission gates above the array: the NMOS pair, then the PMOS pair in its n-well on IOUT
TG_Y = RES_Y + UNIT_L + 11.0
NMOS_X, PMOS_X = 2.0, 9.0
TG_W = 2.0

drawing = Drawing("vildualref_string")
rect, cuts, via, label = drawing.rect, drawing.cuts, drawing.via, drawing.label

# resistor array
unit = drawing.pcell("rppd", w="1u", l=f"{UNIT_L}u")
centres = [RES_X + RES_PITCH * index + 0.5 for index in range(len(ORDER))]
for centre in centres:
    drawing.place(unit, centre - 0.5, RES_Y)
pad_top, pad_bottom = RES_Y + UNIT_L + 0.13, RES_Y - 0.13
track = {"top": {"TAP600": RES_Y + UNIT_L + 1.1, "U": RES_Y + UNIT_L + 2.0, "L": RES_Y + UNIT_L + 2.9,
                 "IOUT": RES_Y + UNIT_L + 3.8},
         "bottom": {"TAP600": RES_Y - 1.3, "U": RES_Y - 2.2, "L": RES_Y - 3.1}}
tap_y = {"top": RES_Y + UNIT_L + 4.9, "bottom": RES_Y - 4.4}
OTHER = {"top": "bottom", "bottom": "top"}


def stub(index, y):
    drawing.pad_stub(centres[index], pad_bottom, pad_top, y)


def to_track(index, y):
    drawing.pad_to_track(centres[index], pad_bottom, pad_top, y)


def link(one, other, y):
    left, right = sorted((one, other))
    to_track(left, y)
    to_track(right, y)
    rect("Metal2", centres[left] - 0.2, y, centres[right] + 0.2, y + 0.5)


# IOUT enters the upper part at the top; each chain's links alternate sides, the tap
# joins the two parts on the side where the upper part ends, and the lower part
# ends on a substrate tie
upper = [index for index, one in enumerate(ORDER) if one == "U"]
lower = [index for index, one in enumerate(ORDER) if one == "L"]
to_track(upper[0], track["top"]["IOUT"])
side = "top"
for name, chain in (("U", upper), ("L", lower)):
    for left, right in zip(chain, chain[1:]):
        side = OTHER[side]
        link(left, right, track[side][name])
    side = OTHER[side]
    if name == "U":
        tap_side = side
        link(upper[-1], lower[0], track[side]["TAP600"])
stub(lower[-1], tap_y[side] + 0.4)

# dummies to the substrate ties
for index, one in enumerate(ORDER):
    if one == "D":
        stub(index, tap_y["top"] + 0.4)
        stub(index, tap_y["bottom"] + 0.4)
right = centres[-1] + 1.5
for y in tap_y.values():
    drawing.tap("ptap1", RES_X - 1.0, y, right - RES_X + 1.0, 0.78)
    rect("Metal1", RES_X - 0.8, y + 0.09, right - 0.2, y + 0.69)
rect("Metal1", RES_X - 1.0, tap_y["bottom"] + 0.09, RES_X - 0.5, tap_y["top"] + 0.69)
label("Metal1", "AVSS", RES_X - 0.75, RES_Y)

# transmission gates: IOUT | SEL | TAP600 strips, the 1000 mV gate on the left finger
nmos = drawing.mos("nmosHV", NMOS_X, TG_Y, TG_W, 0.6, 2)
pmos = drawing.mos("pmosHV", PMOS_X, TG_Y, TG_W, 0.5, 2)
buses = {"IOUT": TG_Y - 3.6, "TAP600": TG_Y - 2.7, "SEL": TG_Y - 1.8}
for device in (nmos, pmos):
    for k, net in enumerate(["IOUT", "SEL", "TAP600"]):
        y = buses[net]
        drawing.strips(device, [k], y, device.top)
        cuts("Via1", device.strip(k) + 0.02, y + 0.06, device.strip(k) + 0.28, y + 0.44)
for net, y in buses.items():
    rect("Metal2", NMOS_X - 0.5, y, pmos.right + 0.5, y + 0.5)
label("Metal2", "SEL", pmos.right + 0.25, buses["SEL"] + 0.25)

# gates up to Metal3 lines, RNG over RNGB
gate_lines = {"RNG": TG_Y + TG_W + 3.0, "RNGB": TG_Y + TG_W + 4.0}
for device, nets in ((nmos, ["RNG", "RNGB"]), (pmos, ["RNGB", "RNG"])):
    for j, net in enumerate(nets):
        x1, y1, x2, y2 = drawing.gate_strap(device, [j], 1)
        middle = (x1 + x2) / 2
        via("Metal1", middle - 0.2, y1, middle + 0.2, y2)
        rect("Metal2", middle - 0.2, y1, middle + 0.2, gate_lines[net] + 0.5)
        cuts("Via2", middle - 0.2, gate_lines[net] + 0.06, middle + 0.2, gate_lines[net] + 0.44)
for net, y in gate_lines.items():
    rect("Metal3", NMOS_X - 0.5, y, pmos.right + 0.5, y + 0.5)
    label("Metal3", net, NMOS_X - 0.25, y + 0.25)

# IOUT and the tap from the array's tracks up to the gates' buses on Metal3
for net, x, unit_index, y in (("IOUT", NMOS_X - 1.5, upper[0], track["top"]["IOUT"]),
                              ("TAP600", NMOS_X - 2.5, lower[0], track[tap_side]["TAP600"])):
    rect("Metal2", x - 0.3, y, centres[unit_index], y + 0.5)
    rect("Metal2", x - 0.3, buses[net], NMOS_X, buses[net] + 0.5)
    rect("Metal3", x - 0.3, y, x + 0.3, buses[net] + 0.5)
    cuts("Via2", x - 0.2, y + 0.06, x + 0.2, y + 0.44)
    cuts("Via2", x - 0.2, buses[net] + 0.06, x + 0.2, buses[net] + 0.44)
label("Metal3", "IOUT", NMOS_X - 1.5, (track["top"]["IOUT"] + buses["IOUT"]) / 2)
label("Metal3", "TAP600", NMOS_X - 2.5, (track["top"]["IOUT"] + buses["IOUT"]) / 2)

# the PMOS pair's well on IOUT, tied at its right-hand side
tie_x = pmos.right + 1.0
drawing.tap("ntap1", tie_x, buses["IOUT"], 1.0, TG_Y + TG_W - buses["IOUT"])
rect("Metal2", pmos.right, buses["IOUT"], tie_x + 1.0, buses["IOUT"] + 0.5)
cuts("Via1", tie_x + 0.2, buses["IOUT"] + 0.06, tie_x + 0.8, buses["IOUT"] + 0.44)
rect("NWell", PMOS_X - 1.2, buses["IOUT"] - 0.6, tie_x + 1.5, TG_Y + TG_W + 1.6)

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_string.gds")
