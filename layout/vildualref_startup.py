# Draws vildualref_startup with the kit's PCells, run as $PYTHON_EXE layout/vildualref_startup.py [out.gds]
import sys
from collections import defaultdict

from primitives import Drawing

# Bands, bottom to top: substrate tie, NMOS row (gates up) with the replica npns
# at its right end, routing channel, well tie, PMOS row (gates down), well tie,
# xmw1, well tie. PMOS terminals drop to the channel on Metal2, NMOS terminals
# climb to it on Metal4, and the channel's tracks are Metal3, one per net.
LEFT = 3.0
GAP = 0.6
PTAP_Y = 0.3
NMOS_TOP = 5.0
TRACK_Y = 6.8
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
# SENSE has an empty track on either side and quiet nets beyond, away from GATE and
# WEAK, because every fF on it delays the kick's release (about 0.04 mV of VA - VB a
# fF at ff and -40 C)
TRACKS = ["STAGE1", "ENB", "WSW", "AVSS", "", "SENSE", " ", "WMID", "HOLD", "UNREG", "TMR", "KOFF", "GATE", "WEAK",
          "EN", "AVDDW"]
NTAP_LOW = 15.6
PMOS_Y = 18.5
NTAP_MID = 22.4
WEAK_Y = 25.3
NTAP_TOP = 27.7
SPINE_X = 202.0
NPN_Y = 3.4

# ports labelled on their tracks at the left edge
LEFT_PORTS = ["GATE", "STAGE1", "EN", "ENB", "HOLD"]
EDGE_X = -0.5

drawing = Drawing("vildualref_startup")
rect, cuts, via, label, place, tap = (drawing.rect, drawing.cuts, drawing.via, drawing.label, drawing.place,
                                      drawing.tap)
track_x = defaultdict(list)


def track(net):
    return TRACK_Y + TRACK_PITCH * TRACKS.index(net)


def cut(name, x, y):
    rect(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def drop(net, x, y):
    """Via1 at (x, y) and a Metal2 line down to the net's track."""
    low = track(net)
    cut("Via1", x, y)
    rect("Metal2", x - 0.1, low, x + 0.1, y + 0.145)
    cut("Via2", x, low + TRACK_WIDTH / 2)
    track_x[net].append(x)


def climb(net, x, y):
    """Via1 to Via3 stacked at (x, y) and a Metal4 line up to the net's track."""
    high = track(net) + TRACK_WIDTH
    for name in ("Via1", "Via2", "Via3"):
        cut(name, x, y)
    rect("Metal2", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    rect("Metal3", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    rect("Metal4", x - 0.1, y - 0.375, x + 0.1, high)
    cut("Via3", x, high - TRACK_WIDTH / 2)
    track_x[net].append(x)


def gate_head(device, x, side):
    """Gate strap on every finger with a Metal1 landing at x, wide enough for a via
    on the short gates; returns the strap's middle height."""
    box = drawing.gate_strap(device, [0], side)
    rect("Metal1", x - 0.15, box[1], x + 0.15, box[3])
    return (box[1] + box[3]) / 2


# NMOS row, tops aligned; (name, w, l, drain, gate, source, gate via along the gate)

NMOS = [
    ("xmll", 0.5, 40, "KOFF", "WMID", "AVSS", 0.5),
    ("xmtl", 0.5, 40, "TMR", "WMID", "AVSS", 0.8),
    ("xmun", 2, 30, "UNREG", "STAGE1", "AVSS", 0.5),
    ("xmw3", 1, 4, "WMID", "WMID", "AVSS", 0.5),
    ("xmw2", 1, 4, "WEAK", "WEAK", "WMID", 0.5),
    ("xmwe", 0.5, 0.6, "WSW", "EN", "AVSS", 0.5),
    ("xmkd", 1, 0.6, "KOFF", "ENB", "AVSS", 0.5),
    ("xmud", 1, 0.6, "UNREG", "ENB", "AVSS", 0.5),
    ("xmtu", 1, 1, "TMR", "UNREG", "AVSS", 0.5),
    ("xmte", 1, 0.6, "TMR", "ENB", "AVSS", 0.5),
    ("xmhn", 2, 1, "HOLD", "TMR", "AVSS", 0.5),
    # the SENSE devices together at the right end, under xmw4
    ("xmtk", 1, 20, "TMR", "SENSE", "AVSS", 0.5),
    ("xmk", 1, 10, "GATE", "SENSE", "AVSS", 0.5),
    ("xmln", 1, 1, "KOFF", "SENSE", "AVSS", 0.5),
    ("xml", 1, 1, "SENSE", "KOFF", "AVSS", 0.5),
    ("xmds", 1, 0.6, "SENSE", "ENB", "AVSS", 0.5),
    # drawn with its source on the right, next to the npns
    ("xmc", 1, 1, "SENSE", "WEAK", "QC", 0.5),
]


def nmos_row():
    x = LEFT
    for name, width, length, drain, gate, source, along in NMOS:
        device = drawing.mos("nmosHV", x, NMOS_TOP - width, width, length, 1)
        left, right = (drain, source) if name == "xmc" else (source, drain)
        for k, net in ((0, left), (1, right)):
            centre = device.strip(k) + 0.15
            if net == "AVSS":
                drawing.strips(device, [k], PTAP_Y + 0.5)
            elif net == "QC":
                drawing.strips(device, [k])
                cut("Via1", centre, NPN_Y + 1.13)
                qc_start = centre - 0.15
            else:
                drawing.strips(device, [k])
                climb(net, centre, NMOS_TOP - width / 2)
        x_gate = device.gate(0) + length * along
        climb(gate, x_gate, gate_head(device, x_gate, 1))
        x = device.right + GAP
    right = x - GAP
    rect("ThickGateOx", LEFT - 0.62, NMOS_TOP - 2 - 1.4, right + 0.62, NMOS_TOP + 1.4)
    return right, qc_start


# replica npns side by side on the bottom edge, right of xmc

def npn_pair(left, qc_start):
    npn = drawing.kit_cell("npn13G2")
    centres = [left + 3.35, left + 3.35 + 6.7]
    for x in centres:
        place(npn, x, NPN_Y)

    # substrate rings contacted under a Metal1 frame, the shared side as one piece
    ring_x = [centres[0] - 2.9, centres[0] + 2.9, centres[1] - 2.9, centres[1] + 2.9]
    ring_y = [NPN_Y - 2.88, NPN_Y + 3.33]
    for x in ring_x:
        rect("Metal1", x - 0.25, ring_y[0] - 0.25, x + 0.25, ring_y[1] + 0.25)
        cuts("Cont", x - 0.08, ring_y[0] + 0.33, x + 0.08, ring_y[1] - 0.33)
    rect("Metal1", ring_x[1] - 0.25, ring_y[0] - 0.25, ring_x[2] + 0.25, ring_y[1] + 0.25)
    for y in ring_y:
        rect("Metal1", ring_x[0] - 0.25, y - 0.25, ring_x[-1] + 0.25, y + 0.25)
        for low, high in ((ring_x[0], ring_x[1]), (ring_x[2], ring_x[3])):
            cuts("Cont", low + 0.33, y - 0.08, high - 0.33, y + 0.08)
        for x in ring_x:
            cuts("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # emitters to the rings on Metal2
    for x in centres:
        rect("Metal2", x - 2.9 - 0.2, NPN_Y - 0.785, x + 2.9 + 0.2, NPN_Y + 0.77)
        for side in (-1, 1):
            cuts("Via1", x + side * 2.9 - 0.1, NPN_Y - 0.7, x + side * 2.9 + 0.1, NPN_Y + 0.7)

    # collectors to xmc's source, bases to VA at the bottom edge
    rect("Metal2", qc_start, NPN_Y + 1.03, centres[1] + 0.95, NPN_Y + 1.23)
    label("Metal2", "QC", centres[0], NPN_Y + 1.13)
    rect("Metal2", centres[0] - 0.95, NPN_Y - 1.3, centres[1] + 0.95, NPN_Y - 1.04)
    for x in centres:
        cuts("Via1", x - 0.8, NPN_Y + 1.035, x + 0.8, NPN_Y + 1.225)
        cuts("Via1", x - 0.8, NPN_Y - 1.235, x + 0.8, NPN_Y - 1.045)
    middle = (centres[0] + centres[1]) / 2
    rect("Metal2", middle - 0.3, 0.0, middle + 0.3, NPN_Y - 1.04)
    label("Metal2", "VA", middle, 0.1)
    return ring_x[0], ring_x[-1] + 0.25


# PMOS row, bottoms aligned and its right end over the NMOS row's, so the SENSE
# devices of both rows sit together; the matched group xmwd, xmw4, xmw5 between dummies
# (name, w, l, source, gate, drain)

PMOS = [
    ("xmwu", 1, 0.5, "AVDD", "EN", "AVDDW"),
    ("xmup", 2, 6, "AVDD", "GATE", "UNREG"),
    ("xmt", 1, 12, "AVDD", "GATE", "TMR"),
    ("xmhp", 1, 10, "AVDD", "TMR", "HOLD"),
    ("xmlc", 1, 8, "AVDD", "GATE", "LATCHS"),
    ("xmlp", 1, 1, "LATCHS", "SENSE", "KOFF"),
    ("dummy", 2, 8, "AVDD", "AVDD", "AVDD"),
    ("xmwd", 2, 8, "AVDD", "AVDDW", "AVDDW"),
    ("xmw4", 2, 17, "AVDD", "AVDDW", "SENSE"),
    ("xmw5", 2, 8, "AVDD", "AVDDW", "WEAK"),
    ("dummy", 2, 8, "AVDD", "AVDD", "AVDD"),
]
PMOS_GAP = 1.0


def pmos_row(right_end):
    x = right_end - sum(length + 0.68 for _, _, length, _, _, _ in PMOS) - PMOS_GAP * (len(PMOS) - 1)
    left, devices, latchs = x, {}, []
    group = []
    for name, width, length, source, gate, drain in PMOS:
        device = drawing.mos("pmosHV", x, PMOS_Y, width, length, 1)
        devices[name] = device
        for k, net in ((0, source), (1, drain)):
            centre = device.strip(k) + 0.15
            if net == "AVDD":
                drawing.strips(device, [k], PMOS_Y, NTAP_MID + 0.5)
            elif net == "LATCHS":
                drawing.strips(device, [k])
                latchs.append(device.strip(k))
            elif name == "xmwd":
                drawing.strips(device, [k], PMOS_Y - 0.95)
            else:
                drawing.strips(device, [k])
                drop(net, centre, PMOS_Y + 0.25)
        if name == "dummy":
            # gate, source and drain all on the well tie above
            drawing.gate_strap(device, [0], 1)
            rect("Metal1", device.strip(0) + 0.02, device.top, device.strip(1) + 0.28, NTAP_MID + 0.5)
        elif gate == "AVDDW":
            group.append(device)
        else:
            x_gate = device.gate(0) + length / 2
            drop(gate, x_gate, gate_head(device, x_gate, -1))
        x = device.right + PMOS_GAP

    # LATCHS between xmlc's drain and xmlp's source
    rect("Metal1", latchs[0] + 0.02, PMOS_Y, latchs[1] + 0.28, PMOS_Y + 1)
    label("Metal1", "LATCHS", (latchs[0] + latchs[1]) / 2 + 0.15, PMOS_Y + 0.5)

    # one strap over the group's gates, its via under the middle device
    for device in group:
        drawing.gate_strap(device, [0], -1)
    rect("Metal1", group[0].gate(0) + 0.15, PMOS_Y - 0.95, group[-1].gate(0) + group[-1].length - 0.15,
         PMOS_Y - 0.45)
    drop("AVDDW", group[1].gate(0) + group[1].length / 2, PMOS_Y - 0.7)

    right = x - PMOS_GAP
    rect("ThickGateOx", left - 0.62, PMOS_Y - 1.4, right + 0.62, PMOS_Y + 2 + 1.4)
    return right


# xmw1: one 200 um gate, contacted near its source end only

def weak_device():
    device = drawing.mos("pmosHV", 0.0, WEAK_Y, 0.5, 200, 1)
    drawing.strips(device, [0, 1])
    drop("AVDDW", device.strip(0) + 0.15, WEAK_Y + 0.25)
    drop("WSW", device.strip(1) + 0.15, WEAK_Y + 0.25)
    x = device.gate(0)
    rect("GatPoly", x, WEAK_Y - 1.1, x + 2.0, WEAK_Y - 0.18)
    cuts("Cont", x + 0.2, WEAK_Y - 0.95, x + 1.8, WEAK_Y - 0.58)
    rect("Metal1", x + 0.15, WEAK_Y - 0.95, x + 1.85, WEAK_Y - 0.45)
    # the gate's Metal2 line runs on down to the substrate tie
    x_gate = x + 1.26
    drop("AVSS", x_gate, WEAK_Y - 0.7)
    rect("Metal2", x_gate - 0.1, PTAP_Y + 0.2, x_gate + 0.1, track("AVSS"))
    cut("Via1", x_gate, PTAP_Y + 0.39)
    return device.right


# MIMs over the NMOS row: (name, side, left edge of the MIM, bottom, net of the top plate)

MIMS = [
    ("xct", 22, 6.3, 1.6, "TMR"),
    ("xckoff", 15, 35.8, 1.6, "KOFF"),
    ("xcsw", 5, 58.3, 6.2, "WSW"),
]
PAD = 1.64


def mims():
    for name, side, x, y, net in MIMS:
        place(drawing.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)

        # top plate to a pad on its right, down to the net's track
        centre = track(net) + TRACK_WIDTH / 2
        pad = x + side + 0.6 + 1.0
        rect("TopMetal1", x + side - 1.0, centre - PAD / 2, pad + PAD, centre + PAD / 2)
        via("Metal4", pad, centre - PAD / 2, pad + PAD, centre + PAD / 2, upper="TopMetal1")
        cut("Via3", pad + PAD / 2, centre)
        track_x[net].append(pad + PAD / 2)

        # bottom plate to AVSS through a tab on its left
        centre = track("AVSS") + TRACK_WIDTH / 2
        tab = x - 0.6 - PAD
        via("Metal4", tab, centre - PAD / 2, tab + PAD + 0.6, centre + PAD / 2)
        cut("Via3", tab + PAD / 2, centre)
        track_x["AVSS"].append(tab + PAD / 2)


nmos_right, qc_start = nmos_row()
npn_left, npn_right = npn_pair(nmos_right + 1.5, qc_start)
pmos_right = pmos_row(nmos_right)
weak_right = weak_device()
mims()

# substrate tie under the NMOS row, joined to the npn rings
tap("ptap1", 0.0, PTAP_Y, npn_left - 1.0, 0.78)
rect("Metal1", npn_left - 1.3, PTAP_Y + 0.09, npn_left, PTAP_Y + 0.69)
label("Metal1", "AVSS", 0.5, PTAP_Y + 0.39)

# well ties on both sides of each PMOS row, joined by a spine at the right edge
for y in (NTAP_LOW, NTAP_MID, NTAP_TOP):
    tap("ntap1", 0.0, y, weak_right + 0.3, 1.0)
    rect("Metal1", 0.21, y + 0.03, SPINE_X + 0.5, y + 0.97)
rect("Metal1", SPINE_X, NTAP_LOW + 0.03, SPINE_X + 0.5, NTAP_TOP + 0.97)
rect("NWell", -0.8, NTAP_LOW - 0.24, weak_right + 0.8, NTAP_TOP + 1.24)
label("Metal1", "AVDD", SPINE_X + 0.25, NTAP_MID + 0.5)

# channel tracks
for net in LEFT_PORTS:
    track_x[net].append(EDGE_X + 0.3)
for net, xs in track_x.items():
    low = track(net)
    rect("Metal3", min(xs) - 0.3, low, max(xs) + 0.3, low + TRACK_WIDTH)
for net in LEFT_PORTS:
    label("Metal3", net, EDGE_X + 0.1, track(net) + TRACK_WIDTH / 2)

# inner nets that testbenches probe, labelled so that they keep their names
for net in ("SENSE", "WMID", "UNREG", "TMR", "KOFF", "WEAK", "AVDDW", "WSW"):
    label("Metal3", net, min(track_x[net]), track(net) + TRACK_WIDTH / 2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_startup.gds"
drawing.write(out)
