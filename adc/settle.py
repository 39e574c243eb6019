"""Settling figures of the settle bench, read from its run folder."""

import os
import sys
from pathlib import Path

from adc import measure, spice

BAND = 1e-4


def digit(high, low, level):
    if high > level / 2:
        return 1
    if low < level / 2:
        return -1
    return 0


def read_waveform(path):
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise measure.MeasurementError(f"short line in {path}: {line!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError as error:
            raise measure.MeasurementError(f"unreadable line in {path}: {line!r}") from error
    if not times:
        raise measure.MeasurementError(f"no waveform in {path}")
    return times, values


def window(times, values, start, stop):
    """Samples from the last one at or before start to stop."""
    first = max((index for index, time in enumerate(times) if time <= start), default=None)
    if first is None:
        raise measure.MeasurementError(f"the waveform starts after {start}")
    pairs = [(t, v) for t, v in zip(times[first:], values[first:]) if t <= stop]
    if len(pairs) < 10:
        raise measure.MeasurementError(f"too few points between {start} and {stop}")
    return [t for t, _ in pairs], [v for _, v in pairs]


def rise_time(times, values, fraction=0.9):
    """Time from the window start until the residue first covers fraction of its step."""
    start, final = values[0], values[-1]
    for time, value in zip(times, values):
        if abs(value - start) >= fraction * abs(final - start):
            return time - times[0]
    raise measure.MeasurementError("the residue never reached its final value")


def set_b_gain(values):
    """Set b's gain from the two small frames, whose second digit must be zero."""
    level = values["logic_level"]
    for sign in ("plus", "minus"):
        if digit(values[f"hb_small_{sign}"], values[f"lb_small_{sign}"], level) != 0:
            raise measure.MeasurementError(f"the small {sign} frame took a nonzero second digit")
    return measure.pair_gain(
        values["r2_small_plus"], values["r2_small_minus"],
        values["r1_small_plus"], values["r1_small_minus"],
    )


def figures(values, times, residue):
    """Settling of both large steps, and the residue check of set b.

    The check expects r2 = G r1 - (G - 1) d Vr with G set b's own gain, as a flip-around stage
    gives when its capacitor ratio is off. What remains is the DAC step's own error, plus the
    OTA's finite gain (about Vr/(A beta), 0.2 mV at 74 dB).
    """
    results = {}
    errors = []
    gain = set_b_gain(values)
    for sign in ("plus", "minus"):
        edge, end = values[f"edge_{sign}"], values[f"end_{sign}"]
        part_times, part_values = window(times, residue, edge, end)
        results[f"settle_{sign}_ns"] = 1e9 * measure.settle_time(part_times, part_values, edge, BAND)
        results[f"rise_{sign}_ns"] = 1e9 * rise_time(part_times, part_values)
        step = digit(values[f"hb_{sign}"], values[f"lb_{sign}"], values["logic_level"])
        if step == 0:
            raise measure.MeasurementError(f"the {sign} frame took a zero second digit")
        expected = gain * values[f"r1_{sign}"] - (gain - 1) * step * values["vr"]
        errors.append(1e3 * (values[f"r2_{sign}"] - expected))
        results[f"residue_error_{sign}_mv"] = errors[-1]
    results["settle_ns"] = max(results["settle_plus_ns"], results["settle_minus_ns"])
    results["slew_ns"] = max(results["rise_plus_ns"], results["rise_minus_ns"])
    results["gain_b"] = gain
    results["residue_error_mv"] = abs(measure.worst_magnitude(errors))
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = spice.parse_values((folder / "run.log").read_text())
    times, residue = read_waveform(folder / "settle_residue.txt")
    for name, number in figures(values, times, residue).items():
        print(f"{name} = {number:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, measure.MeasurementError, spice.SimulationError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
