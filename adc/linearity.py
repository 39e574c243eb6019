"""Dynamic and static linearity of converter code records."""

import math
from dataclasses import dataclass

import numpy as np

MIN_COUNT = 4096
MIN_OVERDRIVE_LSB = 2.0


class LinearityError(ValueError):
    pass


def _whole(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise LinearityError(f"{name} must be an integer, not {value!r}")
    return int(value)


def _bits(bits):
    bits = _whole(bits, "bits")
    if not 2 <= bits <= 24:
        raise LinearityError(f"{bits} bits is outside 2 to 24")
    return bits


def _positive(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise LinearityError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise LinearityError(f"{name} must be finite and positive, not {value!r}")
    return float(value)


def _is_prime(number):
    if number < 2:
        return False
    divisor = 2
    while divisor * divisor <= number:
        if number % divisor == 0:
            return False
        divisor += 1
    return True


def _codes(codes, bits):
    try:
        values = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"codes are not an array: {error}") from None
    if values.ndim != 1:
        raise LinearityError(f"codes must be one record, not an array of shape {values.shape}")
    if values.size == 0:
        raise LinearityError("the record is empty")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)):
            raise LinearityError("the record holds NaN or infinite values")
        if not np.all(values == np.round(values)):
            raise LinearityError("the record holds values that are not integers")
        values = values.astype(np.int64)
    elif values.dtype.kind in "iu":
        values = values.astype(np.int64)
    else:
        raise LinearityError(f"codes must be integers, not {values.dtype}")
    top = 2**bits - 1
    low, high = int(values.min()), int(values.max())
    if low < 0 or high > top:
        raise LinearityError(f"codes {low} to {high} fall outside 0 to {top}")
    return values


def check_coherent(count, cycles):
    """Refuse a record length and cycle count that do not give coherent sampling.

    The count must be at least 4096 and the number of cycles a prime below count/2 that does
    not divide the count, so that every sample falls on its own phase of the sine.
    """
    count = _whole(count, "count")
    cycles = _whole(cycles, "cycles")
    if count < MIN_COUNT:
        raise LinearityError(f"record of {count} samples is shorter than {MIN_COUNT}")
    if not _is_prime(cycles):
        raise LinearityError(f"{cycles} cycles is not a prime number")
    if math.gcd(count, cycles) != 1:
        raise LinearityError(f"{cycles} cycles divides the count of {count}")
    if not cycles < count / 2:
        raise LinearityError(f"{cycles} cycles is not below half the count of {count}")


def coherent_sine(count, cycles, amplitude, offset, phase=0.0):
    """Sine of exactly cycles periods in count samples, in LSB."""
    check_coherent(count, cycles)
    for value, name in ((amplitude, "amplitude"), (offset, "offset"), (phase, "phase")):
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise LinearityError(f"{name} must be a finite number, not {value!r}")
    index = np.arange(count)
    return offset + amplitude * np.sin(2.0 * np.pi * cycles * index / count + phase)


def ideal_transitions(bits):
    """Transition levels of an ideal quantiser: code k begins at k LSB, for k = 1 to 2^bits - 1."""
    bits = _bits(bits)
    return np.arange(1, 2**bits, dtype=float)


def quantise(values, transitions):
    """Code of each value for the given ascending transition levels, clipped at both ends."""
    levels = np.asarray(transitions, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.size < 1:
        raise LinearityError("transitions must be a list of levels")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(values)):
        raise LinearityError("transitions and values must be finite")
    if np.any(np.diff(levels) < 0):
        raise LinearityError("transition levels must not fall")
    return np.searchsorted(levels, values, side="right").astype(np.int64)


def sndr_db(codes, cycles, bits=10):
    """SNDR of a coherently sampled sine, in dB, from an FFT with no window.

    The signal is the power in bin cycles alone. Noise and distortion are the power in every
    other bin from 1 up to and including Nyquist.
    """
    bits = _bits(bits)
    values = _codes(codes, bits)
    check_coherent(values.size, cycles)
    if values.min() == values.max():
        raise LinearityError("the record is constant")

    spectrum = np.fft.rfft(values - values.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    # every bin below Nyquist stands for two, the Nyquist bin of an even count for one
    power[1:] *= 2.0
    if values.size % 2 == 0:
        power[-1] /= 2.0

    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise LinearityError(f"the largest bin is {largest}, not the stated {cycles} cycles")
    signal = power[cycles]
    noise = power.sum() - signal
    if noise <= 0.0:
        raise LinearityError("the record has no noise or distortion, it is not a quantised sine")
    return 10.0 * math.log10(signal / noise)


def _least_hit_share(amplitude_lsb):
    # share of a sine's samples in a 1 LSB code at its centre, where the density is lowest
    return 2.0 / math.pi * math.asin(min(1.0, 0.5 / amplitude_lsb))


def histogram_samples(bits, resolution_lsb, overdrive=0.05):
    """Record length for a DNL resolution by the sine-wave histogram.

    The criterion is at least 1/resolution^2 expected hits in the least populated inner code,
    the one at the sine's centre, so that its count has a relative spread of resolution.
    The sine overdrives each end by the fraction overdrive of half the full scale.
    """
    bits = _bits(bits)
    resolution = _positive(resolution_lsb, "resolution")
    overdrive = _positive(overdrive, "overdrive")
    amplitude = 2 ** (bits - 1) * (1.0 + overdrive)
    return math.ceil(1.0 / (resolution**2 * _least_hit_share(amplitude)))


@dataclass(frozen=True)
class Histogram:
    """Code density test result, every array indexed by code, NaN where undefined."""

    counts: np.ndarray
    low_code: int
    high_code: int
    amplitude_lsb: float
    offset_lsb: float
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    max_abs_dnl: float
    worst_dnl_code: int
    max_abs_inl: float
    worst_inl_code: int
    missing_codes: list


def sine_histogram(codes, bits=10, resolution_lsb=0.1):
    """DNL and INL of a converter from an overdriven sine, by the code density test.

    The lowest and highest codes in the record are the clipping bins, and each must hold the
    counts of a sine that passes its inner transition by at least MIN_OVERDRIVE_LSB. The sine's
    amplitude and offset follow from the counts of these two bins, with their inner transitions
    placed at their ideal levels. Transition level T(k), the lower edge of code k, is
    offset - amplitude cos(pi CH(k-1)/N) with CH the cumulative histogram and N the record length.

    DNL(k) = T(k+1) - T(k) - 1 in LSB for the codes between the clipping bins, and -1 for codes
    outside them. INL(k) = T(k) - k against the end-point line, positive where a transition lies
    above its ideal level, so INL is zero at both end transitions. A missing code is any code
    without hits. A healthy converter clips at 0 and 2^bits - 1, and a stuck bit that moves a
    clipping bin inwards leaves the codes beyond it missing.
    """
    bits = _bits(bits)
    resolution = _positive(resolution_lsb, "resolution")
    values = _codes(codes, bits)
    size = 2**bits
    total = values.size

    # clipping bins
    counts = np.bincount(values, minlength=size)
    low, high = int(values.min()), int(values.max())
    if high - low < 2:
        raise LinearityError(f"the record spans codes {low} to {high}, with no inner code")
    inner = np.arange(low + 1, high + 1)

    # transitions, in units of the amplitude about the centre
    cumulative = np.cumsum(counts)
    unit = -np.cos(np.pi * cumulative[inner - 1] / total)
    span = unit[-1] - unit[0]
    if span <= 0.0:
        raise LinearityError("no code between the clipping bins is hit")

    # end-point scale to LSB
    amplitude = (high - low - 1) / span
    offset = (low + 1) - amplitude * unit[0]
    overdrive_low = amplitude * (1.0 + unit[0])
    overdrive_high = amplitude * (1.0 - unit[-1])
    for side, code, overdrive in (("low", low, overdrive_low), ("high", high, overdrive_high)):
        if overdrive < MIN_OVERDRIVE_LSB:
            raise LinearityError(
                f"the sine does not clip at the {side} end: {overdrive:.2f} LSB past code {code}, "
                f"at least {MIN_OVERDRIVE_LSB} LSB needed"
            )

    needed = math.ceil(1.0 / (resolution**2 * _least_hit_share(amplitude)))
    if total < needed:
        raise LinearityError(
            f"{total} samples are too few for {resolution} LSB at an amplitude of "
            f"{amplitude:.1f} LSB, {needed} needed"
        )

    transitions = np.full(size, np.nan)
    transitions[inner] = (low + 1) + amplitude * (unit - unit[0])

    dnl = np.full(size, -1.0)
    dnl[low] = dnl[high] = np.nan
    dnl[low + 1 : high] = np.diff(transitions[inner]) - 1.0

    inl = np.full(size, np.nan)
    inl[inner] = transitions[inner] - inner

    worst_dnl = int(np.nanargmax(np.abs(dnl)))
    worst_inl = int(np.nanargmax(np.abs(inl)))
    return Histogram(
        counts=counts,
        low_code=low,
        high_code=high,
        amplitude_lsb=float(amplitude),
        offset_lsb=float(offset),
        transitions=transitions,
        dnl=dnl,
        inl=inl,
        max_abs_dnl=float(abs(dnl[worst_dnl])),
        worst_dnl_code=worst_dnl,
        max_abs_inl=float(abs(inl[worst_inl])),
        worst_inl_code=worst_inl,
        missing_codes=[int(code) for code in np.flatnonzero(counts == 0)],
    )
