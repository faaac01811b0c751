"""Parameters of the Verilog-A model from the block runs, and its error against the transistors."""

import math

from .core import check_running
from .tc import SCALE as TC_SCALE, check_settled
from .wrdata import MeasureError, read_table

COLD, HOT, ROOM = -40.0, 105.0, 27.0
SPAN_TOLERANCE = 0.01
RANGES = ("600", "1000")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# set by the block decks (the density ratio is also the design's N)
DENSITY_RATIO = 8.0
HELD_VOLTS = 1.0

# a core leg carries about 5 uA; a core in its zero state carries nA
LEAST_CURRENT = 1e-6

# the model's parameters, in the order of model/vildualref.va
CUBICS = ("vbe", "eta", "replica", "k1_600", "k0_600", "k1_1000", "k0_1000", "offset", "lambda", "ksup", "ksup2",
          "buffer_600", "buffer_1000")
MODEL = "vildualref_fit"


def sweep(folder, name, vectors, scale="temp-sweep"):
    temperatures, columns = read_table(folder / name, scale, [f"v({vector})" for vector in vectors])
    if abs(temperatures[0] - COLD) > SPAN_TOLERANCE or abs(temperatures[-1] - HOT) > SPAN_TOLERANCE:
        raise MeasureError(f"{name}: sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                           f"expected {COLD:g} to {HOT:g} C")
    return temperatures, columns


def same_grid(first, second, names):
    if len(first) != len(second) or any(abs(a - b) > SPAN_TOLERANCE for a, b in zip(first, second)):
        raise MeasureError(f"{names[0]} and {names[1]} are not on the same temperatures")


def at_temperatures(temperatures, other, values, names):
    """The values of a finer sweep at each of the given temperatures, which it must hold."""
    picked = []
    for temperature in temperatures:
        index = min(range(len(other)), key=lambda k: abs(other[k] - temperature))
        if abs(other[index] - temperature) > SPAN_TOLERANCE:
            raise MeasureError(f"{names[1]} has no point at {temperature:g} C, where {names[0]} has one")
        picked.append(values[index])
    return picked


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_cubic(temperatures, values):
    """Least-squares c0..c3 of values = c0 + c1 dT + c2 dT^2 + c3 dT^3, dT = T - 27 C."""
    if len(temperatures) < 4:
        raise MeasureError(f"{len(temperatures)} points can't fix a cubic")

    # solved in dT/100 to keep the normal equations well conditioned
    scaled = [(temperature - ROOM) / 100.0 for temperature in temperatures]
    powers = [[u ** k for k in range(4)] for u in scaled]
    matrix = [[sum(row[i] * row[j] for row in powers) for j in range(4)] for i in range(4)]
    vector = [sum(row[i] * value for row, value in zip(powers, values)) for i in range(4)]
    return [coefficient / 100.0 ** k for k, coefficient in enumerate(solve(matrix, vector))]


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def check_current(name, temperatures, currents):
    for temperature, current in zip(temperatures, currents):
        if current < LEAST_CURRENT:
            raise MeasureError(f"{name}: core not running at {temperature:g} C ({current * 1e9:.1f} nA out)")


def curves(folder):
    """Each quantity that the model takes as a cubic, at the block runs' temperatures, and the runs' AVDD."""
    found = {}

    # Q1 group in the ideal PTAT loop
    temperatures, (vbe, current, dvbe, load) = sweep(folder, "npn_group.dat", ["vbe", "iq1", "dvbe", "load"])
    check_current("npn_group.dat", temperatures, current)
    found["vbe"] = temperatures, vbe
    found["replica"] = temperatures, [base / q1 for base, q1 in zip(load, current)]
    found["eta"] = temperatures, [difference / (thermal_voltage(temperature) * math.log(DENSITY_RATIO))
                                  for temperature, difference in zip(temperatures, dvbe)]

    # resistor ratios
    temperatures, (r1, r0, lower, whole) = sweep(folder, "resistors.dat", ["r1", "r0", "rlower", "rall"])
    for name, tap in (("600", lower), ("1000", whole)):
        found[f"k1_{name}"] = temperatures, [a / b for a, b in zip(tap, r1)]
        found[f"k0_{name}"] = temperatures, [a / b for a, b in zip(tap, r0)]

    # core in its own loop: offset, OUT leg and supply
    temperatures, (held, offset, supply) = sweep(folder, "core_held.dat", ["iout", "offset", "avdd"])
    runs = {"core_held.dat": [held]}
    for name, vectors in (("core_follow.dat", ["iout", "va"]), ("core_supply_lower.dat", ["iout", "avdd"]),
                          ("core_supply_upper.dat", ["iout", "avdd"])):
        other, runs[name] = sweep(folder, name, vectors)
        same_grid(temperatures, other, ("core_held.dat", name))
    for name, (currents, *_) in runs.items():
        check_current(name, temperatures, currents)
    if max(supply) - min(supply) > 1e-6:
        raise MeasureError("core_held.dat: AVDD moves during the sweep")
    found["offset"] = temperatures, offset
    follow, va = runs["core_follow.dat"]
    found["lambda"] = temperatures, [(at_va - at_held) / (at_va * (HELD_VOLTS - volts))
                                     for at_va, at_held, volts in zip(follow, held, va)]

    # I_out / I_held - 1 = ksup dV + ksup2 dV^2 through the two supply steps
    found["ksup"], found["ksup2"] = (temperatures, []), (temperatures, [])
    lower, upper = runs["core_supply_lower.dat"], runs["core_supply_upper.dat"]
    for index, base in enumerate(held):
        steps = [(volts[index] - supply[index], current[index] / base - 1.0) for current, volts in (lower, upper)]
        (step_lower, rise_lower), (step_upper, rise_upper) = steps
        if min(abs(step_lower), abs(step_upper), abs(step_upper - step_lower)) < 1e-3:
            raise MeasureError("core_supply_lower.dat and core_supply_upper.dat need two distinct supply steps")
        quadratic = (rise_upper / step_upper - rise_lower / step_lower) / (step_upper - step_lower)
        found["ksup"][1].append(rise_lower / step_lower - quadratic * step_lower)
        found["ksup2"][1].append(quadratic)

    # buffer
    for name in RANGES:
        temperatures, (offset,) = sweep(folder, f"buffer_{name}.dat", ["offset"])
        found[f"buffer_{name}"] = temperatures, offset
    return found, supply[0]


def fit(folder):
    """Return the model's parameters as (name, value), and write its .model card."""
    found, supply = curves(folder)
    parameters = [("tnom", ROOM), ("n", DENSITY_RATIO), ("vsup", supply)]
    for name in CUBICS:
        temperatures, values = found[name]
        parameters += [(f"{name}_{k}", value) for k, value in enumerate(fit_cubic(temperatures, values))]

    card = [f".model {MODEL} vildualref"] + [f"+ {name}={value:.10e}" for name, value in parameters]
    (folder / "model_card.spice").write_text("\n".join(card) + "\n")
    return parameters, []


def worst_error(model, transistors):
    """Largest |model - transistors| in volts, and the index where it falls."""
    errors = [abs(a - b) for a, b in zip(model, transistors)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index


def error(folder):
    """model_err_RANGE_mv: the largest |model - transistors| over the sweep."""
    figures, problems = [], []
    for name in RANGES:
        try:
            temperatures, (vref, ptat, drift) = sweep(folder, f"tc_{name}.dat", ["vref", "ptat", "drift"], TC_SCALE)
            check_running(f"tc_{name}.dat", temperatures, ptat, "C")
            check_settled(f"tc_{name}.dat", temperatures, drift)
            model_temperatures, (model,) = sweep(folder, f"model_{name}.dat", ["vref"])
            model = at_temperatures(temperatures, model_temperatures, model, (f"tc_{name}.dat", f"model_{name}.dat"))
            worst, _ = worst_error(model, vref)
            figures.append((f"model_err_{name}_mv", worst * 1e3))
        except MeasureError as problem:
            problems.append(str(problem))
    return figures, problems
