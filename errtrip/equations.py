# ----------------------------------------------------------------------------
# equations.py : small-signal toggle condition of the relay loop
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

# widest line of a table, in characters
WIDTH = 110


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


# ----------------------------------------------------------------------------
# Equations of the paper's section III
# ----------------------------------------------------------------------------

def first_stage_gain(gm3, rds3, input_resistance):
    """Equation (1): A_v1 = -gm3 (R_ir || rds3)."""
    gm3, rds3 = _positive("gm3", gm3), _positive("rds3", rds3)
    input_resistance = _positive("input_resistance", input_resistance)
    return -gm3 * input_resistance * rds3 / (input_resistance + rds3)


def input_resistance(gm1, rds1, rds3):
    """Equation (2): R_ir = (1/gm1) rds3 / (rds1 + rds3), in ohms."""
    gm1, rds1, rds3 = _positive("gm1", gm1), _positive("rds1", rds1), _positive("rds3", rds3)
    return rds3 / (gm1 * (rds1 + rds3))


def first_stage_gain_approximate(gm1, gm3, rds1, rds3):
    """Equation (3): A_v1 = -(gm3/gm1) rds3 / (rds1 + rds3), for R_ir << rds3."""
    gm1, gm3 = _positive("gm1", gm1), _positive("gm3", gm3)
    rds1, rds3 = _positive("rds1", rds1), _positive("rds3", rds3)
    return -gm3 / gm1 * rds3 / (rds1 + rds3)


def second_stage_gain(current_gain, output_resistance, input_resistance):
    """Equation (4), first form: A_v2 = -A_ir R_o4 / R_ir."""
    current_gain = _positive("current_gain", current_gain)
    output_resistance = _positive("output_resistance", output_resistance)
    input_resistance = _positive("input_resistance", input_resistance)
    return -current_gain * output_resistance / input_resistance


def second_stage_gain_approximate(output_resistance, r1, rds1, rds3):
    """Equation (4), second form: A_v2 = -(R_o4/R1) (rds1 + rds3) / rds3."""
    output_resistance, r1 = _positive("output_resistance", output_resistance), _positive("r1", r1)
    rds1, rds3 = _positive("rds1", rds1), _positive("rds3", rds3)
    return -output_resistance / r1 * (rds1 + rds3) / rds3


def current_gain(gm1, r1):
    """Equation (5): A_ir = 1 / (gm1 R1)."""
    return 1 / (_positive("gm1", gm1) * _positive("r1", r1))


def diode_resistance(gm4, rds4, r2):
    """Equation (6): R_o4 = (rds4 + R2) / (1 + gm4 rds4), in ohms."""
    gm4, rds4, r2 = _positive("gm4", gm4), _positive("rds4", rds4), _positive("r2", r2)
    return (rds4 + r2) / (1 + gm4 * rds4)


def second_stage_gain_expanded(gm4, rds4, r1, r2, rds1, rds3):
    """Equation (7): A_v2 = -(1/R1) (rds1 + rds3)/rds3 (rds4 + R2)/(1 + gm4 rds4)."""
    gm4, rds4 = _positive("gm4", gm4), _positive("rds4", rds4)
    r1, r2 = _positive("r1", r1), _positive("r2", r2)
    rds1, rds3 = _positive("rds1", rds1), _positive("rds3", rds3)
    # The paper prints (7) without the minus sign of (4), which is kept here
    return -(rds1 + rds3) / (r1 * rds3) * (rds4 + r2) / (1 + gm4 * rds4)


def toggles(gain):
    """Equation (8): the loop toggles where A_v1 A_v2 >= 1."""
    try:
        gain = float(gain)
    except (TypeError, ValueError):
        raise ValueError(f"gain is not a number: {gain!r}") from None
    if not math.isfinite(gain):
        raise ValueError(f"gain must be finite, got {gain!r}")
    return gain >= 1


def toggle_quantity(gm1, gm3, gm4, rds4, r1, r2):
    """Equation (9): (gm3/gm1) (rds4 + R2)/R1 / (1 + gm4 rds4), to be compared with 1."""
    gm1, gm3, gm4 = _positive("gm1", gm1), _positive("gm3", gm3), _positive("gm4", gm4)
    rds4, r1, r2 = _positive("rds4", rds4), _positive("r1", r1), _positive("r2", r2)
    return gm3 / gm1 * (rds4 + r2) / r1 / (1 + gm4 * rds4)


# ----------------------------------------------------------------------------
# Figures at one point
# ----------------------------------------------------------------------------

@dataclass
class SmallSignal:
    """Small-signal figures at one open-loop point, in siemens and ohms."""
    gm1: float = None
    rds1: float = None
    gm3: float = None
    rds3: float = None
    gm4: float = None
    rds4: float = None
    r1: float = None
    r2: float = None

    # Fields default to None so that a missing one is a ValueError, as for any other bad figure
    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None:
                raise ValueError(f"{item.name} is missing")
            setattr(self, item.name, _positive(item.name, value))


def evaluate(values):
    """Every equation at one point, as an ordered dict keyed by label."""
    if not isinstance(values, SmallSignal):
        names = {item.name for item in fields(SmallSignal)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ValueError(f"unknown figures: {', '.join(unknown)}")
        values = SmallSignal(**values)

    resistance = input_resistance(values.gm1, values.rds1, values.rds3)
    first = first_stage_gain(values.gm3, values.rds3, resistance)
    ratio = current_gain(values.gm1, values.r1)
    diode = diode_resistance(values.gm4, values.rds4, values.r2)
    second = second_stage_gain(ratio, diode, resistance)
    return {
        "1 A_v1": first,
        "2 R_ir (ohm)": resistance,
        "3 A_v1 approx": first_stage_gain_approximate(values.gm1, values.gm3, values.rds1, values.rds3),
        "4 A_v2": second,
        "4 A_v2 approx": second_stage_gain_approximate(diode, values.r1, values.rds1, values.rds3),
        "5 A_ir": ratio,
        "6 R_o4 (ohm)": diode,
        "7 A_v2": second_stage_gain_expanded(values.gm4, values.rds4, values.r1, values.r2, values.rds1, values.rds3),
        "8 A_v1 A_v2": first * second,
        "9 toggle quantity": toggle_quantity(values.gm1, values.gm3, values.gm4, values.rds4, values.r1, values.r2),
    }


def from_model(relay, point, temp):
    """SmallSignal of an errtrip.model.Relay at one open-loop point."""
    m1, m3, m4 = relay.devices["M1"], relay.devices["M3"], relay.devices["M4"]
    gm1, gds1 = m1.conductances(point["s"], point["y"], 0.0, temp)
    gm3, gds3 = m3.conductances(relay.vdd - point["g"], relay.vdd - point["y"], 0.0, temp)
    gm4, gds4 = m4.conductances(relay.vdd - point["x"], relay.vdd - point["d"], 0.0, temp)
    return SmallSignal(gm1=float(gm1), rds1=1 / _positive("gds1", gds1),
                       gm3=float(gm3), rds3=1 / _positive("gds3", gds3),
                       gm4=float(gm4), rds4=1 / _positive("gds4", gds4),
                       r1=float(relay.r1.value(temp)), r2=float(relay.r2.value(temp)))


# ----------------------------------------------------------------------------
# Report table
# ----------------------------------------------------------------------------

# row label, source, scale to the unit in the label
ROWS = (
    ("gm1 (uA/V)", "gm1", 1e6), ("rds1 (kOhm)", "rds1", 1e-3),
    ("gm3 (uA/V)", "gm3", 1e6), ("rds3 (kOhm)", "rds3", 1e-3),
    ("gm4 (uA/V)", "gm4", 1e6), ("rds4 (kOhm)", "rds4", 1e-3),
    ("R1 (kOhm)", "r1", 1e-3), ("R2 (kOhm)", "r2", 1e-3),
    ("(1) A_v1", "1 A_v1", 1.0), ("(2) R_ir (kOhm)", "2 R_ir (ohm)", 1e-3),
    ("(3) A_v1 approx", "3 A_v1 approx", 1.0), ("(4) A_v2", "4 A_v2", 1.0),
    ("(4) A_v2 approx", "4 A_v2 approx", 1.0), ("(5) A_ir", "5 A_ir", 1.0),
    ("(6) R_o4 (kOhm)", "6 R_o4 (ohm)", 1e-3), ("(7) A_v2", "7 A_v2", 1.0),
    ("(8) A_v1 A_v2", "8 A_v1 A_v2", 1.0), ("(9) toggle quantity", "9 toggle quantity", 1.0),
)


def _number(value):
    if value is None:
        return "-"
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def table(rows):
    """Plain-text table with one column a corner, split into blocks to stay within WIDTH."""
    label_width = max(len(label) for label, _, _ in ROWS) + 2
    columns = []
    for corner, values, numeric_gain, bench_gain in rows:
        found = {**vars(values), **evaluate(values)}
        columns.append([corner] + [_number(scale * found[name]) for _, name, scale in ROWS]
                       + [_number(numeric_gain), _number(bench_gain)])
    labels = [""] + [label for label, _, _ in ROWS] + ["model dX/dg", "bench gain"]

    width = max([10] + [len(cell) for column in columns for cell in column]) + 2
    count = max(1, (WIDTH - label_width) // width)
    blocks = []
    for start in range(0, len(columns), count):
        group = columns[start:start + count]
        lines = [f"{label:<{label_width}}" + "".join(f"{column[number]:>{width}}" for column in group)
                 for number, label in enumerate(labels)]
        blocks.append("\n".join(line.rstrip() for line in lines))
    return "\n\n".join(blocks)
