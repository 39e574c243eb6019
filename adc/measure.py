"""Measurements on simulated residues and codes."""

import math


class MeasurementError(ValueError):
    pass


def _finite(*numbers):
    for number in numbers:
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasurementError(f"not a finite number: {number!r}")


def pair_gain(out_plus, out_minus, in_plus, in_minus):
    """Gain from two opposite inputs, so that offsets and charge injection cancel."""
    _finite(out_plus, out_minus, in_plus, in_minus)
    if in_plus == in_minus:
        raise MeasurementError("the two inputs are equal")
    return (out_plus - out_minus) / (in_plus - in_minus)


def gain_error_pct(gain, nominal=2.0):
    _finite(gain)
    return 100.0 * (gain / nominal - 1.0)


def choose_code(gain_low, gain_high, target=2.0, codes=63):
    """Trim code that brings the gain to target, read off the line through codes 0 and 63."""
    _finite(gain_low, gain_high)
    if gain_high <= gain_low:
        raise MeasurementError("the gain does not rise with the trim code")
    code = round((target - gain_low) / (gain_high - gain_low) * codes)
    return min(max(code, 0), codes)


def code_from_one_gain(gain, code, step, target=2.0, codes=63):
    """Trim code that brings the gain to target, from the gain at one code and a known step."""
    _finite(gain, step)
    if not step > 0:
        raise MeasurementError("the trim step must be positive")
    if not 0 <= code <= codes:
        raise MeasurementError(f"trim code {code} outside 0 to {codes}")
    chosen = round(code + (target - gain) / step)
    return min(max(chosen, 0), codes)


def gain_at_code(gain, code, gain_low, gain_high, other, codes=63):
    """Gain at another code, moved along the line through codes 0 and 63."""
    _finite(gain, gain_low, gain_high)
    for value in (code, other):
        if not 0 <= value <= codes:
            raise MeasurementError(f"trim code {value} outside 0 to {codes}")
    return gain + (other - code) * (gain_high - gain_low) / codes


def trim_span(gain_low, gain_high, codes=63):
    """Step and half range of the trim, as a share of C1 in percent.

    With G = 1 + C1/C2 a change of G by dG is a change of C1 by dG/(G - 1) of C1.
    """
    _finite(gain_low, gain_high)
    if gain_high <= gain_low:
        raise MeasurementError("the gain does not rise with the trim code")
    ratio = (gain_low + gain_high) / 2.0 - 1.0
    if ratio <= 0:
        raise MeasurementError("gain at or below one")
    span = (gain_high - gain_low) / ratio * 100.0
    return span / codes, span / 2.0


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    _finite(*values)
    return max(values, key=abs)


def best_fit_inl(inputs, codes):
    """Largest deviation of the codes from their least-squares line, in codes."""
    inputs, codes = list(inputs), list(codes)
    if len(inputs) != len(codes):
        raise MeasurementError("inputs and codes differ in length")
    if len(inputs) < 3:
        raise MeasurementError("a line fit needs three points or more")
    _finite(*inputs, *codes)
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    if sxx == 0:
        raise MeasurementError("all inputs are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / sxx
    offset = mean_y - slope * mean_x
    return max(abs(y - (offset + slope * x)) for x, y in zip(inputs, codes))


def settle_time(times, values, start, band):
    """Time from start to the last exit from +-band around the final value."""
    times, values = list(times), list(values)
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("need matching time and value lists")
    _finite(*times, *values, start, band)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times are not increasing")
    if not times[0] <= start < times[-1]:
        raise MeasurementError("start lies outside the waveform")
    final = values[-1]
    last_out = start
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if abs(values[index - 1] - final) > band:
            # interpolate the crossing back into the band
            before, after = values[index - 1] - final, values[index] - final
            edge = band if before > 0 else -band
            if abs(after) <= band and after != before:
                fraction = (edge - before) / (after - before)
            else:
                fraction = 1.0
            last_out = times[index - 1] + fraction * (times[index] - times[index - 1])
    return max(last_out, start) - start
