"""Settling figures of the settle bench, read from its run folder."""

import os
import sys
from pathlib import Path

from adc import measure, spice

BAND = 1e-4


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


def figures(values, times, residue):
    """Settling and slewing of both large steps; the slower sign is the figure."""
    results = {}
    for sign in ("plus", "minus"):
        edge, end = values[f"edge_{sign}"], values[f"end_{sign}"]
        part_times, part_values = window(times, residue, edge, end)
        results[f"settle_{sign}_ns"] = 1e9 * measure.settle_time(part_times, part_values, edge, BAND)
        results[f"rise_{sign}_ns"] = 1e9 * rise_time(part_times, part_values)
    results["settle_ns"] = max(results["settle_plus_ns"], results["settle_minus_ns"])
    results["slew_ns"] = max(results["rise_plus_ns"], results["rise_minus_ns"])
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
