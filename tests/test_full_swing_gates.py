"""Every sg13_hv device whose gate sees the full AVDD swing is drawn long enough.

The kit rates sg13_hv at 3.3 V VGS and AVDD reaches 3.6 V, so such gates are
drawn at L of at least 0.6 um (NMOS) or 0.5 um (PMOS).
"""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
FULL_SWING = {"en", "enb", "en_o", "range", "rng", "rngb", "sense", "koff", "unreg", "tmr", "hold",
              "avss", "avdd"}
LEAST = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
SCALE = {"u": 1.0, "n": 1e-3}


def devices():
    found = []
    for path in sorted(CELLS.glob("vildualref_*.spice")):
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if len(words) > 5 and words[0].lower().startswith("x") and words[5] in LEAST:
                length = re.search(r"\bl=([\d.]+)([un])", line)
                assert length, f"{path.name}: no length on '{line}'"
                found.append((path.name, words[0], words[5], words[2].lower(), words[3].lower(),
                              float(length[1]) * SCALE[length[2]]))
    return found


def full_swing(kind, gate, source):
    if gate == source:
        return False
    if gate in ("avss", "avdd"):
        return (kind == "sg13_hv_pmos") == (gate == "avss")
    return gate in FULL_SWING


def test_cells_hold_devices():
    assert len(devices()) > 40


@pytest.mark.parametrize("cell, name, kind, gate, source, length",
                         [device for device in devices() if full_swing(device[2], device[3], device[4])])
def test_full_swing_gate_length(cell, name, kind, gate, source, length):
    assert length >= LEAST[kind], f"{cell} {name}: gate on {gate} at L = {length} um"
