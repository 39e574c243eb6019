import numpy as np
import pytest

from adc import spice, swap_run
from adc.measure import MeasurementError

LEVEL = 1.8
SLOPE = 8192.0  # extended codes per volt


def extended_values(code, index=0, valid=LEVEL):
    bits = code & 0x1FFF
    values = {f"ext{index}_{bit}": LEVEL if (bits >> bit) & 1 else 0.0 for bit in range(13)}
    values[f"valid{index}"] = valid
    return values


@pytest.mark.parametrize("code", [0, 1, 1023, 4095, -1, -2048, -4095])
def test_extended_code_two_complement(code):
    assert swap_run.read_extended(extended_values(code), 0, LEVEL) == code


def test_extended_code_refuses_mid_level():
    values = extended_values(100)
    values["ext0_5"] = 0.9
    with pytest.raises(spice.SimulationError, match="dext5"):
        swap_run.read_extended(values, 0, LEVEL)


def test_extended_code_needs_dvalid():
    with pytest.raises(spice.SimulationError, match="dvalid"):
        swap_run.read_extended(extended_values(100, valid=0.0), 0, LEVEL)


def test_extended_code_missing_bit():
    values = extended_values(100)
    del values["ext0_12"]
    with pytest.raises(KeyError):
        swap_run.read_extended(values, 0, LEVEL)


@pytest.mark.parametrize("high,low,digit", [(LEVEL, LEVEL, 1), (0.0, LEVEL, 0), (0.0, 0.0, -1)])
def test_first_digit(high, low, digit):
    assert swap_run.first_digit({"high3": high, "low3": low}, 3, LEVEL) == digit


def test_threshold_between_the_change():
    inputs = [0.120, 0.121, 0.122, 0.123]
    threshold, split = swap_run.threshold_of(inputs, [0, 0, 1, 1])
    assert threshold == pytest.approx(0.1215)
    assert split == 2
    threshold, split = swap_run.threshold_of(inputs, [-1, 0, 0, 0])
    assert threshold == pytest.approx(0.1205)


@pytest.mark.parametrize("digits", [[0, 0, 0, 0], [0, 1, 0, 1], [-1, -1, 1, 1]])
def test_threshold_refuses_other_records(digits):
    with pytest.raises(MeasurementError):
        swap_run.threshold_of([0.120, 0.121, 0.122, 0.123], digits)


def sweep(threshold, height):
    inputs = swap_run.sweep_inputs(threshold)
    values = [SLOPE * x + height * (x > threshold) for x in inputs]
    codes = [int(code) for code in np.round(values)]
    digits = [1 if x > threshold else 0 for x in inputs]
    return inputs, codes, digits


@pytest.mark.parametrize("height", [3.0, -2.5, 0.0])
def test_jump_known_answer(height):
    inputs, codes, digits = sweep(0.1253, height)
    jump, threshold = swap_run.jump(inputs, codes, digits)
    assert jump.height == pytest.approx(height, abs=0.5)
    assert threshold == pytest.approx(0.1253, abs=0.5e-3)


LINES = [(1.9870, 2.0112), (1.9901, 2.0120)]  # gain at codes 0 and 63, sets A and B


def jumps_for(moves):
    """Jumps at the search's codes when the sets need the given code moves."""
    (low_a, high_a), (low_b, high_b) = LINES
    slope_a, slope_b = (high_a - low_a) / 63, (high_b - low_b) / 63
    move_a, move_b = moves
    normal = -(-2048 * slope_a * move_a + 1024 * slope_b * move_b)
    swapped = -(1024 * slope_a * move_a - 2048 * slope_b * move_b)
    return [normal, swapped]


@pytest.mark.parametrize("moves", [(2.0, -1.0), (-0.4, 3.5), (0.0, 0.0)])
def test_solve_known_moves(moves):
    assert swap_run.solve(jumps_for(moves), LINES) == pytest.approx(moves, abs=1e-9)


def test_solve_modes_not_exchangeable():
    normal, swapped = jumps_for((2.0, -1.0))
    moved = swap_run.solve([swapped, normal], LINES)
    assert abs(moved[0] - 2.0) > 1.0


def test_solve_sign_of_jump():
    # a larger normal jump means set A's weight is low, so its code must rise
    moves = swap_run.solve([1.0, 0.0], LINES)
    assert moves[0] > 0
