# Draws vildualref_core with the kit's PCells, run as $PYTHON_EXE layout/vildualref_core.py [out.gds]
import sys
from collections import defaultdict

from primitives import Drawing

# npn array, 3 x 3 groups of 4 x 4 inside a ring of dummies
NPN_X, NPN_Y = 4.0, 4.0
NPN_PITCH_X, NPN_PITCH_Y = 5.8, 6.21
NPN_SIDE = 14
GROUP = 4

# channel of vertical Metal3 trunks between the npn array and the other blocks
TRUNK_X = 85.0
TRUNK_PITCH = 1.6
TRUNK_WIDTH = 0.6
TRUNKS = ["VQ2", "VA", "VB", "LOADG", "STAGE1", "TAIL"]

# right-hand column, bottom to top: rppd array, NMOS load, input pair.
# The array's lower tie lines up with the npn ring's bottom row, and its
# upper tie is the load's lower one.
RIGHT_X = 101.5
RES_Y = 4.23
RES_PITCH = 2.0
RES_L = 25.9
RES_DUMMIES = 2
LOAD_X, LOAD_Y = 102.0, 39.23
LOAD_GAP = 0.6
PAIR_X, PAIR_Y = 102.5, 62.5

# mirror legs across the top
LEGS_X, LEGS_Y = 12.0, 96.0

# unit orders, left to right
LEG_UNITS = "ABOOABOBBAAOAOB"
PAIR_UNITS = "ABBABAAB"
SWAP = {"A": "B", "B": "A", "R": "R"}

drawing = Drawing("vildualref_core")
rect, cuts, via, label, place, pcell, tap = (drawing.rect, drawing.cuts, drawing.via, drawing.label, drawing.place,
                                            drawing.pcell, drawing.tap)
trunk_spans = defaultdict(list)


def trunk_x(net):
    return TRUNK_X + TRUNK_PITCH * TRUNKS.index(net)


def to_trunk(net, x, y1, y2):
    """A Metal2 bus from x to the net's trunk, with a via onto it."""
    xt = trunk_x(net)
    rect("Metal2", x, y1, xt + TRUNK_WIDTH / 2 if x < xt else xt - TRUNK_WIDTH / 2, y2)
    cuts("Via2", xt - 0.2, y1 + 0.06, xt + 0.2, y2 - 0.06)
    trunk_spans[net].append((y1, y2))


def on_trunk(net, y1, y2):
    """A via from a Metal2 bus that already crosses the net's trunk."""
    xt = trunk_x(net)
    cuts("Via2", xt - 0.2, y1 + 0.06, xt + 0.2, y2 - 0.06)
    trunk_spans[net].append((y1, y2))


def tap(kind, x, y, length, height):
    place(pcell(kind, w=f"{length:.3f}u", l=f"{height:.2f}u"), x, y)


# npn13G2 array

def npn_array():
    npn = drawing.kit_cell("npn13G2")

    def centre(row, column):
        return NPN_X + column * NPN_PITCH_X, NPN_Y + row * NPN_PITCH_Y

    def group(row, column):
        if min(row, column) == 0 or max(row, column) == NPN_SIDE - 1:
            return None
        return (row - 1) // GROUP, (column - 1) // GROUP

    # devices, dummies shorted on Metal1
    for row in range(NPN_SIDE):
        for column in range(NPN_SIDE):
            x, y = centre(row, column)
            place(npn, x, y)
            if group(row, column) is None:
                rect("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            else:
                # base-collector straps, 0.23 um clear of the 0.7 um emitter strip,
                # because both are wide lines on Metal1
                for side in (-1, 1):
                    rect("Metal1", x + side * 0.58, y - 1.26, x + side * 0.975, y + 1.25)
                cuts("Via1", x - 0.9, y + 1.035, x + 0.9, y + 1.225)

    # The shared substrate rings get contacts and a Metal1 mesh, so every
    # collector has a substrate tie within 3 um.
    ring_x = [centre(0, column)[0] + NPN_PITCH_X / 2 for column in range(-1, NPN_SIDE)]
    ring_y = [NPN_Y + row * NPN_PITCH_Y + 3.33 for row in range(-1, NPN_SIDE)]
    for x in ring_x:
        rect("Metal1", x - 0.25, ring_y[0] - 0.25, x + 0.25, ring_y[-1] + 0.25)
        for low, high in zip(ring_y, ring_y[1:]):
            cuts("Cont", x - 0.08, low + 0.33, x + 0.08, high - 0.33)
    for y in ring_y:
        rect("Metal1", ring_x[0] - 0.25, y - 0.25, ring_x[-1] + 0.25, y + 0.25)
        for low, high in zip(ring_x, ring_x[1:]):
            cuts("Cont", low + 0.33, y - 0.08, high - 0.33, y + 0.08)
        for x in ring_x:
            cuts("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # emitter buses on Metal2, tied to the mesh at every ring crossing
    for row in range(NPN_SIDE):
        y = centre(row, 0)[1]
        rect("Metal2", ring_x[0] - 0.25, y - 0.785, ring_x[-1] + 0.25, y + 0.77)
        for x in ring_x:
            cuts("Via1", x - 0.2, y - 0.7, x + 0.2, y + 0.7)

    # collector-base buses on Metal2, split only in the middle band
    for row in range(1, NPN_SIDE - 1):
        y = centre(row, 0)[1]
        if group(row, 1)[0] != 1:
            to_trunk("VQ2", centre(0, 1)[0] - 0.925, y + 1.01, y + 1.51)
            continue
        for band in range(3):
            x1 = centre(0, 1 + GROUP * band)[0] - 0.925
            x2 = centre(0, GROUP * (band + 1))[0] + 1.9
            if band == 2:
                to_trunk("VQ2", x1, y + 1.01, y + 1.51)
            else:
                rect("Metal2", x1, y + 1.01, x2, y + 1.51)

    # Metal3 over every matched column, broken round Q1
    for column in range(1, NPN_SIDE - 1):
        x = centre(0, column)[0] + 1.5
        middle = group(1, column)[1] == 1
        for band in range(3) if middle else [None]:
            rows = range(1, NPN_SIDE - 1) if band is None else range(1 + GROUP * band, 1 + GROUP * (band + 1))
            low, high = centre(rows[0], 0)[1] + 1.01, centre(rows[-1], 0)[1] + 1.51
            rect("Metal3", x - 0.25, low - 0.1, x + 0.25, high + 0.1)
            for row in rows:
                y = centre(row, 0)[1]
                cuts("Via2", x - 0.2, y + 1.07, x + 0.2, y + 1.45)

    # Q1 leaves the centre group on Metal4
    y = centre(6, 0)[1] + 3.5
    x_va = trunk_x("VA")
    rect("Metal4", centre(0, 1 + GROUP)[0] + 1.1, y - 0.4, x_va + 0.3, y + 0.4)
    for column in range(1 + GROUP, 1 + 2 * GROUP):
        x = centre(0, column)[0] + 1.5
        cuts("Via3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    cuts("Via3", x_va - 0.2, y - 0.3, x_va + 0.2, y + 0.3)
    trunk_spans["VA"].append((y - 0.4, y + 0.4))
    return ring_x[-1], ring_y[0]


# rppd array

def resistor_order():
    """R1A and R1B alternate, R0 in two pairs and a dummy in the middle. The right half
    is the left one mirrored with A and B exchanged, so the centroids of R1A, R1B and
    R0 all fall on the middle dummy and R1A and R1B have the same spread about it."""
    def alternate(first, count):
        return [first if position % 2 == 0 else SWAP[first] for position in range(count)]

    left = alternate("A", 16) + ["R", "R"] + alternate("B", 15)
    return left + ["D"] + [SWAP[one] for one in reversed(left)]


def resistor_array():
    unit = pcell("rppd", w="1u", l=f"{RES_L}u")
    order = ["D"] * RES_DUMMIES + resistor_order() + ["D"] * RES_DUMMIES
    count = len(order)
    centres = [RIGHT_X + RES_PITCH * index + 0.5 for index in range(count)]
    pad_top, pad_bottom = RES_Y + RES_L + 0.13, RES_Y - 0.13
    track = {"A": RES_Y + RES_L + 1.1, "B": RES_Y + RES_L + 2.0, "VA": RES_Y + RES_L + 2.9,
             "VB": RES_Y + RES_L + 3.8, "VQ2": RES_Y + RES_L + 4.7}
    bottom_track = {"A": RES_Y - 1.3, "B": RES_Y - 2.2}
    top_tap, bottom_tap = RES_Y + RES_L + 5.9, RES_Y - 3.5
    for index in range(count):
        place(unit, centres[index] - 0.5, RES_Y)

    def stub(index, y):
        drawing.pad_stub(centres[index], pad_bottom, pad_top, y)

    def to_track(index, y):
        drawing.pad_to_track(centres[index], pad_bottom, pad_top, y)

    # R1A and R1B as serpentines, links on Metal2 tracks
    for name in "AB":
        chain = [index for index, one in enumerate(order) if one == name]
        for link, (left, right) in enumerate(zip(chain, chain[1:])):
            y = track[name] if link % 2 else bottom_track[name]
            to_track(left, y)
            to_track(right, y)
            rect("Metal2", centres[left] - 0.2, y, centres[right] + 0.2, y + 0.5)
        to_track(chain[0], track["V" + name])
        stub(chain[-1], bottom_tap + 0.4)
        if name == "A":
            to_trunk("VA", centres[chain[0]] + 0.2, track["VA"], track["VA"] + 0.5)

    # R0, each pair joined at its lower pads, the pairs on Metal2 at the height
    # of the VA track, which ends left of the first R1A unit
    chain = [index for index, one in enumerate(order) if one == "R"]
    for link, (left, right) in enumerate(zip(chain, chain[1:])):
        if right == left + 1:
            rect("Metal1", centres[left] - 0.48, pad_bottom - 0.3, centres[right] + 0.48, pad_bottom)
        else:
            to_track(left, track["VA"])
            to_track(right, track["VA"])
            rect("Metal2", centres[left] - 0.2, track["VA"], centres[right] + 0.2, track["VA"] + 0.5)
    to_track(chain[0], track["VB"])
    to_track(chain[-1], track["VQ2"])
    to_trunk("VB", centres[chain[0]] + 0.2, track["VB"], track["VB"] + 0.5)
    to_trunk("VQ2", centres[chain[-1]] + 0.2, track["VQ2"], track["VQ2"] + 0.5)

    # dummies shorted to the substrate ties
    for index, one in enumerate(order):
        if one == "D":
            stub(index, top_tap + 0.4)
            stub(index, bottom_tap + 0.4)

    right = centres[-1] + 1.5
    tap("ptap1", RIGHT_X - 1.6, bottom_tap, right - RIGHT_X + 1.6, 0.78)
    return right


def shared_tap(right):
    """One substrate tie strip above the resistors and below the NMOS load."""
    tap("ptap1", RIGHT_X - 1.6, RES_Y + RES_L + 5.9, right - RIGHT_X + 1.6, 0.78)


# NMOS load: four diffusions, dummy | B A | A B | dummy. Each load's drains are
# the outer strips of the two middle diffusions, so LOADG and STAGE1 carry the
# same drain area, and no dummy shares a strip with a load.

def load_row():
    length, width = 30.0, 15.0
    pieces = [["AVSS", "AVSS"], ["LOADG", "AVSS", "STAGE1"], ["STAGE1", "AVSS", "LOADG"], ["AVSS", "AVSS"]]
    strips, starts, right = drawing.mos_pieces("nmosHV", LOAD_X, LOAD_Y, width, length, pieces, LOAD_GAP)
    rect("ThickGateOx", LOAD_X - 0.6, LOAD_Y - 1.3, right + 0.6, LOAD_Y + width + 1.4)
    for x, net in strips:
        if net == "LOADG":
            rect("Metal1", x + 0.02, LOAD_Y + width, x + 0.28, LOAD_Y + width + 0.5)
        if net == "STAGE1":
            via("Metal1", x + 0.02, LOAD_Y + 7.0, x + 0.28, LOAD_Y + 7.8)
    # STAGE1 on Metal2 across the whole row, so it covers every finger alike
    to_trunk("STAGE1", right, LOAD_Y + 7.0, LOAD_Y + 7.8)

    # dummy gates to their AVSS strips
    for x, piece in zip(starts, pieces):
        if piece == ["AVSS", "AVSS"]:
            drawing.tied_gate(x, LOAD_Y, length)

    # load gates joined on top, to the LOADG strips
    loadg = [x for x, net in strips if net == "LOADG"]
    drawing.joined_gates(loadg[0], loadg[-1], LOAD_Y + width)
    to_trunk("LOADG", loadg[0] + 0.02, LOAD_Y + width + 0.45, LOAD_Y + width + 0.95)

    tap("ptap1", RIGHT_X - 1.6, LOAD_Y + width + 2.0, right + 1.0 - RIGHT_X + 1.6, 0.78)
    return right + 1.0


# PMOS rows of S D S units, 20 um fingers, a dummy finger at each end

def pmos_row(x0, y0, length, units, drains, gates, top_gate, tie, buses):
    """Draws the row and returns its wires as (net, x1, x2, y1, y2), on Metal2 but for
    a gate strap that goes to no trunk.

    Every bus runs the full row. A bus at negative heights lies under the row, off
    the gates, and the strips of its net run down to it on Metal1; the lower well
    tie then sits under the lowest bus."""
    fingers = 2 * len(units) + 2
    device = drawing.mos("pmosHV", x0, y0, 20, length, fingers)
    right = device.right
    bottom_tie = min([-3.2] + [low - 1.5 for low, high in buses.values() if high <= 0])
    rect("NWell", x0 - 2.0, y0 + bottom_tie - 1.5, right + 2.0, y0 + 24.7)
    strips = [tie] + [tie if k % 2 else drains[units[k // 2 - 1]] for k in range(1, fingers)] + [tie]
    finger_gates = [tie] + [gates[units[(j - 1) // 2]] for j in range(1, fingers - 1)] + [tie]
    wires = []

    # sources and drains, the two end strips running from tie to tie
    for k, net in enumerate(strips):
        x = device.strip(k)
        low, high = buses[net]
        drawing.strips(device, [k], y0 + min(low, 0))
        cuts("Via1", x + 0.02, y0 + low + 0.06, x + 0.28, y0 + high - 0.06)
        if k in (0, fingers):
            drawing.strips(device, [k], y0 + bottom_tie + 0.5, y0 + 22.7)
    for net, (low, high) in buses.items():
        rect("Metal2", x0 - 0.5, y0 + low, right + 0.5, y0 + high)
        wires.append((net, x0 - 0.5, right + 0.5, y0 + low, y0 + high))

    # gate heads and straps, one net on top and one below; one strap goes up to
    # Metal2 only to reach its trunk
    for end in (0, fingers - 1):
        drawing.gate_strap(device, [end], -1)
    for net in dict.fromkeys(finger_gates[1:-1]):
        used = [j for j, one in enumerate(finger_gates) if one == net]
        box = drawing.gate_strap(device, used, 1 if net == top_gate else -1)
        if net in TRUNKS:
            via("Metal1", *box)
        wires.append((net, box[0], box[2], box[1], box[3]))

    # end dummies tied off
    for end in (0, fingers - 1):
        x = device.strip(end)
        rect("Metal1", x + 0.02, y0 - 0.95, x + device.pitch + 0.28, y0)

    # well ties along both sides
    for y in (y0 + bottom_tie, y0 + 22.2):
        tap("ntap1", x0, y, right - x0, 1.0)
        via("Metal1", x0 + 0.2, y + 0.1, right - 0.2, y + 0.9)
        wires.append((tie, x0 + 0.2, right - 0.2, y + 0.1, y + 0.9))
    return wires


def input_pair():
    buses = {"TAIL": (2.0, 2.8), "STAGE1": (9.6, 10.4), "LOADG": (17.0, 17.8)}
    wires = pmos_row(PAIR_X, PAIR_Y, 10.0, PAIR_UNITS, {"A": "STAGE1", "B": "LOADG"}, {"A": "VA", "B": "VB"},
                     "VA", "TAIL", buses)
    for net, x1, x2, y1, y2 in wires:
        to_trunk(net, x1, y1, y2)


def mirror_legs():
    """No wire crosses the gates: the drains run down to buses under the row, AVDD's
    the nearest to the gates, and only VA and VB go on to trunks, which end there."""
    buses = {"AVDD": (-1.0, -0.4), "VA": (-1.9, -1.3), "VB": (-2.8, -2.2), "IOUT": (-3.7, -3.1)}
    drains = {"A": "VA", "B": "VB", "O": "IOUT"}
    wires = pmos_row(LEGS_X, LEGS_Y, 8.0, LEG_UNITS, drains, dict.fromkeys(drains, "GATE"), "GATE", "AVDD", buses)
    for net, x1, x2, y1, y2 in wires:
        if net in TRUNKS:
            on_trunk(net, y1, y2)
    # the other ports labelled on their first wire: GATE on its Metal1 strap, which
    # lies between the drain strips' ends and the AVDD tie, the others on Metal2
    first = {}
    for net, x1, x2, y1, y2 in wires:
        first.setdefault(net, (x1 + 1.0, (y1 + y2) / 2))
    for net in ("AVDD", "IOUT", "GATE"):
        label("Metal1" if net == "GATE" else "Metal2", net, *first[net])


npn_right, npn_bottom = npn_array()
res_right = resistor_array()
load_right = load_row()
shared_tap(max(res_right, load_right))
input_pair()
mirror_legs()

# AVSS from the npn ring mesh to a spine joining the substrate ties
spine = RIGHT_X - 1.5
rect("Metal1", npn_right, npn_bottom - 0.25, spine + 0.5, npn_bottom + 0.25)
rect("Metal1", spine, npn_bottom - 0.25, spine + 0.5, LOAD_Y + 17.7)
label("Metal1", "AVSS", spine + 0.25, LOAD_Y)

for net, spans in trunk_spans.items():
    x = trunk_x(net)
    low, high = min(y for y, _ in spans), max(y for _, y in spans)
    rect("Metal3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
    label("Metal3", net, x, (low + high) / 2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vildualref_core.gds"
drawing.write(out)
