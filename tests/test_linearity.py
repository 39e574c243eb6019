import math

import numpy as np
import pytest

from adc import linearity
from adc.linearity import LinearityError

BITS = 10
SIZE = 2**BITS
IDEAL_SNDR = 6.02 * BITS + 1.76

# histogram record: 5 % overdrive, 0.1 LSB needs 168892 samples
RECORD = 2**18
CYCLES = 4099
AMPLITUDE = 512 * 1.05


def ideal_codes(count, cycles, amplitude, offset=512.0):
    sine = linearity.coherent_sine(count, cycles, amplitude, offset, phase=0.3)
    return linearity.quantise(sine, linearity.ideal_transitions(BITS))


def histogram_of(transitions, amplitude=AMPLITUDE, count=RECORD, **options):
    sine = linearity.coherent_sine(count, CYCLES, amplitude, 512.0, phase=0.3)
    return linearity.sine_histogram(linearity.quantise(sine, transitions), BITS, **options)


def transitions_from_widths(widths):
    # widths of codes 1 to SIZE - 2, first transition at 1 LSB
    return np.concatenate(([1.0], 1.0 + np.cumsum(widths)))


# coherence

def test_check_coherent_accepts_a_prime_cycle_count():
    linearity.check_coherent(4096, 127)
    linearity.check_coherent(5000, 997)


@pytest.mark.parametrize(
    "count, cycles",
    [
        (2048, 127),
        (8192, 128),
        (8192, 1),
        (5000, 5),
        (8192, 4099),
        (8192.0, 127),
        (8192, 127.0),
        (8192, True),
        (None, 127),
    ],
)
def test_check_coherent_refuses(count, cycles):
    with pytest.raises(LinearityError):
        linearity.check_coherent(count, cycles)


# SNDR

@pytest.mark.parametrize("count, cycles", [(4096, 127), (8192, 1021), (8191, 1021), (65536, 4099)])
def test_ideal_quantiser_sndr(count, cycles):
    codes = ideal_codes(count, cycles, 511.5)
    assert linearity.sndr_db(codes, cycles) == pytest.approx(IDEAL_SNDR, abs=0.2)
    assert np.array_equal(np.unique(codes), np.arange(SIZE))


def test_half_amplitude_loses_six_db():
    codes = ideal_codes(8192, 1021, 511.5 / 2)
    assert linearity.sndr_db(codes, 1021) == pytest.approx(IDEAL_SNDR - 6.02, abs=0.2)


def test_sndr_with_white_noise():
    count, cycles, amplitude, sigma = 65536, 4099, 500.0, 2.0
    rng = np.random.default_rng(20240611)
    sine = linearity.coherent_sine(count, cycles, amplitude, 512.0, phase=0.3)
    codes = linearity.quantise(sine + rng.normal(0.0, sigma, count), linearity.ideal_transitions(BITS))
    expected = 10.0 * math.log10(amplitude**2 / 2.0 / (sigma**2 + 1.0 / 12.0))
    assert expected == pytest.approx(44.859, abs=0.001)
    assert linearity.sndr_db(codes, cycles) == pytest.approx(expected, abs=0.1)


def test_nyquist_tone_counts_once():
    count, cycles, amplitude, tone = 8192, 1021, 400.0, 8
    codes = ideal_codes(count, cycles, amplitude) + tone * (-1) ** np.arange(count)
    expected = 10.0 * math.log10(amplitude**2 / 2.0 / (tone**2 + 1.0 / 12.0))
    assert linearity.sndr_db(codes, cycles) == pytest.approx(expected, abs=0.1)


def test_sndr_accepts_integral_floats():
    codes = ideal_codes(8192, 1021, 511.5)
    assert linearity.sndr_db(codes.astype(float), 1021) == linearity.sndr_db(codes, 1021)


def test_sndr_refuses_a_wrong_cycle_count():
    codes = ideal_codes(8192, 1021, 511.5)
    with pytest.raises(LinearityError, match="largest bin"):
        linearity.sndr_db(codes, 1019)


def test_sndr_refuses_a_halved_record():
    codes = ideal_codes(65536, 4099, 511.5)
    with pytest.raises(LinearityError):
        linearity.sndr_db(codes[: 65536 // 2], 4099)


def test_sndr_refuses_a_short_record():
    codes = ideal_codes(8192, 1021, 511.5)
    with pytest.raises(LinearityError, match="shorter"):
        linearity.sndr_db(codes[:2048], 1021)


def test_sndr_names_a_nan():
    codes = ideal_codes(8192, 1021, 511.5).astype(float)
    codes[7] = np.nan
    with pytest.raises(LinearityError, match="NaN"):
        linearity.sndr_db(codes, 1021)


def test_sndr_refuses_a_constant_record():
    with pytest.raises(LinearityError, match="constant"):
        linearity.sndr_db(np.full(8192, 512), 1021)


def test_sndr_refuses_codes_above_the_resolution():
    codes = ideal_codes(8192, 1021, 511.5)
    with pytest.raises(LinearityError, match="outside"):
        linearity.sndr_db(codes, 1021, bits=8)


# garbage, for both measurements

def garbled_records():
    good = ideal_codes(RECORD, CYCLES, AMPLITUDE)
    records = {}
    records["fraction"] = good + 0.25
    records["nan"] = good.astype(float)
    records["nan"][100] = np.nan
    records["infinite"] = good.astype(float)
    records["infinite"][100] = np.inf
    records["below zero"] = good.copy()
    records["below zero"][100] = -1
    records["above top"] = good.copy()
    records["above top"][100] = SIZE
    records["text"] = good.astype(str)
    records["none"] = [None] * RECORD
    records["boolean"] = good > 512
    records["two dimensional"] = good.reshape(2, -1)
    records["empty"] = np.array([], dtype=int)
    return records


@pytest.fixture(scope="module")
def garbled():
    return garbled_records()


@pytest.mark.parametrize("name", sorted(garbled_records()))
def test_sndr_refuses_garbage(garbled, name):
    with pytest.raises(LinearityError):
        linearity.sndr_db(garbled[name], CYCLES)


@pytest.mark.parametrize("name", sorted(garbled_records()))
def test_histogram_refuses_garbage(garbled, name):
    with pytest.raises(LinearityError):
        linearity.sine_histogram(garbled[name], BITS)


# record length

def test_histogram_samples_known_answer():
    assert linearity.histogram_samples(10, 0.1) == pytest.approx(math.pi * 537.6 * 100, rel=1e-3)


def test_histogram_samples_scaling():
    base = linearity.histogram_samples(10, 0.1)
    assert linearity.histogram_samples(10, 0.05) == pytest.approx(4 * base, rel=1e-3)
    assert linearity.histogram_samples(11, 0.1) == pytest.approx(2 * base, rel=1e-3)
    assert linearity.histogram_samples(10, 0.1, overdrive=0.1) > base


@pytest.mark.parametrize(
    "bits, resolution, overdrive",
    [(1, 0.1, 0.05), (10.0, 0.1, 0.05), (10, 0.0, 0.05), (10, -0.1, 0.05), (10, math.nan, 0.05), (10, 0.1, 0.0), (10, None, 0.05)],
)
def test_histogram_samples_refuses(bits, resolution, overdrive):
    with pytest.raises(LinearityError):
        linearity.histogram_samples(bits, resolution, overdrive)


# histogram, ideal and known faults

@pytest.fixture(scope="module")
def ideal():
    return histogram_of(linearity.ideal_transitions(BITS))


def test_ideal_histogram(ideal):
    assert ideal.missing_codes == []
    assert (ideal.low_code, ideal.high_code) == (0, SIZE - 1)
    assert ideal.max_abs_dnl < 0.03
    assert ideal.max_abs_inl < 0.03
    assert ideal.amplitude_lsb == pytest.approx(AMPLITUDE, abs=0.5)
    assert ideal.offset_lsb == pytest.approx(512.0, abs=0.5)


def test_ideal_histogram_leaves_the_clipping_bins_undefined(ideal):
    assert np.isnan(ideal.dnl[0]) and np.isnan(ideal.dnl[SIZE - 1])
    assert np.isnan(ideal.inl[0])
    assert ideal.inl[1] == pytest.approx(0.0, abs=1e-9)
    assert ideal.inl[SIZE - 1] == pytest.approx(0.0, abs=1e-9)
    assert np.all(np.isfinite(ideal.dnl[1 : SIZE - 1]))


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_wide_code_is_read_at_its_code_with_its_sign(side):
    code = 600
    transitions = linearity.ideal_transitions(BITS).copy()
    if side == "upper":
        transitions[code] += 0.5
        narrow = code + 1
    else:
        transitions[code - 1] -= 0.5
        narrow = code - 1
    result = histogram_of(transitions)
    assert result.dnl[code] == pytest.approx(0.5, abs=0.05)
    assert result.dnl[narrow] == pytest.approx(-0.5, abs=0.05)
    assert result.max_abs_dnl == pytest.approx(0.5, abs=0.05)
    assert result.missing_codes == []


def test_narrow_code_reads_negative():
    code = 300
    transitions = linearity.ideal_transitions(BITS).copy()
    transitions[code] -= 0.5
    result = histogram_of(transitions)
    assert result.dnl[code] == pytest.approx(-0.5, abs=0.05)
    assert result.dnl[code + 1] == pytest.approx(0.5, abs=0.05)
    assert result.inl[code + 1] == pytest.approx(-0.5, abs=0.05)


def test_shifted_transition_reads_as_inl_with_its_sign():
    transitions = linearity.ideal_transitions(BITS).copy()
    transitions[700] += 0.5
    result = histogram_of(transitions)
    assert result.inl[701] == pytest.approx(0.5, abs=0.05)
    assert result.worst_inl_code == 701


def test_bow_is_measured_against_the_end_points():
    # 2 LSB bow, 1.33 LSB from a best-fit line
    codes = np.arange(1, SIZE)
    share = (codes - 1) / (SIZE - 2)
    transitions = codes + 8.0 * share * (1.0 - share)
    result = histogram_of(transitions)
    assert result.max_abs_inl == pytest.approx(2.0, abs=0.05)
    assert result.inl[512] == pytest.approx(2.0, abs=0.05)
    assert abs(result.worst_inl_code - 512) <= 20


# worst picks

@pytest.mark.parametrize(
    "first, second, worst_code",
    [((300, 0.3), (700, -0.6), 700), ((300, -0.6), (700, 0.3), 300)],
)
def test_worst_dnl_in_both_orders(first, second, worst_code):
    widths = np.ones(SIZE - 2)
    for code, dnl in (first, second):
        widths[code - 1] += dnl
    result = histogram_of(transitions_from_widths(widths))
    assert result.worst_dnl_code == worst_code
    assert result.max_abs_dnl == pytest.approx(0.6, abs=0.05)
    assert result.dnl[300] == pytest.approx(first[1], abs=0.05)
    assert result.dnl[700] == pytest.approx(second[1], abs=0.05)


@pytest.mark.parametrize(
    "first, second, worst_code",
    [((300, 0.4), (700, -0.7), 700), ((300, -0.7), (700, 0.4), 300)],
)
def test_worst_inl_in_both_orders(first, second, worst_code):
    transitions = linearity.ideal_transitions(BITS).copy()
    for code, inl in (first, second):
        transitions[code - 1] += inl
    result = histogram_of(transitions)
    assert result.worst_inl_code == worst_code
    assert result.max_abs_inl == pytest.approx(0.7, abs=0.05)
    assert result.inl[300] == pytest.approx(first[1], abs=0.05)
    assert result.inl[700] == pytest.approx(second[1], abs=0.05)


@pytest.mark.parametrize("bit", [0, 3, 9])
def test_stuck_bit_gives_missing_codes(bit):
    codes = ideal_codes(RECORD, CYCLES, AMPLITUDE) & ~(1 << bit)
    result = linearity.sine_histogram(codes, BITS)
    expected = [code for code in range(SIZE) if code & (1 << bit)]
    assert result.missing_codes == expected
    assert result.max_abs_dnl >= 1.0


def test_missing_inner_code_reads_minus_one():
    transitions = linearity.ideal_transitions(BITS).copy()
    transitions[400] = transitions[399]
    result = histogram_of(transitions)
    assert result.missing_codes == [400]
    assert result.dnl[400] == -1.0
    assert result.dnl[401] == pytest.approx(1.0, abs=0.05)


# histogram refusals

@pytest.mark.parametrize("amplitude", [AMPLITUDE / 2, 0.9 * 512, 511.0, 512.5])
def test_histogram_refuses_a_sine_that_does_not_clip(amplitude):
    with pytest.raises(LinearityError, match="does not clip"):
        histogram_of(linearity.ideal_transitions(BITS), amplitude=amplitude)


def test_histogram_refuses_a_halved_record():
    with pytest.raises(LinearityError, match="too few"):
        histogram_of(linearity.ideal_transitions(BITS), count=RECORD // 2)


def test_halved_record_passes_at_a_coarser_resolution():
    result = histogram_of(linearity.ideal_transitions(BITS), count=RECORD // 2, resolution_lsb=0.15)
    assert result.max_abs_dnl < 0.1


def test_histogram_refuses_a_doubled_amplitude():
    with pytest.raises(LinearityError, match="too few"):
        histogram_of(linearity.ideal_transitions(BITS), amplitude=2 * AMPLITUDE)


def test_histogram_refuses_a_ramp():
    codes = np.repeat(np.arange(SIZE), 256)
    with pytest.raises(LinearityError, match="does not clip"):
        linearity.sine_histogram(codes, BITS)


@pytest.mark.parametrize(
    "codes",
    [np.full(RECORD, 512), np.repeat([0, SIZE - 1], RECORD // 2), np.repeat([0, 1, SIZE - 1], 1000)],
)
def test_histogram_refuses_a_record_without_inner_codes(codes):
    with pytest.raises(LinearityError):
        linearity.sine_histogram(codes, BITS)


@pytest.mark.parametrize("resolution", [0.0, -0.1, math.nan, "0.1"])
def test_histogram_refuses_a_bad_resolution(resolution):
    codes = ideal_codes(RECORD, CYCLES, AMPLITUDE)
    with pytest.raises(LinearityError):
        linearity.sine_histogram(codes, BITS, resolution_lsb=resolution)
