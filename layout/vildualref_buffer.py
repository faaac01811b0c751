# Draws vildualref_buffer with the kit's PCells, run as $PYTHON_EXE layout/vildualref_buffer.py [out.gds]
import sys
from collections import defaultdict

from primitives import Drawing

# driver row along the bottom edge, MIM above its left part
DRIVER_X, DRIVER_Y = 2.0, 3.0
MIM_X, MIM_Y, MIM_SIDE = 1.0, 9.0, 51.5

# Metal3 trunks between the MIM and the device column
TRUNK_WIDTH = 0.6
TRUNKS = {"AVSS": 54.6, "VREF": 55.8, "tail": 57.0, "mirror": 58.2, "stage1": 59.4,
          # beside the switches, right of the input pair
          "VREF_RIGHT": 111.4, "precharge": 112.6, "PBIAS": 113.8, "ENB": 124.0}

# device column, bottom to top: NMOS band, input pair, PBIAS row, Rz
COLUMN_X = 62.5
COLUMN_TAP_Y = 7.6
LOAD_Y = 10.0
LOAD_GAP = 0.6
BIAS_X = 93.0
PAIR_Y = 19.0
PBIAS_Y = 42.0
RZ_X, RZ_Y, RZ_PITCH, RZ_SEGMENT = 63.5, 52.7, 1.5, 34.25
RIGHT_EDGE = 124.3

# unit orders, left to right; the PBIAS row ends in a third tail finger
PAIR_UNITS = "ABBABAAB"
PBIAS_UNITS = "CSSTSPSSSCS"
PBIAS_DRAINS = {"C": "precharge", "S": "VREF", "T": "tail", "P": "PBIAS"}

drawing = Drawing("vildualref_buffer")
rect, cuts, via, label, tap = drawing.rect, drawing.cuts, drawing.via, drawing.label, drawing.tap
trunk_spans = defaultdict(list)


def on_trunk(name, y1, y2):
    """Via2 from a Metal2 wire that crosses the trunk."""
    x = TRUNKS[name]
    cuts("Via2", x - 0.2, y1 + 0.06, x + 0.2, y2 - 0.06)
    trunk_spans[name].append((y1, y2))


def to_trunk(name, x, y1, y2):
    """A Metal2 wire from x to the trunk, with a via onto it."""
    xt = TRUNKS[name]
    rect("Metal2", x, y1, xt + TRUNK_WIDTH / 2 if x < xt else xt - TRUNK_WIDTH / 2, y2)
    on_trunk(name, y1, y2)


def row(kind, x, y, width, length, strips):
    """A MOS of len(strips) - 1 fingers with every strip widened on Metal1."""
    device = drawing.mos(kind, x, y, width, length, len(strips) - 1)
    device.nets = strips
    drawing.strips(device, range(len(strips)))
    return device


def net_strips(device, net):
    return [k for k, one in enumerate(device.nets) if one == net]


def extend(device, net, y1, y2):
    """Metal1 on every strip of the net from y1 to y2."""
    drawing.strips(device, net_strips(device, net), y1, y2)


def bus(device, net, y1, y2, x1=None, x2=None):
    """A Metal2 bus across the row, Via1 on every strip of the net; strips reach it on Metal1."""
    for k in net_strips(device, net):
        x = device.strip(k)
        rect("Metal1", x + 0.02, min(y1, device.y), x + 0.28, max(y2, device.y))
        cuts("Via1", x + 0.02, y1 + 0.06, x + 0.28, y2 - 0.06)
    rect("Metal2", device.x - 0.5 if x1 is None else x1, y1, device.right + 0.5 if x2 is None else x2, y2)


def dummy(device, finger):
    """An end finger's gate tied to both of its strips from below."""
    drawing.gate_strap(device, [finger], -1)
    x = device.strip(finger)
    rect("Metal1", x + 0.02, device.y - 0.95, x + device.pitch + 0.28, device.y)


def strap_via(box):
    """Via1 on a gate strap, and the Metal2 pad over it."""
    via("Metal1", *box)


# driver: 14 fingers, a dummy at each end

def driver():
    fingers = 16
    strips = ["AVSS", "AVSS"] + ["VREF" if k % 2 == 0 else "AVSS" for k in range(2, fingers - 1)] + ["AVSS", "AVSS"]
    device = row("nmosHV", DRIVER_X, DRIVER_Y, 2.7, 6.0, strips)
    extend(device, "AVSS", 1.0, DRIVER_Y)
    for end in (0, fingers - 1):
        dummy(device, end)
    bus(device, "VREF", 4.0, 4.7, x1=1.7)
    on_trunk("VREF", 4.0, 4.7)
    label("Metal2", "VREF", 2.5, 4.35)
    strap = drawing.gate_strap(device, range(1, fingers - 1), 1)
    x = TRUNKS["stage1"]
    via("Metal1", x - 0.3, strap[1], x + 0.3, strap[3], upper="Metal3")
    trunk_spans["stage1"].append((strap[1], strap[3]))

    # substrate ties below the row and across the column, joined past the row's end
    tap("ptap1", 1.0, 0.6, RIGHT_EDGE - 1.3, 0.78)
    tap("ptap1", 55.0, COLUMN_TAP_Y, RIGHT_EDGE - 55.3, 0.78)
    rect("Metal1", 105.0, 1.0, 105.6, COLUMN_TAP_Y + 0.4)
    label("Metal1", "AVSS", 1.5, 0.99)
    rect("Metal1", TRUNKS["AVSS"] - 0.3, COLUMN_TAP_Y + 0.09, 55.3, COLUMN_TAP_Y + 0.69)
    x = TRUNKS["AVSS"]
    via("Metal1", x - 0.3, COLUMN_TAP_Y + 0.09, x + 0.3, COLUMN_TAP_Y + 0.69, upper="Metal3")
    trunk_spans["AVSS"].append((COLUMN_TAP_Y + 0.09, COLUMN_TAP_Y + 0.69))


# Miller capacitor: bottom plate (Metal5) on VREF, down to the driver's bus in three places

def miller_cap():
    drawing.place(drawing.pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u"), MIM_X, MIM_Y)
    for x in (10.0, 26.0, 42.0):
        via("Metal2", x, 4.0, x + 1.0, 4.7, upper="Metal5")
        rect("Metal5", x, 4.0, x + 1.0, MIM_Y - 0.3)


# mirror load: dummy | A | B | dummy, one finger each, all the same way round

def mirror_load():
    pieces = [("AVSS", "AVSS"), ("AVSS", "mirror"), ("AVSS", "stage1"), ("AVSS", "AVSS")]
    devices = []
    for index, strips in enumerate(pieces):
        device = row("nmosHV", COLUMN_X + index * (6.38 + 0.3 + LOAD_GAP), LOAD_Y, 4.0, 6.0, list(strips))
        extend(device, "AVSS", COLUMN_TAP_Y + 0.4, LOAD_Y)
        devices.append(device)
    for device in (devices[0], devices[-1]):
        dummy(device, 0)

    # gates joined on top, to the mirror strip of A
    a, b = devices[1], devices[2]
    strap_a = drawing.gate_strap(a, [0], 1)
    strap_b = drawing.gate_strap(b, [0], 1)
    rect("Metal1", strap_a[0], strap_a[1], strap_b[2], strap_a[3])
    extend(a, "mirror", a.top, strap_a[3])
    strap_via((strap_a[0], strap_a[1], strap_a[0] + 0.6, strap_a[3]))
    to_trunk("mirror", strap_a[0] + 0.6, strap_a[1], strap_a[3])

    bus(b, "stage1", 11.6, 12.4, x1=a.x - 0.5)
    to_trunk("stage1", a.x - 0.5, 11.6, 12.4)


# bias NMOS: dummy, the two mirror fingers, the diode, and a last finger shorted on NBIAS

def bias_nmos():
    device = row("nmosHV", BIAS_X, LOAD_Y, 2.0, 4.0, ["AVSS", "AVSS", "PBIAS", "AVSS", "NBIAS", "NBIAS"])
    dummy(device, 0)
    strap = drawing.gate_strap(device, [1, 2, 3, 4], -1)
    rect("Metal1", strap[0], strap[1], device.right - 0.02, strap[3])
    extend(device, "NBIAS", LOAD_Y - 0.95, LOAD_Y)
    extend(device, "AVSS", LOAD_Y + 2.0, 13.6)
    drawing.strips(device, [0], COLUMN_TAP_Y + 0.4, LOAD_Y)
    bus(device, "PBIAS", 10.7, 11.3, x2=TRUNKS["PBIAS"] + 0.3)
    on_trunk("PBIAS", 10.7, 11.3)
    tap("ptap1", BIAS_X - 0.5, 13.2, 113.0 - BIAS_X + 0.5, 0.78)

    # NBIAS leaves up the shorted finger's strip, to the copy on the right
    x = device.strip(5)
    rect("Metal1", x + 0.02, LOAD_Y + 2.0, x + 0.28, 14.5)
    rect("Metal1", x + 0.02, 14.0, 123.66, 14.5)
    rect("Metal1", 123.4, 14.0, 123.66, 23.0)

    # NBIAS pull-down, gate from below
    off = row("nmosHV", 118.0, 10.5, 1.0, 0.6, ["AVSS", "NBIAS"])
    extend(off, "AVSS", COLUMN_TAP_Y + 0.4, off.y)
    extend(off, "NBIAS", off.top, 14.5)
    strap = drawing.gate_strap(off, [0], -1)
    cuts("Via1", *strap)
    rect("Metal2", strap[0], strap[1], RIGHT_EDGE, strap[3])
    on_trunk("ENB", strap[1], strap[3])
    label("Metal2", "ENB", 122.5, (strap[1] + strap[3]) / 2)


# input pair in its own well on tail, 12 um fingers, a dummy at each end

def input_pair():
    fingers = 2 * len(PAIR_UNITS) + 2
    drains = {"A": "stage1", "B": "mirror"}
    strips = ["tail"] + ["tail" if k % 2 else drains[PAIR_UNITS[k // 2 - 1]] for k in range(1, fingers)] + ["tail"]
    device = row("pmosHV", COLUMN_X, PAIR_Y, 12.0, 1.5, strips)
    y0, top = device.y, device.top
    rect("NWell", COLUMN_X - 2.0, y0 - 3.6, device.right + 2.0, top + 3.6)
    for y in (y0 - 2.6, top + 1.6):
        tap("ntap1", COLUMN_X, y, device.right - COLUMN_X, 1.0)
    for k in (0, fingers):
        drawing.strips(device, [k], y0 - 2.1, top + 2.1)
    for end in (0, fingers - 1):
        dummy(device, end)

    bus(device, "tail", y0 + 1.0, y0 + 1.8, x1=TRUNKS["tail"] - 0.3)
    on_trunk("tail", y0 + 1.0, y0 + 1.8)
    bus(device, "stage1", y0 + 5.6, y0 + 6.4, x1=TRUNKS["stage1"] - 0.3, x2=107.2)
    on_trunk("stage1", y0 + 5.6, y0 + 6.4)
    bus(device, "mirror", y0 + 10.2, y0 + 11.0, x1=TRUNKS["mirror"] - 0.3, x2=107.2)
    on_trunk("mirror", y0 + 10.2, y0 + 11.0)

    # gates: SEL on top, FB below, both out to the right edge on Metal2
    units = {name: [j for j in range(1, fingers - 1) if PAIR_UNITS[(j - 1) // 2] == name] for name in "AB"}
    for name, side, port in (("A", 1, "SEL"), ("B", -1, "FB")):
        strap = drawing.gate_strap(device, units[name], side)
        strap_via((strap[2] - 0.6, strap[1], strap[2], strap[3]))
        rect("Metal2", strap[2] - 0.6, strap[1], RIGHT_EDGE, strap[3])
        label("Metal2", port, RIGHT_EDGE - 0.5, (strap[1] + strap[3]) / 2)


# switches right of the pair: HOLD gates below, ENB gates on top

def switches():
    short_off = row("nmosHV", 101.0, 18.0, 1.0, 0.6, ["mirror", "stage1", "AVSS"])
    precharge = row("nmosHV", 104.5, 18.0, 1.0, 2.0, ["precharge", "stage1"])
    hold_off = row("nmosHV", 108.5, 18.0, 1.0, 0.6, ["VREF", "AVSS", "VREF"])
    hold = [(short_off, 0), (precharge, 0), (hold_off, 1)]
    enb = [(short_off, 1), (hold_off, 0)]
    for device, finger in hold:
        cuts("Via1", *drawing.gate_strap(device, [finger], -1))
    for device, finger in enb:
        cuts("Via1", *drawing.gate_strap(device, [finger], 1))
    rect("Metal2", 101.3, 17.0, RIGHT_EDGE, 17.6)
    label("Metal2", "HOLD", RIGHT_EDGE - 0.5, 17.3)
    rect("Metal2", 102.3, 19.4, RIGHT_EDGE, 20.0)
    on_trunk("ENB", 19.4, 20.0)

    for device in (short_off, hold_off):
        extend(device, "AVSS", 16.0, device.y)
    tap("ptap1", 100.6, 15.6, 10.4, 0.78)
    rect("Metal1", 100.7, 13.5, 101.1, 15.7)

    # drains up to their wires on Metal2
    for device in (short_off, precharge):
        bus(device, "stage1", PAIR_Y + 5.6, PAIR_Y + 6.4, x1=device.x, x2=device.right)
    bus(short_off, "mirror", PAIR_Y + 10.2, PAIR_Y + 11.0, x1=short_off.x, x2=short_off.right)
    bus(precharge, "precharge", 22.2, 22.8, x2=TRUNKS["precharge"] + 0.3)
    on_trunk("precharge", 22.2, 22.8)
    bus(hold_off, "VREF", 21.0, 21.6, x2=TRUNKS["VREF_RIGHT"] + 0.3)
    on_trunk("VREF_RIGHT", 21.0, 21.6)


# bias copy and PBIAS pull-up, in a tongue of the PBIAS row's well

def bias_copy():
    rect("NWell", 114.6, 19.9, RIGHT_EDGE, PBIAS_Y - 5.4)
    tap("ntap1", 115.3, 20.6, 7.5, 1.0)

    copy = row("pmosHV", 119.0, 23.0, 10.0, 4.0, ["AVDD", "NBIAS"])
    extend(copy, "AVDD", 21.0, PBIAS_Y - 4.2)
    strap = drawing.gate_strap(copy, [0], -1)
    strap_via((strap[0], strap[1], strap[0] + 0.6, strap[3]))
    rect("Metal2", strap[0], strap[1], RIGHT_EDGE, strap[3])
    label("Metal2", "GATE", RIGHT_EDGE - 0.5, (strap[1] + strap[3]) / 2)

    pullup = row("pmosHV", 116.0, 23.0, 1.0, 0.5, ["AVDD", "PBIAS"])
    extend(pullup, "AVDD", 21.0, pullup.y)
    bus(pullup, "PBIAS", 21.8, 22.4, x1=TRUNKS["PBIAS"] - 0.3, x2=pullup.right)
    on_trunk("PBIAS", 21.8, 22.4)
    gate = pullup.gate(0)
    drawing.gate_strap(pullup, [0], 1)
    strap_via((gate - 0.05, pullup.top + 0.45, gate + 0.55, pullup.top + 1.05))
    rect("Metal2", gate - 0.05, pullup.top + 0.45, RIGHT_EDGE, pullup.top + 1.05)
    label("Metal2", "EN", RIGHT_EDGE - 0.5, pullup.top + 0.75)


# PBIAS mirrors: one row of 5 um x 2 um fingers, drains down to buses under the row

def pbias_row():
    fingers = 2 * len(PBIAS_UNITS) + 3
    strips = ["AVDD"] + ["AVDD" if k % 2 else PBIAS_DRAINS[PBIAS_UNITS[k // 2 - 1]] for k in range(1, fingers - 1)]
    strips += ["tail", "tail"]
    device = row("pmosHV", COLUMN_X, PBIAS_Y, 5.0, 2.0, strips)
    y0, top = device.y, device.top
    rect("NWell", COLUMN_X - 2.0, y0 - 5.4, RIGHT_EDGE, top + 3.4)
    tap("ntap1", COLUMN_X, y0 - 4.6, device.right - COLUMN_X, 1.0)
    tap("ntap1", COLUMN_X, top + 1.7, device.right - COLUMN_X, 1.0)
    extend(device, "AVDD", y0 - 4.2, y0)
    drawing.strips(device, [0], y0, top + 2.2)
    label("Metal1", "AVDD", COLUMN_X + 0.5, y0 - 4.1)

    # The third tail finger ends the row, so the last dummy sits between two tail strips
    # with its gate on them too; it is shorted and carries no current.
    dummy(device, 0)
    dummy(device, fingers - 1)
    strap = drawing.gate_strap(device, range(1, fingers - 1), 1)
    extend(device, "PBIAS", top, strap[3])

    bus(device, "PBIAS", y0 - 0.9, y0 - 0.4)
    on_trunk("PBIAS", y0 - 0.9, y0 - 0.4)
    bus(device, "tail", y0 - 1.7, y0 - 1.2, x1=TRUNKS["tail"] - 0.3)
    on_trunk("tail", y0 - 1.7, y0 - 1.2)
    bus(device, "VREF", y0 - 2.5, y0 - 2.0, x1=TRUNKS["VREF"] - 0.3)
    on_trunk("VREF", y0 - 2.5, y0 - 2.0)
    on_trunk("VREF_RIGHT", y0 - 2.5, y0 - 2.0)
    bus(device, "precharge", y0 - 3.3, y0 - 2.8)
    on_trunk("precharge", y0 - 3.3, y0 - 2.8)


# Rz: four 34.25 um segments in series, a dummy above and below, lying along x

def zero_resistor():
    unit = drawing.pcell("rppd", w="0.5u", l=f"{RZ_SEGMENT}u")
    left, right = RZ_X, RZ_X + RZ_SEGMENT
    heights = [RZ_Y + RZ_PITCH * index for index in range(6)]
    for y in heights:
        drawing.place(unit, right, y, rotation=1)

    def head(index, end):
        x = left - 0.43 if end == "left" else right
        return x, heights[index] + 0.02, x + 0.43, heights[index] + 0.48

    # links: 1-2 right, 2-3 left, 3-4 right
    for low, end in ((1, "right"), (2, "left"), (3, "right")):
        x1, y1, x2, _ = head(low, end)
        rect("Metal1", x1, y1, x2, head(low + 1, end)[3])

    # dummies to the substrate tie below
    tie_y = RZ_Y - 1.5
    tap("ptap1", left - 2.6, tie_y, RZ_SEGMENT + 5.2, 0.78)
    for x in (left - 2.2, right + 1.8):
        rect("Metal1", x, tie_y + 0.1, x + 0.4, heights[5] + 0.48)
        for index in (0, 5):
            x1, y1, x2, y2 = head(index, "left" if x < left else "right")
            rect("Metal1", min(x, x1), y1, max(x + 0.4, x2), y2)
    rect("Metal1", TRUNKS["AVSS"] - 0.3, tie_y + 0.09, left - 2.2, tie_y + 0.69)
    x = TRUNKS["AVSS"]
    via("Metal1", x - 0.3, tie_y + 0.09, x + 0.3, tie_y + 0.69, upper="Metal3")
    trunk_spans["AVSS"].append((tie_y + 0.09, tie_y + 0.69))

    # stage1 end on Metal2 to its trunk
    x1, y1, x2, y2 = head(1, "left")
    rect("Metal1", left - 1.0, y1, x2, y2)
    cuts("Via1", left - 0.95, y1, left - 0.45, y2)
    to_trunk("stage1", left - 0.4, y1 - 0.02, y2 + 0.02)

    # miller end up to TopMetal1 and across to the top plate
    x1, y1, x2, y2 = head(4, "left")
    rect("Metal1", left - 1.0, y1, x2, y2)
    via("Metal1", left - 1.0, y1 - 0.07, left - 0.4, y2 + 0.07, upper="Metal5")
    landing = (left - 2.3, y1 - 0.6, left - 0.6, y1 + 1.1)
    via("Metal5", *landing)
    rect("TopMetal1", MIM_X + MIM_SIDE - 1.0, landing[1], landing[2], landing[3])


driver()
miller_cap()
mirror_load()
bias_nmos()
input_pair()
switches()
bias_copy()
pbias_row()
zero_resistor()

# one thick-oxide region over every MOS and tie
rect("ThickGateOx", 0.5, 0.0, RIGHT_EDGE + 0.6, PBIAS_Y + 8.9)

for name, spans in trunk_spans.items():
    x = TRUNKS[name]
    low, high = min(y for y, _ in spans), max(y for _, y in spans)
    rect("Metal3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)

# inner nets that testbenches probe, labelled so that they keep their names
for name in ("tail", "PBIAS"):
    label("Metal3", name, TRUNKS[name], min(y for y, _ in trunk_spans[name]) + 0.2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_buffer.gds"
drawing.write(out)
