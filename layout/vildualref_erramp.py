# Draws vildualref_erramp with the kit's PCells, run as $PYTHON_EXE layout/vildualref_erramp.py [out.gds]
import sys

from primitives import Drawing

# PMOS row across the bottom, the second stage above it, then the Miller
# MIM with the rppd column beside it; the small devices and xcff sit in a
# column on the right, next to a channel of Metal3 trunks
PMOS_X, PMOS_Y = 1.5, 6.7
NMOS_X, NMOS_Y = 1.5, 25.1
NMOS_TAP_LOW, NMOS_TAP_HIGH = 21.9, 42.1
MIM_X, MIM_Y = 2.1, 48.0
MIM_GAP = 1.2
RES_X, RES_Y = 85.0, 45.43
RES_PITCH = 2.0
RZ_L, RDEG_L = 77.0, 75.0
RZ_UNITS, RDEG_UNITS = 5, 8
SIDE_X = 119.0
SIDE_TAP_X = 116.2
CFF_X, CFF_Y = 118.0, 113.0
RIGHT_EDGE = 132.6

TRUNK_X = {"TAIL": 126.5, "GATE": 128.1, "STAGE2": 129.7, "AVDD": 131.3}
TRUNK_WIDTH = 0.6

# M2 tracks under the resistor column
STAGE2_TRACK = (43.2, 43.8)
STAGE1_TRACK = (44.1, 44.7)

# PMOS units left to right (T tail, G GATE diode, L second-stage load); one
# more L finger sits alone at the right end
PMOS_UNITS = "TGLTGTGLGTGT"

drawing = Drawing("vildualref_erramp")
rect, cuts, via, label, place, pcell, tap = (drawing.rect, drawing.cuts, drawing.via, drawing.label, drawing.place,
                                            drawing.pcell, drawing.tap)
trunk_spans = {net: [] for net in TRUNK_X}


def to_trunk(net, x, y1, y2):
    """A Metal2 wire from x to the net's trunk, with a via onto it."""
    xt = TRUNK_X[net]
    rect("Metal2", x, y1, xt + TRUNK_WIDTH / 2, y2)
    cuts("Via2", xt - 0.2, y1 + 0.06, xt + 0.2, y2 - 0.06)
    trunk_spans[net].append((y1, y2))


def gate_pad(device, j, side):
    """One contact on a short gate's head, under a 0.5 um Metal1 pad; returns the pad."""
    x = device.gate(j)
    centre = x + device.length / 2
    base = device.top if side > 0 else device.y
    near, far = sorted((base + side * 0.18, base + side * 0.9))
    rect("GatPoly", x, near, x + device.length, far)
    middle = base + side * 0.58
    cuts("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    pad = (centre - 0.25, middle - 0.25, centre + 0.25, middle + 0.25)
    rect("Metal1", *pad)
    return pad


# PMOS row: tail, GATE diode and second-stage load, 10 um fingers

def pmos_row():
    drains = {"T": "TAIL", "G": "GATE", "L": "STAGE2"}
    buses = {"AVDD": (-1.0, -0.4), "TAIL": (-1.9, -1.3), "GATE": (-2.8, -2.2), "STAGE2": (-3.7, -3.1)}
    width, length = 10.0, 4.0
    fingers = 2 * len(PMOS_UNITS) + 3
    x0, y0 = PMOS_X, PMOS_Y
    device = drawing.mos("pmosHV", x0, y0, width, length, fingers)
    right = device.right
    bottom_tie, top_tie = -5.2, width + 2.2

    # The odd L finger drains into strip 26; the end dummy beyond it has its gate
    # and both strips on STAGE2, so LVS drops it as a shorted dummy.
    strips = ["AVDD"] + ["AVDD" if k % 2 else drains[PMOS_UNITS[k // 2 - 1]] for k in range(1, fingers - 1)]
    strips += ["STAGE2", "STAGE2"]
    rect("NWell", x0 - 1.0, y0 + bottom_tie - 0.6, right + 1.0, y0 + top_tie + 1.6)

    # sources and drains down to their buses; the left end strip joins the ties
    for k, net in enumerate(strips):
        x = device.strip(k)
        low, high = buses[net]
        drawing.strips(device, [k], y0 + low)
        cuts("Via1", x + 0.02, y0 + low + 0.06, x + 0.28, y0 + high - 0.06)
    drawing.strips(device, [0], y0 + bottom_tie + 0.5, y0 + top_tie + 0.5)
    for net, (low, high) in buses.items():
        rect("Metal2", x0 - 0.5, y0 + low, right + 0.5, y0 + high)
        if net != "AVDD":
            to_trunk(net, right + 0.5, y0 + low, y0 + high)

    # every finger but the dummies on the GATE strap, which goes to its trunk on Metal2
    box = drawing.gate_strap(device, range(1, fingers - 1), 1)
    via("Metal1", *box)
    to_trunk("GATE", box[2], box[1], box[3])

    # end dummies: AVDD on the left, STAGE2 on the right
    for end in (0, fingers - 1):
        drawing.gate_strap(device, [end], -1)
        x = device.strip(end)
        rect("Metal1", x + 0.02, y0 - 0.95, x + device.pitch + 0.28, y0)

    # well ties along both sides, on to the AVDD trunk
    for y in (y0 + bottom_tie, y0 + top_tie):
        tap("ntap1", x0, y, right - x0, 1.0)
        via("Metal1", x0 + 0.2, y + 0.1, right - 0.2, y + 0.9)
        to_trunk("AVDD", right - 0.2, y + 0.1, y + 0.9)
    label("Metal2", "AVDD", x0 + 1.0, y0 + bottom_tie + 0.5)


# second stage: a copy of the core's NMOS load unit, dummy | xm2 | dummy

def second_stage():
    length, width = 30.0, 15.0
    pieces = [["AVSS", "AVSS"], ["STAGE2", "AVSS", "STAGE2"], ["AVSS", "AVSS"]]
    strips, starts, right = drawing.mos_pieces("nmosHV", NMOS_X, NMOS_Y, width, length, pieces, 0.6)
    rect("ThickGateOx", NMOS_X - 0.6, NMOS_Y - 1.3, right + 0.6, NMOS_Y + width + 1.4)
    for x, net in strips:
        if net == "STAGE2":
            via("Metal1", x + 0.02, NMOS_Y + 7.0, x + 0.28, NMOS_Y + 7.8)
    # STAGE2 on Metal2 across the whole row, as STAGE1 is in the core
    rect("Metal2", NMOS_X, NMOS_Y + 7.0, right, NMOS_Y + 7.8)
    to_trunk("STAGE2", right, NMOS_Y + 7.0, NMOS_Y + 7.8)

    # dummy gates to their AVSS strips; the outer strips join the two ties
    for x, piece in zip(starts, pieces):
        if piece == ["AVSS", "AVSS"]:
            drawing.tied_gate(x, NMOS_Y, length)
    for x in (strips[0][0], strips[-1][0]):
        rect("Metal1", x + 0.02, NMOS_TAP_LOW + 0.4, x + 0.28, NMOS_TAP_HIGH + 0.4)

    # gates joined on top and taken up to Metal2 for STAGE1
    drains = [x for x, net in strips if net == "STAGE2"]
    drawing.joined_gates(drains[0], drains[-1], NMOS_Y + width)

    for y in (NMOS_TAP_LOW, NMOS_TAP_HIGH):
        tap("ptap1", NMOS_X - 1.0, y, right + 1.4 - NMOS_X, 0.78)
    label("Metal1", "AVSS", NMOS_X, NMOS_TAP_LOW + 0.4)
    return (drains[0] + drains[-1]) / 2 + 0.15, NMOS_Y + width + 0.45


# Miller MIM, its top plate brought down to a Metal5 landing under it

def miller_cap(stage1_x, strap_y):
    # MIM.g allows 5625 um2 a device, so the 80 x 80 cap is two halves in
    # parallel, their top plates joined across the gap
    for y in (MIM_Y, MIM_Y + 40.0 + MIM_GAP):
        place(pcell("cmim", w="80u", l="40u"), MIM_X, y)
    rect("TopMetal1", MIM_X + 10.0, MIM_Y + 39.0, MIM_X + 70.0, MIM_Y + 41.0 + MIM_GAP)
    landing = (stage1_x - 6.0, STAGE1_TRACK[0], stage1_x + 6.0, MIM_Y - 1.6)
    rect("TopMetal1", landing[0], landing[1], landing[2], MIM_Y + 0.8)
    via("Metal5", *landing)
    via("Metal2", *landing, upper="Metal5")
    rect("Metal2", stage1_x - 3.0, strap_y, stage1_x + 3.0, landing[1] + 0.1)
    rect("Metal2", stage1_x, STAGE1_TRACK[0], SIDE_X + 1.28, STAGE1_TRACK[1])
    label("Metal2", "STAGE1", stage1_x, landing[1] + 0.3)


# rppd column: dummy, Rz, Rdeg, dummy, linked as serpentines on Metal1

def resistors():
    order = ["D"] + ["Z"] * RZ_UNITS + ["R"] * RDEG_UNITS + ["D"]
    lengths = [RZ_L] + [RZ_L] * RZ_UNITS + [RDEG_L] * RDEG_UNITS + [RDEG_L]
    left = [RES_X + RES_PITCH * index for index in range(len(order))]
    for x, length in zip(left, lengths):
        place(pcell("rppd", w="1u", l=f"{length:g}u"), x, RES_Y)

    def pad(index, top):
        y = RES_Y + lengths[index] + 0.13 if top else RES_Y - 0.43
        return left[index] + 0.02, y, left[index] + 0.98, y + 0.3

    def link(first, second, top):
        a, b = pad(first, top), pad(second, top)
        rect("Metal1", a[0], a[1], b[2], a[3])

    def stub(index, top, y):
        x = left[index] + 0.5
        p = pad(index, top)
        rect("Metal1", x - 0.2, min(y, p[1]), x + 0.2, max(y, p[3]))

    # Rz from CCZ at the top of its first unit to STAGE2 at the bottom of its last;
    # Rdeg from DRVS at the top of its first unit to AVSS at the top of its last
    for name in "ZR":
        chain = [index for index, one in enumerate(order) if one == name]
        for number, (first, second) in enumerate(zip(chain, chain[1:])):
            link(first, second, number % 2 == 1)

    rz, rdeg = [index for index, one in enumerate(order) if one == "Z"], [index for index, one in enumerate(order) if one == "R"]
    x = left[rz[0]] + 0.5
    stub(rz[0], True, RES_Y + RZ_L + 0.8)
    via("Metal1", x - 0.6, RES_Y + RZ_L + 0.8, x + 0.6, RES_Y + RZ_L + 2.0, upper="Metal5")
    rect("Metal5", MIM_X + 80.0, RES_Y + RZ_L + 0.8, x + 0.6, RES_Y + RZ_L + 2.0)

    x = left[rz[-1]] + 0.5
    stub(rz[-1], False, STAGE2_TRACK[0])
    via("Metal1", x - 0.2, STAGE2_TRACK[0], x + 0.2, STAGE2_TRACK[1])
    to_trunk("STAGE2", x, *STAGE2_TRACK)

    x = left[rdeg[0]] + 0.5
    drvs_y = RES_Y + RDEG_L + 0.9
    stub(rdeg[0], True, drvs_y + 0.6)
    via("Metal1", x - 0.2, drvs_y, x + 0.2, drvs_y + 0.6)
    rect("Metal2", x - 0.2, drvs_y, SIDE_TAP_X + 0.7, drvs_y + 0.6)

    # dummies on AVSS at both ends, through a strip on their outer side; the
    # last Rdeg unit ends on the right dummy's top pad
    link(rdeg[-1], len(order) - 1, True)
    for index, outer in ((0, left[0] - 1.0), (len(order) - 1, left[-1] + 1.4)):
        stub(index, False, NMOS_TAP_HIGH + 0.4)
        top = pad(index, True)
        rect("Metal1", outer, NMOS_TAP_HIGH + 0.4, outer + 0.4, top[3])
        rect("Metal1", min(outer, top[0]), top[1], max(outer + 0.4, top[2]), top[3])
    return drvs_y


# right-hand column: disable switches, driver, GATE pull-up, feed-forward MIM

def side_column(drvs_y):
    tap("ptap1", SIDE_TAP_X, NMOS_TAP_HIGH + 0.78, 0.78, 110.0 - NMOS_TAP_HIGH - 0.78)

    # NMOS switches on ENB, sources to the tie strip
    enb = []
    for net, y in (("STAGE1", 46.0), ("STAGE2", 50.0), ("TAIL", 54.0)):
        device = drawing.mos("nmosHV", SIDE_X, y, 1.0, 0.6, 1)
        drawing.strips(device, [0, 1])
        rect("Metal1", SIDE_TAP_X + 0.1, y + 0.2, SIDE_X + 0.28, y + 0.8)
        drain = device.strip(1)
        via("Metal1", drain + 0.02, y + 0.1, drain + 0.28, y + 0.9)
        if net == "STAGE1":
            rect("Metal2", drain, STAGE1_TRACK[0], drain + 0.28, y + 0.9)
        else:
            to_trunk(net, drain + 0.02, y + 0.1, y + 0.9)
        pad = gate_pad(device, 0, 1)
        rect("Metal1", pad[0], pad[1], 122.8, pad[3])
        enb.append(pad)
    rect("ThickGateOx", SIDE_X - 0.62, 44.6, SIDE_X + 1.9, 56.4)
    rect("Metal1", 122.3, enb[0][1], 122.8, enb[-1][3])
    rect("Metal1", 122.3, enb[-1][1], RIGHT_EDGE, enb[-1][3])
    label("Metal1", "ENB", RIGHT_EDGE - 0.3, (enb[-1][1] + enb[-1][3]) / 2)

    # GATE pull-up in its own well, tie below it
    y = 86.0
    rect("NWell", 118.4, 82.2, 121.9, 90.5)
    device = drawing.mos("pmosHV", SIDE_X + 0.5, y, 2.0, 0.5, 1)
    tap("ntap1", SIDE_X + 0.2, 82.8, 2.0, 1.0)
    drawing.strips(device, [0], 83.3)
    drawing.strips(device, [1])
    drain = device.strip(1)
    via("Metal1", drain + 0.02, y + 0.2, drain + 0.28, y + 0.8)
    to_trunk("GATE", drain + 0.02, y + 0.2, y + 0.8)
    via("Metal1", SIDE_X + 0.4, 82.9, SIDE_X + 2.0, 83.7)
    to_trunk("AVDD", SIDE_X + 2.0, 82.9, 83.7)
    pad = gate_pad(device, 0, 1)
    via("Metal1", *pad)
    rect("Metal2", pad[0], pad[1], RIGHT_EDGE, pad[3])
    label("Metal2", "EN", RIGHT_EDGE - 0.3, (pad[1] + pad[3]) / 2)

    # driver: DRIVE at the gate, GATE at the drain, DRVS at the source
    y = 97.0
    device = drawing.mos("nmosHV", SIDE_X, y, 10.0, 2.0, 1)
    drawing.strips(device, [0], y, 108.6)
    drawing.strips(device, [1])
    drain = device.strip(1)
    via("Metal1", drain + 0.02, 101.7, drain + 0.28, 102.3)
    to_trunk("GATE", drain + 0.02, 101.7, 102.3)
    box = drawing.gate_strap(device, [0], -1)
    via("Metal1", *box)
    rect("Metal2", box[0], box[1], RIGHT_EDGE, box[3])
    label("Metal2", "DRIVE", RIGHT_EDGE - 0.3, (box[1] + box[3]) / 2)
    via("Metal1", SIDE_X + 0.02, 108.0, SIDE_X + 0.28, 108.6)
    rect("Metal2", 115.3, 108.0, SIDE_X + 0.28, 108.6)
    rect("Metal2", 115.3, 108.0, 115.9, drvs_y + 0.6)

    # feed-forward MIM: bottom plate out to DRVS on the left, top plate down to AVDD
    place(pcell("cmim", w="14u", l="19.5u"), CFF_X, CFF_Y)
    stack = (115.3, drvs_y - 0.6, SIDE_TAP_X + 0.7, drvs_y + 0.6)
    via("Metal2", *stack, upper="Metal5")
    rect("Metal5", stack[0], stack[1], CFF_X + 0.2, stack[3])
    landing = (128.0, 109.6, TRUNK_X["AVDD"] + TRUNK_WIDTH / 2, 111.4)
    rect("TopMetal1", landing[0], landing[1], landing[2], CFF_Y + 0.5)
    via("Metal5", *landing)
    via("Metal3", *landing, upper="Metal5")
    trunk_spans["AVDD"].append((landing[1], landing[3]))


pmos_row()
stage1_x, strap_y = second_stage()
miller_cap(stage1_x, strap_y)
drvs_y = resistors()
side_column(drvs_y)

for net, spans in trunk_spans.items():
    x = TRUNK_X[net]
    low, high = min(y for y, _ in spans), max(y for _, y in spans)
    rect("Metal3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
    if net != "AVDD":
        label("Metal3", net, x, low + 1.0)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_erramp.gds"
drawing.write(out)
