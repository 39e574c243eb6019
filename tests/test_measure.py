import math

import pytest

from adc import measure


def test_pair_gain_known_answer():
    assert measure.pair_gain(0.0812, -0.0788, 0.04, -0.04) == pytest.approx(2.0)


def test_pair_gain_sign_follows_the_input_order():
    assert measure.pair_gain(-0.08, 0.08, 0.04, -0.04) == pytest.approx(-2.0)


def test_pair_gain_offset_cancels():
    offset = 0.013
    gain = measure.pair_gain(2.001 * 0.04 + offset, -2.001 * 0.04 + offset, 0.04, -0.04)
    assert gain == pytest.approx(2.001, rel=1e-12)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.1"])
def test_pair_gain_rejects_garbage(bad):
    with pytest.raises(measure.MeasurementError):
        measure.pair_gain(bad, 0.0, 0.04, -0.04)


def test_pair_gain_rejects_equal_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.pair_gain(0.08, -0.08, 0.04, 0.04)


def test_gain_error_sign_and_scale():
    assert measure.gain_error_pct(2.002) == pytest.approx(0.1)
    assert measure.gain_error_pct(1.998) == pytest.approx(-0.1)


def test_choose_code_interpolates():
    # 0.04 % of gain a code, gain 2 reached at code 20
    low = 2.0 - 20 * 0.0004
    high = low + 63 * 0.0004
    assert measure.choose_code(low, high) == 20


def test_choose_code_clamps_both_ends():
    assert measure.choose_code(2.01, 2.03) == 0
    assert measure.choose_code(1.97, 1.99) == 63


def test_choose_code_rejects_falling_gain():
    with pytest.raises(measure.MeasurementError):
        measure.choose_code(2.01, 1.99)


def test_code_from_one_gain_known_answer():
    step = 0.0004
    assert measure.code_from_one_gain(2.0, 32, step) == 32
    # a gain 10 steps low needs 10 codes more, a gain 10 steps high 10 codes fewer
    assert measure.code_from_one_gain(2.0 - 10 * step, 32, step) == 42
    assert measure.code_from_one_gain(2.0 + 10 * step, 32, step) == 22
    # twice the step halves the move
    assert measure.code_from_one_gain(2.0 - 10 * step, 32, 2 * step) == 37


def test_code_from_one_gain_clamps_both_ends():
    assert measure.code_from_one_gain(2.02, 32, 0.0004) == 0
    assert measure.code_from_one_gain(1.98, 32, 0.0004) == 63


@pytest.mark.parametrize("gain, code, step", [(math.nan, 32, 0.0004), (2.0, 32, 0.0),
                                              (2.0, 32, -0.0004), (2.0, 64, 0.0004),
                                              (2.0, 32, "0.0004")])
def test_code_from_one_gain_rejects_garbage(gain, code, step):
    with pytest.raises(measure.MeasurementError):
        measure.code_from_one_gain(gain, code, step)


def test_trim_span_known_answer():
    # C1/C2 = 1 at the middle; 2.4 % span of C1 over 63 codes
    step, half_range = measure.trim_span(1.988, 2.012)
    assert half_range == pytest.approx(1.2, rel=1e-9)
    assert step == pytest.approx(2.4 / 63, rel=1e-9)


def test_trim_span_rejects_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.trim_span(2.0, math.nan)
    with pytest.raises(measure.MeasurementError):
        measure.trim_span(2.01, 2.0)


def test_gain_at_code_moves_along_the_line():
    # 0.63 % of gain over 63 codes, 0.01 % a code
    low, high = 1.9937, 2.0063
    assert measure.gain_at_code(2.0004, 40, low, high, 32) == pytest.approx(2.0004 - 8 * 0.0002)
    assert measure.gain_at_code(2.0004, 20, low, high, 32) == pytest.approx(2.0004 + 12 * 0.0002)
    assert measure.gain_at_code(1.999, 32, low, high, 32) == 1.999


@pytest.mark.parametrize("code, other", [(-1, 32), (64, 32), (10, 70)])
def test_gain_at_code_rejects_codes_off_the_array(code, other):
    with pytest.raises(measure.MeasurementError):
        measure.gain_at_code(2.0, code, 1.99, 2.01, other)


def test_gain_at_code_rejects_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.gain_at_code(float("nan"), 10, 1.99, 2.01, 32)


def test_worst_magnitude_either_order():
    assert measure.worst_magnitude([0.01, -0.05]) == -0.05
    assert measure.worst_magnitude([-0.05, 0.01]) == -0.05
    assert measure.worst_magnitude([0.03, -0.02]) == 0.03
    assert measure.worst_magnitude([-0.02, 0.03]) == 0.03


def test_worst_magnitude_rejects_empty():
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])


def test_inl_of_a_straight_line_is_zero():
    inputs = [-0.45, -0.3, -0.126, -0.05, 0.05, 0.126, 0.3, 0.45]
    codes = [512 + 1024 * x for x in inputs]
    assert measure.best_fit_inl(inputs, codes) == pytest.approx(0.0, abs=1e-9)


def test_inl_finds_one_bent_code():
    inputs = [-3, -2, -1, 0, 1, 2, 3]
    codes = [10 * x for x in inputs]
    codes[3] += 7
    # the fit absorbs 1/7 of the step into its offset
    assert measure.best_fit_inl(inputs, codes) == pytest.approx(6.0)


def test_inl_ignores_gain_and_offset():
    inputs = [0, 1, 2, 3]
    assert measure.best_fit_inl(inputs, [5 + 3 * x for x in inputs]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "inputs, codes",
    [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([1, 1, 1], [0, 1, 2]), ([0, 1, 2], [0, math.nan, 2])],
)
def test_inl_rejects_bad_input(inputs, codes):
    with pytest.raises(measure.MeasurementError):
        measure.best_fit_inl(inputs, codes)


def _exponential(tau, step, start=10e-9, stop=400e-9, points=4000):
    times = [stop * index / points for index in range(points + 1)]
    values = [0.0 if t < start else step * (1 - math.exp(-(t - start) / tau)) for t in times]
    return times, values


def test_settle_time_of_an_exponential():
    tau = 10e-9
    times, values = _exponential(tau, 0.5)
    # 0.5 V to within 0.1 mV: tau ln(5000), counted from 10 ns
    expected = tau * math.log(0.5 / 1e-4)
    measured = measure.settle_time(times, values, 10e-9, 1e-4)
    assert measured == pytest.approx(expected, rel=0.01)


def test_settle_time_both_signs_and_start_edge():
    tau = 10e-9
    times, values = _exponential(tau, -0.5)
    expected = tau * math.log(0.5 / 1e-4)
    assert measure.settle_time(times, values, 10e-9, 1e-4) == pytest.approx(expected, rel=0.01)
    # counted from an earlier clock edge it is longer by the difference
    assert measure.settle_time(times, values, 5e-9, 1e-4) == pytest.approx(expected + 5e-9, rel=0.01)


def test_settle_time_catches_a_late_ring():
    times, values = _exponential(10e-9, 0.5)
    ring = [v + (2e-4 if 300e-9 <= t < 301e-9 else 0.0) for t, v in zip(times, values)]
    assert measure.settle_time(times, ring, 10e-9, 1e-4) > 290e-9


def test_settle_time_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.settle_time([0, 1], [0], 0, 1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time([0, 2, 1], [0, 0, 0], 0, 1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time([0, 1, 2], [0, math.nan, 0], 0, 1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time([0, 1, 2], [0, 0, 0], 5, 1e-4)
