import math

import pytest

from adc import measure, settle, trim


def _residue(tau=10e-9, step=0.5, tau_minus=None):
    times, values = [], []
    count = 20000
    for index in range(count + 1):
        time = 4e-6 * index / count
        value = 0.0
        for edge, sign, constant in ((1.1e-6, 1, tau), (2.4333e-6, -1, tau_minus or tau)):
            if edge <= time < edge + 340e-9:
                value = sign * step * (1 - math.exp(-(time - edge) / constant))
        times.append(time)
        values.append(value)
    return times, values


def _values():
    return {
        "edge_plus": 1.1e-6,
        "end_plus": 1.4323e-6,
        "edge_minus": 2.4333e-6,
        "end_minus": 2.7656e-6,
    }


def test_settle_figures_of_a_known_exponential():
    times, residue = _residue()
    results = settle.figures(_values(), times, residue)
    assert results["settle_ns"] == pytest.approx(10 * math.log(5000), rel=0.02)
    assert results["slew_ns"] == pytest.approx(10 * math.log(10), rel=0.05)


def test_settle_takes_the_slower_sign_in_either_order():
    times, residue = _residue(tau=10e-9, tau_minus=12e-9)
    first = settle.figures(_values(), times, residue)
    assert first["settle_ns"] == pytest.approx(12 * math.log(5000), rel=0.02)
    assert first["settle_ns"] == first["settle_minus_ns"]
    times, residue = _residue(tau=12e-9, tau_minus=10e-9)
    second = settle.figures(_values(), times, residue)
    assert second["settle_ns"] == pytest.approx(12 * math.log(5000), rel=0.02)
    assert second["settle_ns"] == second["settle_plus_ns"]


def test_waveform_reader_rejects_garbage(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("1e-9 0.1\n2e-9 x\n")
    with pytest.raises(measure.MeasurementError):
        settle.read_waveform(path)
    path.write_text("")
    with pytest.raises(measure.MeasurementError):
        settle.read_waveform(path)


def test_missing_figure_fails():
    times, residue = _residue()
    values = _values()
    del values["end_minus"]
    with pytest.raises(KeyError):
        settle.figures(values, times, residue)


def test_trim_gains_from_two_frames():
    values = {"vin1": 0.02, "vin2": -0.02, "r1_1": 0.0402, "r1_2": -0.0388,
              "r2_1": 0.0812, "r2_2": -0.0768, "r3_1": 0.1650, "r3_2": -0.1530}
    gain_a, gain_b, gain_pixel = trim.gains(values, 1, 2)
    assert gain_pixel == pytest.approx(0.079 / 0.04)
    assert gain_b == pytest.approx(0.158 / 0.079)
    assert gain_a == pytest.approx(0.318 / 0.158)
    swapped = trim.gains(values, 2, 1)
    assert swapped == pytest.approx((gain_a, gain_b, gain_pixel))


def test_trim_gains_need_the_third_residue():
    values = {"vin1": 0.02, "vin2": -0.02, "r1_1": 0.04, "r1_2": -0.04, "r2_1": 0.08, "r2_2": -0.08}
    with pytest.raises(KeyError):
        trim.gains(values, 1, 2)


def test_zero_decision_check_fails_on_a_set_digit():
    values = {"ha1": 0.0, "la1": 1.8, "hb1": 1.8, "lb1": 1.8, "hc1": 0.0, "lc1": 1.8}
    with pytest.raises(Exception):
        trim.check_zero_decisions(values, [1], 1.8)
    values["hb1"] = 0.0
    trim.check_zero_decisions(values, [1], 1.8)
    values["lc1"] = 0.0
    with pytest.raises(Exception):
        trim.check_zero_decisions(values, [1], 1.8)
