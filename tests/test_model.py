import math

import pytest

from adc import linearity, measure, model, spice

IDEAL = {
    "vr": 0.5, "a_beta": 1e12, "ratio_a": 1.0, "ratio_b": 1.0, "code_held_a": 32,
    "code_held_b": 32, "ratio_step_a": 0.0, "ratio_step_b": 0.0, "residual_a_plus": 0.0,
    "residual_a_zero": 0.0, "residual_a_minus": 0.0, "residual_b_plus": 0.0,
    "residual_b_zero": 0.0, "residual_b_minus": 0.0, "pixel_loss": 0.0,
    "residual_pixel_plus": 0.0, "residual_pixel_zero": 0.0, "residual_pixel_minus": 0.0,
    "threshold_high": 0.125, "threshold_low": -0.125, "noise_pass": 0.0, "noise_seed": 1,
}


def ideal_codes(vin, vr=0.5):
    """Ten-bit and extended codes of an ideal 1.5-bit RSD conversion."""
    residue, digits = vin, []
    for _ in range(12):
        digit = 1 if residue > vr / 4 else -1 if residue < -vr / 4 else 0
        digits.append(digit)
        residue = 2 * residue - digit * vr
    raw = sum(digit * 2 ** (10 - k) for k, digit in enumerate(digits[:11]))
    extended = sum(digit * 2 ** (11 - k) for k, digit in enumerate(digits))
    return (raw + 2048) >> 2, extended


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("swap", [False, True])
def test_ideal_model_matches_rsd_arithmetic(image, tmp_path, swap):
    inputs = [-0.52, -0.4801, -0.2003, -0.1251, -0.0002, 0.0002, 0.1249, 0.1251, 0.3303, 0.52]
    codes, extended = model.convert(image, tmp_path, "ideal", IDEAL, inputs, (7, 51), swap=swap,
                                    chain=True)
    expected = [ideal_codes(vin) for vin in inputs]
    assert codes == [code for code, _ in expected]
    assert extended == [ext for _, ext in expected]
    assert codes[0] == 0 and codes[-1] == 1023


def test_set_gain_moves_the_pixel_pass(image, tmp_path):
    # set A 1 % high: below the threshold the pixel pass reads about 0.1 % high
    high = dict(IDEAL, ratio_a=1.02)
    inputs = [0.11, -0.11]
    ideal, _ = model.convert(image, tmp_path, "ideal", IDEAL, inputs, (32, 32))
    moved, _ = model.convert(image, tmp_path, "high", high, inputs, (32, 32))
    swapped, _ = model.convert(image, tmp_path, "swapped", high, inputs, (32, 32), swap=True)
    assert moved[0] - ideal[0] >= 1 and moved[1] - ideal[1] <= -1
    assert moved != swapped


def test_pixel_loss_scales_the_pixel_pass_alone(image, tmp_path):
    # 1 % off the pixel pass's gain alone scales every code by 0.99 about mid-scale, without
    # the jumps that the same error on every pass of set A gives
    lossy = dict(IDEAL, pixel_loss=0.02)
    inputs = [0.4, 0.2, 0.13, -0.13, -0.2, -0.4]
    ideal, _ = model.convert(image, tmp_path, "ideal", IDEAL, inputs, (32, 32))
    scaled, _ = model.convert(image, tmp_path, "lossy", lossy, inputs, (32, 32))
    expected = [ideal_codes(0.99 * vin)[0] for vin in inputs]
    assert scaled == expected
    assert scaled != ideal
    # in test mode the pixel pass is set B's, and takes the same loss
    swapped, _ = model.convert(image, tmp_path, "lossy_swap", lossy, inputs, (32, 32), swap=True)
    assert swapped == expected


def test_pixel_pass_takes_its_own_residuals(image, tmp_path):
    # a -10 mV error on the pixel pass alone moves the code of 0.1 V by -5 mV, 4 LSB
    shifted = dict(IDEAL, residual_pixel_zero=-0.01)
    ideal, _ = model.convert(image, tmp_path, "ideal", IDEAL, [0.1], (32, 32))
    moved, _ = model.convert(image, tmp_path, "shifted", shifted, [0.1], (32, 32))
    residue_pass = dict(IDEAL, residual_a_zero=-0.01)
    later, _ = model.convert(image, tmp_path, "later", residue_pass, [0.1], (32, 32))
    assert moved[0] == ideal_codes(0.1 - 0.005)[0]
    assert later[0] != moved[0]


def test_trim_code_sets_the_ratio(image, tmp_path):
    # a code 26 steps below the held one takes 1 % off C1/C2 of set A
    stepped = dict(IDEAL, ratio_a=1.01, ratio_step_a=0.01 / 26)
    inputs = [0.2, -0.2, 0.37]
    ideal, _ = model.convert(image, tmp_path, "ideal", IDEAL, inputs, (32, 32))
    trimmed, _ = model.convert(image, tmp_path, "trimmed", stepped, inputs, (6, 32))
    untrimmed, _ = model.convert(image, tmp_path, "untrimmed", stepped, inputs, (32, 32))
    assert trimmed == ideal
    assert untrimmed != ideal


def test_ideal_model_sndr_and_histogram(image, tmp_path):
    sndr, static = model.figures(image, tmp_path, IDEAL, (32, 32))
    assert 61.7 < sndr < 62.3
    assert static.missing_codes == []
    assert static.max_abs_dnl < 0.1


def test_missing_parameter_refused(tmp_path):
    parameters = dict(IDEAL)
    del parameters["a_beta"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p", parameters)


@pytest.mark.parametrize("text", ["12 40\nx 3\n", "12 40\n", "12 40\n1024 0\n", "12 40\n3 5000\n",
                                  ""])
def test_garbled_codes_refused(tmp_path, text):
    path = tmp_path / "codes"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_codes(path, 2)


def test_codes_read(tmp_path):
    path = tmp_path / "codes"
    path.write_text("12 40\n1023 -4095\n")
    assert model.read_codes(path, 2) == ([12, 1023], [40, -4095])


def figures_of(a_beta=5000.0, gains=(1.995, 2.004), thresholds=(131.0, -118.0), noise=260.0):
    steps = (0.00039, 0.00041)
    passes = {"gain_a": gains[0], "gain_b": gains[1], "gain_pixel": 1.983, "residual_a_plus": 1e-4,
              "residual_a_zero": 5e-5, "residual_a_minus": -2e-4, "residual_b_plus": 3e-4,
              "residual_b_zero": -6e-5, "residual_b_minus": -4e-4, "residual_pixel_plus": 7e-4,
              "residual_pixel_zero": 8e-5, "residual_pixel_minus": -9e-4}
    comparator = {"trip_high_mv": thresholds[0], "trip_low_mv": thresholds[1]}
    return model.derive(a_beta, 0.5, steps, (30, 40), passes, comparator, {"input_noise_uv": noise})


def test_derive_known_answers():
    parameters = figures_of()
    closed = 1.0 + 1.0 / 5000.0
    assert parameters["ratio_a"] == pytest.approx(1.995 * closed - 1.0, rel=1e-12)
    assert parameters["ratio_b"] == pytest.approx(2.004 * closed - 1.0, rel=1e-12)
    assert parameters["ratio_step_a"] == pytest.approx(0.00039 * closed, rel=1e-12)
    assert parameters["ratio_step_b"] == pytest.approx(0.00041 * closed, rel=1e-12)
    assert parameters["code_held_b"] == 40
    assert parameters["threshold_high"] == pytest.approx(0.131)
    assert parameters["threshold_low"] == pytest.approx(-0.118)
    assert parameters["residual_b_minus"] == pytest.approx(-4e-4)
    assert parameters["residual_a_zero"] == pytest.approx(5e-5)
    assert parameters["pixel_loss"] == pytest.approx((1.995 - 1.983) * closed, rel=1e-12)
    assert parameters["residual_pixel_minus"] == pytest.approx(-9e-4)
    assert parameters["residual_pixel_plus"] == pytest.approx(7e-4)
    # sigma_pass^2 (1 + 1/4 + ...) = sigma_in^2
    assert parameters["noise_pass"] ** 2 * 4 / 3 == pytest.approx((260e-6) ** 2, rel=1e-9)


def test_set_gain_known_answers():
    parameters = figures_of()
    # at the held code the gain is the measured one; each code away moves it by the set's step
    assert model.set_gain(parameters, "a", 30) == pytest.approx(1.995, rel=1e-12)
    assert model.set_gain(parameters, "b", 40) == pytest.approx(2.004, rel=1e-12)
    assert model.set_gain(parameters, "a", 40) == pytest.approx(1.995 + 10 * 0.00039, rel=1e-12)
    assert model.set_gain(parameters, "b", 30) == pytest.approx(2.004 - 10 * 0.00041, rel=1e-12)


def test_fallback_codes_from_the_small_frames():
    step = 0.00039
    # set A on H3 reads 2 - 10 steps (code 42), set B on H2 2 + 5 steps (code 27); the pixel pass
    # plays no part
    values = frame_values((1.97, 2.0 + 5 * step, 2.0 - 10 * step), (0.45, 0.4, 0.3, 0.2))
    assert model.fallback_codes((values, (1, 3), (5, 7))) == (42, 27)
    swapped = frame_values((1.97, 2.0 - 10 * step, 2.0 + 5 * step), (0.45, 0.4, 0.3, 0.2))
    assert model.fallback_codes((swapped, (1, 3), (5, 7))) == (27, 42)


def test_fallback_codes_missing_value_fails():
    values = frame_values((1.97, 2.0, 2.0), (0.45, 0.4, 0.3, 0.2))
    del values["r3_3"]
    with pytest.raises(KeyError):
        model.fallback_codes((values, (1, 3), (5, 7)))


@pytest.mark.parametrize("thresholds", [(-5.0, -120.0), (120.0, 5.0)])
def test_thresholds_on_one_side_refused(thresholds):
    with pytest.raises(measure.MeasurementError):
        figures_of(thresholds=thresholds)


@pytest.mark.parametrize("a_beta", [0.0, -100.0, float("nan")])
def test_bad_loop_gain_refused(a_beta):
    with pytest.raises(measure.MeasurementError):
        figures_of(a_beta=a_beta)


def frame_values(gains, large, digits=(1, 1, 1), level=1.8, offsets=(0.0, 0.0, 0.0)):
    """Small frames 1 and 3 at +-20 mV with the passes' gains (pixel, set B, set A) and offsets,
    and large frames 5 and 7 with the residues given for the plus frame, mirrored."""
    values = {}
    for index, sign in ((1, 1), (3, -1)):
        values[f"vin{index}"] = sign * 0.02
        for k, (gain, offset) in enumerate(zip(gains, offsets), start=1):
            before = values[f"vin{index}"] if k == 1 else values[f"r{k - 1}_{index}"]
            values[f"r{k}_{index}"] = gain * before + offset
    for index, sign in ((5, 1), (7, -1)):
        values[f"vin{index}"] = sign * large[0]
        for k in (1, 2, 3):
            values[f"r{k}_{index}"] = sign * large[k]
        for (high, low), digit in zip((("ha", "la"), ("hb", "lb"), ("hc", "lc")), digits):
            value = sign * digit
            values[f"{high}{index}"] = level if value > 0 else 0.0
            values[f"{low}{index}"] = level if value >= 0 else 0.0
    return values


def test_residuals_known_answer():
    closed = 1.0 + 1.0 / 1e4
    gains = (1.98, 2.01, 1.995)
    ratio_a = gains[2] * closed - 1.0
    ratio_b = gains[1] * closed - 1.0
    r1 = gains[0] * 0.45 - ratio_a / closed * 0.5 + 0.7e-3
    r2 = gains[1] * r1 - ratio_b / closed * 0.5 - 0.3e-3
    r3 = gains[2] * r2 - ratio_a / closed * 0.5 + 0.2e-3
    values = frame_values(gains, (0.45, r1, r2, r3), offsets=(0.4e-3, -0.9e-3, 0.25e-3))
    result = model.residuals(values, (1, 3), (5, 7), 1e4, 0.5, 1.8)
    assert result["gain_pixel"] == pytest.approx(gains[0])
    assert result["gain_b"] == pytest.approx(gains[1])
    assert result["gain_a"] == pytest.approx(gains[2])
    assert result["residual_pixel_zero"] == pytest.approx(0.4e-3, abs=1e-12)
    assert result["residual_b_zero"] == pytest.approx(-0.9e-3, abs=1e-12)
    assert result["residual_a_zero"] == pytest.approx(0.25e-3, abs=1e-12)
    assert result["residual_pixel_plus"] == pytest.approx(0.7e-3, abs=1e-12)
    assert result["residual_pixel_minus"] == pytest.approx(-0.7e-3, abs=1e-12)
    assert result["residual_b_plus"] == pytest.approx(-0.3e-3, abs=1e-12)
    assert result["residual_a_plus"] == pytest.approx(0.2e-3, abs=1e-12)
    assert result["residual_a_minus"] == pytest.approx(-0.2e-3, abs=1e-12)


@pytest.mark.parametrize("digits", [(1, 0, 1), (1, 1, 0), (0, 1, 1)])
def test_residuals_refuse_wrong_digits(digits):
    values = frame_values((2.0, 2.0, 2.0), (0.45, 0.4, 0.3, 0.1), digits=digits)
    with pytest.raises(spice.SimulationError):
        model.residuals(values, (1, 3), (5, 7), 1e4, 0.5, 1.8)


def test_bench_deck_takes_corner_settings(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text(
        "x bench\n.param vdd=1.8\n.param vddd=vdd\n.param period=1u\n.include $ROOT/a.spice\n"
        "v1 a 0 {vdd}\n.end\n")
    deck = model.bench_deck("x", "* header", "* netlist", tmp_path)
    lines = deck.splitlines()
    assert lines[:3] == ["x bench", "* header", "* netlist"]
    assert ".param vdd=1.8" not in lines and ".param vddd=vdd" not in lines
    assert ".param period=1u" in lines
    assert f".include {tmp_path}/a.spice" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_bench_deck_missing(tmp_path):
    with pytest.raises(OSError):
        model.bench_deck("none", "", "", tmp_path)


def test_histogram_record_is_long_enough():
    record = model.histogram_record()
    assert len(record) >= linearity.histogram_samples(model.BITS, model.HISTOGRAM_RESOLUTION)
    assert max(record) == pytest.approx(model.HISTOGRAM_AMPLITUDE, rel=1e-3)
    assert min(record) == pytest.approx(-model.HISTOGRAM_AMPLITUDE, rel=1e-3)
    assert not math.isclose(record[1], record[0])


def test_figures_of_log():
    text = "Note: x\ninverse_loop_gain_pct = 1.25e-02\nloop figures: dm 80 deg\nother = 3\n"
    assert model.figures_of_log(text, ["inverse_loop_gain_pct"]) == {"inverse_loop_gain_pct": 0.0125}
    with pytest.raises(spice.SimulationError):
        model.figures_of_log(text, ["inverse_loop_gain_pct", "missing"])
    with pytest.raises(spice.SimulationError):
        model.figures_of_log("trip_high_mv = abc\n", ["trip_high_mv"])


def test_production_codes_on_the_model(image, tmp_path):
    # set A 0.2 % low and set B 0.1 % high at code 32, 0.0004 of C1/C2 a code
    parameters = dict(IDEAL, ratio_a=0.996, ratio_b=1.002, ratio_step_a=0.0004,
                      ratio_step_b=0.0004, noise_pass=2e-4, noise_seed=3)
    codes, solution, in_range = model.production_codes(image, tmp_path, parameters)
    assert in_range
    assert abs(codes[0] - 42) <= 1 and abs(codes[1] - 27) <= 1
    assert abs(solution[0] - codes[0]) <= 0.5


def test_production_codes_beyond_the_range(image, tmp_path):
    parameters = dict(IDEAL, ratio_a=1.03, ratio_step_a=0.0004, ratio_step_b=0.0004,
                      noise_pass=2e-4, noise_seed=3)
    codes, solution, in_range = model.production_codes(image, tmp_path, parameters)
    assert not in_range
    assert codes[0] == 0 and solution[0] < -0.5
