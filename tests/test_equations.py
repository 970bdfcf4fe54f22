# ----------------------------------------------------------------------------
# test_equations.py : toggle-condition equations against the paper
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from errtrip import equations, fit, model, sizing

ROOT = Path(__file__).parents[1]

# design example at the 115 C releasing temperature, in siemens and ohms
GM1 = 3.5e-6
GM3 = 17.9e-6
GM4 = 124e-6
RDS4 = 2.72e3
R1 = 80.4e3
R2 = 56.5e3

# the paper gives no rds1 or rds3, so both orders are tried
RDS_PAIRS = [(50e6, 5e6), (5e6, 50e6)]


def example(rds1, rds3):
    return equations.SmallSignal(gm1=GM1, rds1=rds1, gm3=GM3, rds3=rds3, gm4=GM4, rds4=RDS4, r1=R1, r2=R2)


# ----------------------------------------------------------------------------
# Design example
# ----------------------------------------------------------------------------

def test_design_example_open_loop_gain():
    assert equations.toggle_quantity(GM1, GM3, GM4, RDS4, R1, R2) == pytest.approx(2.82, abs=0.005)


def test_design_example_diode_resistance():
    assert equations.diode_resistance(GM4, RDS4, R2) == pytest.approx(44.28e3, abs=50.0)


@pytest.mark.parametrize("rds1, rds3", RDS_PAIRS)
def test_approximate_gains_multiply_to_equation_9(rds1, rds3):
    found = equations.evaluate(example(rds1, rds3))
    assert found["3 A_v1 approx"] * found["7 A_v2"] == pytest.approx(found["9 toggle quantity"], rel=1e-12)


@pytest.mark.parametrize("rds1, rds3", RDS_PAIRS)
def test_second_stage_forms_agree(rds1, rds3):
    found = equations.evaluate(example(rds1, rds3))
    assert found["4 A_v2"] == pytest.approx(found["4 A_v2 approx"], rel=1e-12)
    assert found["4 A_v2"] == pytest.approx(found["7 A_v2"], rel=1e-12)


@pytest.mark.parametrize("rds1, rds3", RDS_PAIRS)
def test_exact_product(rds1, rds3):
    """(1) times (4) is (1) times (7), and (9) scaled by rds3 / (R_ir + rds3)."""
    found = equations.evaluate(example(rds1, rds3))
    resistance = found["2 R_ir (ohm)"]
    assert found["8 A_v1 A_v2"] == pytest.approx(found["1 A_v1"] * found["7 A_v2"], rel=1e-12)
    assert found["8 A_v1 A_v2"] == pytest.approx(found["9 toggle quantity"] * rds3 / (resistance + rds3), rel=1e-12)


# ----------------------------------------------------------------------------
# Approximations against their exact forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.01, 0.005, 0.001])
def test_first_stage_approximation_holds_for_small_input_resistance(share):
    # R_ir / rds3 is 1 / (gm1 (rds1 + rds3))
    rds3 = 5e6
    rds1 = 1 / (GM1 * share) - rds3
    resistance = equations.input_resistance(GM1, rds1, rds3)
    assert resistance / rds3 == pytest.approx(share, rel=1e-9)
    exact = equations.first_stage_gain(GM3, rds3, resistance)
    approximate = equations.first_stage_gain_approximate(GM1, GM3, rds1, rds3)

    # The error of (3) is exactly R_ir / rds3, so at 1 % the bound is met only to rounding
    error = abs(approximate / exact - 1)
    assert error == pytest.approx(share, rel=1e-9)
    assert error <= 0.01 * (1 + 1e-9)


def test_first_stage_approximation_fails_for_comparable_input_resistance():
    rds1 = rds3 = 1 / (2 * GM1)
    resistance = equations.input_resistance(GM1, rds1, rds3)
    assert resistance == pytest.approx(rds3, rel=1e-12)
    exact = equations.first_stage_gain(GM3, rds3, resistance)
    approximate = equations.first_stage_gain_approximate(GM1, GM3, rds1, rds3)
    assert approximate / exact == pytest.approx(2.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Toggle condition and signs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, expected", [(1.001, True), (0.999, False), (1.0, True)])
def test_toggle_condition(gain, expected):
    assert equations.toggles(gain) is expected


@pytest.mark.parametrize("rds1, rds3", RDS_PAIRS)
def test_signs(rds1, rds3):
    found = equations.evaluate(example(rds1, rds3))
    for label in ("1 A_v1", "3 A_v1 approx", "4 A_v2", "4 A_v2 approx", "7 A_v2"):
        assert found[label] < 0, label
    assert found["8 A_v1 A_v2"] > 0
    assert found["3 A_v1 approx"] * found["7 A_v2"] > 0
    assert found["1 A_v1"] * found["7 A_v2"] > 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["gm1", "rds1", "gm3", "rds3", "gm4", "rds4", "r1", "r2"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "abc"])
def test_bad_figure(name, value):
    values = vars(example(*RDS_PAIRS[0]))
    values[name] = value
    with pytest.raises(ValueError, match=name):
        equations.evaluate(values)


@pytest.mark.parametrize("name", ["gm1", "rds3", "r2"])
def test_missing_figure(name):
    values = vars(example(*RDS_PAIRS[0]))
    del values[name]
    with pytest.raises(ValueError, match=f"{name} is missing"):
        equations.evaluate(values)
    with pytest.raises(ValueError, match=f"{name} is missing"):
        equations.SmallSignal(**values)


def test_unknown_figure():
    values = vars(example(*RDS_PAIRS[0]))
    values["gm2"] = 1e-5
    with pytest.raises(ValueError, match="unknown figures: gm2"):
        equations.evaluate(values)


@pytest.mark.parametrize("call", [
    lambda: equations.first_stage_gain(GM3, 5e6, 0.0),
    lambda: equations.input_resistance(-GM1, 50e6, 5e6),
    lambda: equations.second_stage_gain(math.nan, 44e3, 1e5),
    lambda: equations.current_gain(GM1, -R1),
    lambda: equations.diode_resistance(GM4, RDS4, 0.0),
    lambda: equations.second_stage_gain_expanded(GM4, RDS4, R1, R2, 50e6, math.nan),
    lambda: equations.toggle_quantity(GM1, 0.0, GM4, RDS4, R1, R2),
    lambda: equations.toggles(math.nan),
    lambda: equations.toggles(None),
])
def test_bad_argument(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Relay model and report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def relay():
    sizes = sizing.load(ROOT / "data/size/relay.json")
    data = fit.load(ROOT / "data/fit/kit.json")
    return model.Relay(sizes, data)


def test_from_model_against_equation_9(relay):
    temp = 100.0
    cool, _ = relay.states(temp)
    assert cool is not None, f"the relay has no cool point at {temp:g} C"
    values = equations.from_model(relay, cool, temp)
    found = equations.toggle_quantity(values.gm1, values.gm3, values.gm4, values.rds4, values.r1, values.r2)
    assert found == pytest.approx(relay.equation9(cool, temp), rel=1e-9)
    assert all(type(value) is float for value in vars(values).values())


def test_table_fits_the_page():
    rows = [(f"corner_{number}", example(*RDS_PAIRS[number % 2]), 2.5, None if number % 2 else 2.6)
            for number in range(9)]
    text = equations.table(rows)
    assert max(len(line) for line in text.splitlines()) <= equations.WIDTH
    assert "corner_8" in text and "(6) R_o4 (kOhm)" in text
    assert "44.28" in text
