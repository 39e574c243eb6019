import itertools

import numpy as np
import pytest

from adc import model, trim_procedure
from adc.measure import MeasurementError
from adc.trim_procedure import RecordError, TrimRangeError

SLOPE = 8192.0  # extended codes per volt, 4096 / Vr
A_BETA = 1e4
STEP_A = 0.00040  # set A's span is 7 % to 15 % larger than set B's in the trim bench
STEP_B = 0.00036
NOISE_PASS = 225e-6  # 260 uV input-referred


# synthetic records

def synthetic(threshold, height, noise=2.0, seed=5, half_width=0.006, count=801):
    """A sweep across threshold with lines of SLOPE either side, height apart, rounded to codes."""
    step = 2 * half_width / (count - 1)
    inputs = np.linspace(threshold - half_width, threshold + half_width, count) + 0.37 * step
    rng = np.random.default_rng(seed)
    values = SLOPE * inputs + height * (inputs > threshold) + rng.normal(0.0, noise, count)
    return list(inputs), [int(code) for code in np.round(values)]


@pytest.mark.parametrize("threshold", [0.1312, -0.1187])
@pytest.mark.parametrize("height", [37.5, -21.25])
def test_jump_known_answer(threshold, height):
    inputs, codes = synthetic(threshold, height)
    jump = trim_procedure.read_jump(inputs, codes)
    assert jump.height == pytest.approx(height, abs=1.0)
    assert jump.threshold == pytest.approx(threshold, abs=0.1e-3)
    assert jump.slope == pytest.approx(SLOPE, rel=0.02)
    assert jump.spread == pytest.approx(2.0, rel=0.2)


def test_jump_without_noise():
    inputs, codes = synthetic(0.1251, 30.0, noise=0.0)
    jump = trim_procedure.read_jump(inputs, codes)
    assert jump.height == pytest.approx(30.0, abs=0.3)
    assert jump.threshold == pytest.approx(0.1251, abs=20e-6)


def test_records_share_the_threshold():
    inputs, flat = synthetic(0.1302, 0.0, seed=6)
    _, stepped = synthetic(0.1302, -40.0, seed=7)
    quiet, loud = trim_procedure.read_jumps(inputs, [flat, stepped])
    assert quiet.threshold == loud.threshold == pytest.approx(0.1302, abs=0.1e-3)
    assert quiet.height == pytest.approx(0.0, abs=1.0)
    assert loud.height == pytest.approx(-40.0, abs=1.0)


def test_given_threshold_reads_a_small_jump():
    inputs, codes = synthetic(-0.1203, 3.0, noise=1.0)
    jump = trim_procedure.read_jump(inputs, codes, threshold=-0.1203)
    assert jump.height == pytest.approx(3.0, abs=0.5)


def test_flipped_decisions_near_the_threshold_are_left_out():
    inputs, codes = synthetic(0.1224, 50.0)
    # the two codes just outside the guard took the other first decision
    index = int(np.searchsorted(inputs, 0.1224 - 0.9e-3))
    codes[index] += 50
    codes[index + 60] -= 50
    jump = trim_procedure.read_jump(inputs, codes)
    assert jump.height == pytest.approx(50.0, abs=1.0)


def garbled(change):
    inputs, codes = synthetic(0.1312, 37.5)
    return change(list(inputs), list(codes))


def flip_bit(inputs, codes):
    codes[150] += 1024
    return inputs, codes


def reverse_block(inputs, codes):
    codes[40:340] = codes[40:340][::-1]
    return inputs, codes


def swap_blocks(inputs, codes):
    codes[40:100], codes[300:360] = codes[300:360], codes[40:100]
    return inputs, codes


def falling_above(inputs, codes):
    # the upper side runs backwards
    half = len(codes) // 2
    codes[half:] = codes[half:][::-1]
    return inputs, codes


@pytest.mark.parametrize("change, message", [
    (lambda inputs, codes: (inputs, codes[:-1]), "codes for"),
    (lambda inputs, codes: (inputs, None), "no record"),
    (lambda inputs, codes: (inputs, codes[:10] + [None] + codes[11:]), "not an integer"),
    (lambda inputs, codes: (inputs, codes[:10] + [12.5] + codes[11:]), "not an integer"),
    (lambda inputs, codes: (inputs, codes[:10] + ["1030"] + codes[11:]), "not an integer"),
    (lambda inputs, codes: (inputs, codes[:10] + [True] + codes[11:]), "not an integer"),
    (lambda inputs, codes: (inputs, codes[:10] + [float("nan")] + codes[11:]), "not an integer"),
    (lambda inputs, codes: (inputs, codes[:10] + [4096] + codes[11:]), "outside"),
    (lambda inputs, codes: (inputs, codes[:10] + [-4096] + codes[11:]), "outside"),
    (lambda inputs, codes: (inputs, 17), "not a sequence"),
    (lambda inputs, codes: (inputs[::-1], codes), "do not rise"),
    (lambda inputs, codes: (inputs[:5] + [float("nan")] + inputs[6:], codes), "NaN"),
    (lambda inputs, codes: (inputs, codes[::-1]), "do not rise"),
    (falling_above, "do not rise|from its line"),
    (flip_bit, "from its line"),
    (reverse_block, "do not rise|from its line"),
    (swap_blocks, "from its line"),
    (lambda inputs, codes: (inputs[:60], codes[:60]), "at least 80"),
])
def test_garbled_records_refused(change, message):
    inputs, codes = garbled(change)
    with pytest.raises(RecordError, match=message):
        trim_procedure.read_jump(inputs, codes)


def test_no_jump_refused():
    inputs, codes = synthetic(0.1312, 0.0)
    with pytest.raises(RecordError, match="no jump found"):
        trim_procedure.read_jump(inputs, codes)


def test_too_few_points_on_a_side_refused():
    inputs, codes = synthetic(0.1312, 37.5)
    with pytest.raises(RecordError, match="points below"):
        trim_procedure.read_jump(inputs, codes, threshold=inputs[30])
    with pytest.raises(RecordError, match="no split"):
        trim_procedure.read_jumps(inputs[:130], [codes[:130]], minimum=60)


def test_no_records_refused():
    inputs, _ = synthetic(0.1312, 37.5)
    with pytest.raises(RecordError):
        trim_procedure.read_jumps(inputs, [])


@pytest.mark.parametrize("output, message", [(lambda count: [0] * (count - 1), "codes for"),
                                             (lambda count: None, "no record")])
def test_short_convert_output_refused(output, message):
    def convert(inputs, codes, swap):
        return output(len(inputs))
    with pytest.raises(RecordError, match=message):
        trim_procedure.record(convert, [[0.1, 0.2]], (0, 63), False)


def test_record_drops_the_lead_frames():
    seen = []

    def convert(inputs, codes, swap):
        seen.append((list(inputs), codes, swap))
        return [int(1000 * value) for value in inputs]
    first, second = trim_procedure.record(convert, [[0.1, 0.2], [-0.2, -0.1]], (3, 60), True)
    assert first == [100, 200] and second == [-200, -100]
    lead = trim_procedure.LEAD
    assert seen[0][0] == [0.1] * lead + [0.1, 0.2] + [-0.2] * lead + [-0.2, -0.1]
    assert seen[0][1:] == ((3, 60), True)


# code solution

def ratio_at(ratio, step, code):
    return ratio + (code - 32) * step


def model_jump(ratio_pixel, ratio_next, a_beta=A_BETA):
    """1024 (2 W_n - G_n W_p), the jump of the real-number model."""
    closed = 1.0 + 1.0 / a_beta
    return 1024.0 * (2.0 * ratio_next / closed - (1.0 + ratio_next) / closed * ratio_pixel / closed)


def tables(ratio_a, ratio_b, codes_a, codes_b):
    normal, swapped = {}, {}
    for pair in trim_procedure.pairs(codes_a, codes_b):
        pixel_a = ratio_at(ratio_a, STEP_A, pair[0])
        pixel_b = ratio_at(ratio_b, STEP_B, pair[1])
        normal[pair] = model_jump(pixel_a, pixel_b)
        swapped[pair] = model_jump(pixel_b, pixel_a)
    return normal, swapped


@pytest.mark.parametrize("codes_a, codes_b", [((0, 63), (0, 63)), ((0, 16), (38, 54))])
def test_solve_known_answer(codes_a, codes_b):
    # both jumps vanish where both gains are two, C1/C2 = 1 + 2/(A beta)
    normal, swapped = tables(1.01, 0.995, codes_a, codes_b)
    code_a, code_b = trim_procedure.solve(normal, swapped, codes_a, codes_b)
    assert code_a == pytest.approx(32 + (1 + 2 / A_BETA - 1.01) / STEP_A, abs=1e-6)
    assert code_b == pytest.approx(32 + (1 + 2 / A_BETA - 0.995) / STEP_B, abs=1e-6)
    assert code_a == pytest.approx(7.5, abs=1e-6)
    assert code_b == pytest.approx(46.444, abs=1e-3)


def test_solve_refuses_a_jump_that_rises_with_the_code():
    normal, swapped = tables(1.01, 0.995, (0, 63), (0, 63))
    rising = {(a, b): -value for (a, b), value in normal.items()}
    with pytest.raises(MeasurementError, match="set A"):
        trim_procedure.solve(rising, swapped, (0, 63), (0, 63))
    with pytest.raises(MeasurementError, match="set B"):
        trim_procedure.solve(normal, normal, (0, 63), (0, 63))


def test_solve_refuses_a_missing_pair():
    normal, swapped = tables(1.01, 0.995, (0, 63), (0, 63))
    del swapped[63, 0]
    with pytest.raises(MeasurementError, match="no swapped jump"):
        trim_procedure.solve(normal, swapped, (0, 63), (0, 63))
    normal[0, 63] = float("nan")
    with pytest.raises(MeasurementError, match="normal jump"):
        trim_procedure.solve(normal, normal, (0, 63), (0, 63))


def test_choose_codes_rounds_within_the_range():
    assert trim_procedure.choose_codes((63.4, -0.4)) == (63, 0)
    assert trim_procedure.choose_codes((12.5, 40.49)) == (13, 40)


@pytest.mark.parametrize("solution, name", [((63.6, 10.0), "set A"), ((10.0, -0.6), "set B"),
                                            ((70.0, 80.0), "set A needs 70.00, set B")])
def test_choose_codes_refuses_beyond_the_range(solution, name):
    with pytest.raises(TrimRangeError, match=name) as caught:
        trim_procedure.choose_codes(solution)
    assert caught.value.solution == solution


def test_bracket_stays_in_the_range():
    assert trim_procedure.bracket(30) == (22, 38)
    assert trim_procedure.bracket(3) == (0, 16)
    assert trim_procedure.bracket(62) == (47, 63)


def test_clearance_known_answer():
    # r2 = 4 x - Vr meets +-Vr/4 at Vr/4 +- 31.25 mV
    assert trim_procedure.clearance(0.125, (0.125, -0.125)) == pytest.approx(0.03125)
    assert trim_procedure.clearance(-0.125, (0.125, -0.125)) == pytest.approx(0.03125)
    # r2 meets the low threshold at (Vr - 0.095) / 4, 6.25 mV above the first decision's
    assert trim_procedure.clearance(0.095, (0.095, -0.095)) == pytest.approx(0.00625)


@pytest.mark.parametrize("levels, half_width", [
    ((0.125, -0.125), 0.006),
    ((0.100, -0.125), 0.00625 - trim_procedure.CLEARANCE),
    ((0.100, -0.100), 0.006),
])
def test_windows_keep_clear_of_the_third_decision(levels, half_width):
    # with 0.100 V and -0.125 V the third decision changes at (Vr - 0.125) / 4, 6.25 mV below
    # the first's; at +-0.100 V the change sits on the threshold and the full window is swept
    thresholds = {(swap, side): level for swap in trim_procedure.MODES
                  for side, level in zip(trim_procedure.SIDES, levels)}
    sweeps = trim_procedure.windows(thresholds, 101)
    high = sweeps[True][0]
    assert len(high) == 101
    assert (high[-1] - high[0]) / 2 == pytest.approx(half_width)
    assert (high[-1] + high[0]) / 2 == pytest.approx(levels[0])


# against the real-number model

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("trim_model"))


def parameters(error_a, error_b, seed, offsets=None, pixel_loss=0.0):
    if offsets is None:
        offsets = np.clip(np.random.default_rng(seed).normal(0.0, 0.008, 2), -0.03, 0.03)
    values = {name: 0.0 for name in model.PARAMETERS if name.startswith("residual_")}
    values.update({
        "pixel_loss": pixel_loss,
        "vr": 0.5, "a_beta": A_BETA, "ratio_a": 1 + 2 * error_a, "ratio_b": 1 + 2 * error_b,
        "code_held_a": 32, "code_held_b": 32, "ratio_step_a": STEP_A, "ratio_step_b": STEP_B,
        "threshold_high": 0.125 + offsets[0], "threshold_low": -0.125 + offsets[1],
        "noise_pass": NOISE_PASS, "noise_seed": seed,
    })
    return values


def model_convert(image, folder, values):
    """convert through the serial chain, each run with noise of its own."""
    runs = itertools.count(1)

    def convert(inputs, codes, swap):
        run = next(runs)
        setting = dict(values, noise_seed=1000 * values["noise_seed"] + run)
        _, extended = model.convert(image, folder, f"run{run}", setting, inputs, codes, swap=swap,
                                    chain=True)
        return extended
    return convert


def known_code(values, name):
    """The code whose W = (C1/C2) / (1 + 1/(A beta)) is closest to one."""
    codes = np.arange(64)
    ratio = values[f"ratio_{name}"] + (codes - values[f"code_held_{name}"]) * values[f"ratio_step_{name}"]
    return int(codes[np.argmin(np.abs(ratio / (1 + 1 / values["a_beta"]) - 1))])


def test_jump_carries_both_sets(image, tmp_path):
    values = parameters(0.0, 0.0, 21)
    convert = model_convert(image, tmp_path, values)
    inputs = trim_procedure.sweep(values["threshold_high"], 0.006, 601)
    heights = {}
    for codes in ((0, 32), (63, 32), (32, 0), (32, 63)):
        heights[codes] = trim_procedure.read_jump(
            inputs, trim_procedure.record(convert, [inputs], codes, False)[0]).height
    # about -2048 for set A's C1/C2 and +1024 for set B's; the later passes' carries inside the
    # window bend either by up to a tenth or so
    print(f"jump {heights}")
    assert heights[63, 32] - heights[0, 32] == pytest.approx(-2048 * 63 * STEP_A, rel=0.2)
    assert heights[32, 63] - heights[32, 0] == pytest.approx(1024 * 63 * STEP_B, rel=0.2)


CASES = {
    "a_up_small_b_down_large": (0.0005, -0.005, 1),
    "a_down_large_b_up_small": (-0.005, 0.0005, 2),
    "a_up_large_b_down_small": (0.005, -0.0005, 3),
    "a_down_small_b_up_large": (-0.0005, 0.005, 4),
    # the third decision changes right at both first-decision thresholds
    "third_decision_at_threshold": (0.001, -0.003, 6, (-0.025, 0.025)),
    # the pixel pass 0.6 % below the passes from a residue, as on the drawn core: it scales the
    # codes and leaves the jumps alone
    "pixel_pass_low": (0.001, -0.002, 7, None, 0.012),
}


@pytest.mark.parametrize("case", CASES)
def test_trim_finds_the_codes(image, tmp_path, case):
    error_a, error_b = CASES[case][:2]
    values = parameters(*CASES[case])
    result = trim_procedure.trim(model_convert(image, tmp_path, values))
    known = (known_code(values, "a"), known_code(values, "b"))
    found = (result["code_a"], result["code_b"])
    remaining = {key: round(jump.height, 2) for key, jump in result["remaining"].items()}
    print(f"{case}: gain errors {100 * error_a:+.2f} % {100 * error_b:+.2f} %, thresholds "
          f"{values['threshold_high']:.4f} {values['threshold_low']:.4f} V, codes {found}, "
          f"known {known}, solution {result['solution'][0]:.2f} {result['solution'][1]:.2f}, "
          f"remaining jumps {remaining}, weight errors {result['weight_error_pct'][0]:+.4f} % "
          f"{result['weight_error_pct'][1]:+.4f} %")
    assert abs(found[0] - known[0]) <= 1 and abs(found[1] - known[1]) <= 1
    assert all(abs(height) < 2.0 for height in remaining.values())
    assert all(abs(error) < 0.1 for error in result["weight_error_pct"])


@pytest.mark.parametrize("error_a, error_b, name, side", [(0.015, -0.002, "set A", -1),
                                                         (0.001, -0.015, "set B", 1)])
def test_trim_beyond_the_range(image, tmp_path, error_a, error_b, name, side):
    values = parameters(error_a, error_b, 5)
    with pytest.raises(TrimRangeError, match=name) as caught:
        trim_procedure.trim(model_convert(image, tmp_path, values))
    index = 0 if name == "set A" else 1
    needed = caught.value.solution[index]
    ratio = values[f"ratio_{'ab'[index]}"]
    step = values[f"ratio_step_{'ab'[index]}"]
    assert needed == pytest.approx(32 + (1 - ratio) / step, abs=10)
    assert (needed < 0) if side < 0 else (needed > 63)
    print(f"{name}: gain error {100 * (error_a if index == 0 else error_b):+.2f} %, needs "
          f"{needed:.1f}, out of range")
