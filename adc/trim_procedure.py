"""Production trim from the jumps of the extended code at the first-decision thresholds."""

import math
from dataclasses import dataclass

import numpy as np

from adc import measure

VR = 0.5
EXTENDED_LIMIT = 4095
TOP_CODE = 63
MODES = (False, True)
SIDES = ("high", "low")

# first pair of codes, and the half width of the second pair around the first answer
END_CODES = (0, 63)
BRACKET = 8
ROUNDS = 2

# sweeps, volts differential
SEARCH_SPAN = 0.04  # five sigma of the comparators' offsets (7.8 mV)
SEARCH_POINTS = 161
WINDOW = 0.006
END_POINTS = 401
NEAR_POINTS = 1201
MINIMUM_WINDOW = 0.002
CLEARANCE = 0.004  # from the nearest second or third decision change, for gains 2.5 % off
# the extracted core's first residue remembers earlier frames' inputs, so every sweep starts
# with frames at its first input whose codes are dropped
LEAD = 4

# the transistors' input-referred noise estimate is 260 uV, so three sigma of the pixel's own
# noise can still flip the first decision within the guard
GUARD = 0.75e-3
REACH = 3  # guards, within which a code on the other line is taken as a flipped decision

# record checks, extended codes
MINIMUM_POINTS = 40
SEARCH_MINIMUM = 10
SPREAD = 24.0
SEARCH_SPREAD = 64.0
SIGNIFICANCE = 10.0
SLOPE_SIGNIFICANCE = 5.0

# codes of jump a trim code, half of the pixel set's 2048 x 0.00038
MINIMUM_CHANGE = 0.38


class RecordError(measure.MeasurementError):
    pass


class TrimRangeError(measure.MeasurementError):
    def __init__(self, message, solution):
        super().__init__(message)
        self.solution = solution


@dataclass
class Jump:
    threshold: float  # volts, midway between the inputs either side of the split
    height: float  # extended codes, upper line less lower line
    error: float  # standard error of the height
    slope: float  # codes per volt, common to both lines
    spread: float  # rms distance of the codes from their lines
    split: int  # index of the first input above the threshold


# record checks

def check_inputs(inputs, minimum=MINIMUM_POINTS):
    try:
        values = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"inputs are not numbers: {error}") from None
    if values.ndim != 1:
        raise RecordError(f"inputs must be one sweep, not an array of shape {values.shape}")
    if values.size < 2 * minimum:
        raise RecordError(f"{values.size} inputs, at least {2 * minimum} needed")
    if not np.all(np.isfinite(values)):
        raise RecordError("inputs hold NaN or infinite values")
    if np.any(np.diff(values) <= 0):
        raise RecordError("inputs do not rise from one frame to the next")
    return values


def check_codes(codes, count):
    if codes is None:
        raise RecordError("no record")
    try:
        items = list(codes)
    except TypeError:
        raise RecordError(f"the record is not a sequence: {codes!r}") from None
    if len(items) != count:
        raise RecordError(f"{len(items)} codes for {count} inputs")
    values = np.empty(count, dtype=np.int64)
    for index, code in enumerate(items):
        if isinstance(code, (bool, np.bool_)):
            raise RecordError(f"code {index} is {code!r}, not an integer")
        if isinstance(code, (int, np.integer)):
            value = int(code)
        elif isinstance(code, (float, np.floating)) and math.isfinite(code) and code == round(code):
            value = int(code)
        else:
            raise RecordError(f"code {index} is {code!r}, not an integer")
        if not -EXTENDED_LIMIT <= value <= EXTENDED_LIMIT:
            raise RecordError(f"code {index} is {value}, outside -{EXTENDED_LIMIT} to {EXTENDED_LIMIT}")
        values[index] = value
    return values


# line fits

def _moments(x, y):
    count = x.size
    mean_x, mean_y = x.mean(), y.mean()
    dx, dy = x - mean_x, y - mean_y
    return count, mean_x, mean_y, dx @ dx, dx @ dy, dy @ dy


def _pooled(x, y, below, above):
    count_below, x_below, y_below, sxx_below, sxy_below, syy_below = _moments(x[below], y[below])
    count_above, x_above, y_above, sxx_above, sxy_above, syy_above = _moments(x[above], y[above])
    slope = (sxy_below + sxy_above) / (sxx_below + sxx_above)
    height = (y_above - slope * x_above) - (y_below - slope * x_below)
    squares = max(syy_below + syy_above - slope * (sxy_below + sxy_above), 0.0)
    variance = squares / (count_below + count_above - 3)
    error = math.sqrt(variance * (1.0 / count_below + 1.0 / count_above
                                  + (x_above - x_below) ** 2 / (sxx_below + sxx_above)))
    lower = y_below - slope * x_below + slope * x
    own = ((sxx_below, sxy_below), (sxx_above, sxy_above))
    return slope, height, variance, error, lower, own


def fit_lines(inputs, codes, threshold, guard=GUARD, minimum=MINIMUM_POINTS, spread=SPREAD):
    """Two lines with a common slope either side of threshold, inputs within guard of it left out.

    A code beyond spread from its line, or a side whose codes do not rise, is refused. The
    codes inside the guard must each lie on one of the two lines.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    below = x < threshold - guard
    above = x > threshold + guard
    for name, side in (("below", below), ("above", above)):
        if side.sum() < minimum:
            raise RecordError(f"{side.sum()} points {name} the threshold at {threshold:.5f} V, "
                              f"at least {minimum} needed")
    slope, height, variance, error, lower, own = _pooled(x, y, below, above)

    # a code within reach of the threshold that sits on the other line took the other first
    # decision through noise, so it is left out and the lines are fitted again
    if abs(height) > spread / 2:
        upper = lower + height
        near = np.abs(x - threshold) < REACH * guard
        flipped = near & ((below & (np.abs(y - upper) < np.abs(y - lower)))
                          | (above & (np.abs(y - lower) < np.abs(y - upper))))
        if flipped.any():
            below, above = below & ~flipped, above & ~flipped
            slope, height, variance, error, lower, own = _pooled(x, y, below, above)

    upper = lower + height
    distance = np.where(above, y - upper, y - lower)
    fitted = below | above
    worst = int(np.argmax(np.where(fitted, np.abs(distance), -1.0)))
    if abs(distance[worst]) > spread:
        raise RecordError(f"code {int(y[worst])} at {x[worst]:.6f} V lies {distance[worst]:+.1f} "
                          f"codes from its line (at most {spread:g})")
    nearest = np.minimum(np.abs(y - lower), np.abs(y - upper))
    stray = ~fitted & (nearest > spread)
    if stray.any():
        index = int(np.flatnonzero(stray)[0])
        raise RecordError(f"code {int(y[index])} at {x[index]:.6f} V lies on neither line")

    # codes fall as the input rises
    for name, (sxx, sxy) in zip(("below", "above"), own):
        if sxy / sxx <= SLOPE_SIGNIFICANCE * math.sqrt(variance / sxx):
            raise RecordError(f"codes {name} the threshold at {threshold:.5f} V do not rise with the "
                              f"input ({sxy / sxx:.4g} codes/V)")

    return Jump(threshold=float(threshold), height=float(height), error=error, slope=float(slope),
                spread=math.sqrt(variance), split=int(np.searchsorted(x, threshold)))


def locate(inputs, records, guard=GUARD, minimum=MINIMUM_POINTS):
    """Index of the first input above the split that leaves the least summed residual.

    Every record takes two lines with a common slope of its own, split at the same input, so that
    records whose jump is near zero take the threshold from those whose jump is not. Only splits
    that leave minimum inputs beyond the guard on either side are tried.
    """
    x = np.asarray(inputs, dtype=float)
    middle = 0.5 * (x[:-1] + x[1:])
    splits = np.arange(1, x.size)
    allowed = ((np.searchsorted(x, middle - guard) >= minimum)
               & (x.size - np.searchsorted(x, middle + guard, side="right") >= minimum))
    splits = splits[allowed]
    if splits.size == 0:
        raise RecordError(f"no split of {x.size} inputs leaves {minimum} points either side")

    x = x - x.mean()
    count = x.size
    total = np.zeros(splits.size)
    for codes in records:
        y = np.asarray(codes, dtype=float)
        y = y - y.mean()
        sides = []
        for take in (lambda running: running[splits], lambda running: running[-1] - running[splits]):
            n, sx, sy, sxx, sxy, syy = (
                take(np.concatenate(([0.0], np.cumsum(values))))
                for values in (np.ones(count), x, y, x * x, x * y, y * y))
            sides.append((sxx - sx * sx / n, sxy - sx * sy / n, syy - sy * sy / n))
        (xx_below, xy_below, yy_below), (xx_above, xy_above, yy_above) = sides
        pooled = xy_below + xy_above
        total += yy_below + yy_above - pooled * pooled / (xx_below + xx_above)
    return int(splits[int(np.argmin(total))])


def read_jumps(inputs, records, threshold=None, guard=GUARD, minimum=MINIMUM_POINTS, spread=SPREAD,
               significance=SIGNIFICANCE):
    """Jump of each record at a threshold they share, located from the records unless given.

    A located threshold needs one record whose jump is significance standard errors or more.
    """
    x = check_inputs(inputs, minimum)
    records = list(records) if records is not None else []
    if not records:
        raise RecordError("no records")
    codes = [check_codes(record, x.size) for record in records]
    search = threshold is None
    if search:
        split = locate(x, codes, guard, minimum)
        threshold = 0.5 * (x[split - 1] + x[split])
    jumps = [fit_lines(x, record, threshold, guard, minimum, spread) for record in codes]
    if search:
        strongest = max(abs(jump.height) / jump.error if jump.error > 0 else
                        (math.inf if jump.height != 0 else 0.0) for jump in jumps)
        if strongest < significance:
            raise RecordError(f"no jump found between {x[0]:.5f} V and {x[-1]:.5f} V (the largest "
                              f"is {strongest:.1f} standard errors, {significance:g} needed)")
    return jumps


def read_jump(inputs, codes, **options):
    return read_jumps(inputs, [codes], **options)[0]


# sweeps

def clearance(threshold, thresholds, vr=VR):
    """Distance from a first-decision threshold to the nearest input at which an ideal second or
    third decision changes, for the digits either side of it."""
    high = threshold > 0
    distances = []
    for first in ((0, 1) if high else (-1, 0)):
        residue = 2.0 * threshold - first * vr
        second = 1 if residue > thresholds[0] else -1 if residue < thresholds[1] else 0
        for level in thresholds:
            distances.append(abs((level + first * vr) / 2.0 - threshold))
            distances.append(abs(((level + second * vr) / 2.0 + first * vr) / 2.0 - threshold))
    return min(distances)


def sweep(centre, half_width, count):
    return list(np.linspace(centre - half_width, centre + half_width, count))


def windows(thresholds, count, vr=VR):
    """Sweeps of each mode about its thresholds, kept clear of the later decisions' changes.

    A change closer than MINIMUM_WINDOW and CLEARANCE together cannot be kept out, and the full
    window is swept: that carry sits at or beside the jump and vanishes with it at the same codes.
    """
    result = {}
    for swap in MODES:
        levels = (thresholds[swap, "high"], thresholds[swap, "low"])
        result[swap] = []
        for side in SIDES:
            centre = thresholds[swap, side]
            half_width = min(WINDOW, clearance(centre, levels, vr) - CLEARANCE)
            if half_width < MINIMUM_WINDOW:
                half_width = WINDOW
            result[swap].append(sweep(centre, half_width, count))
    return result


def pairs(codes_a, codes_b):
    return [(code_a, code_b) for code_b in codes_b for code_a in codes_a]


def record(convert, sweeps, codes, swap):
    """Extended codes of each sweep, each led by frames at its first input that are dropped."""
    frames = []
    for inputs in sweeps:
        frames += [inputs[0]] * LEAD + list(inputs)
    result = convert(frames, codes, swap)
    try:
        result = list(result)
    except TypeError:
        raise RecordError(f"no record for codes {codes}, swap {int(swap)}") from None
    if len(result) != len(frames):
        raise RecordError(f"{len(result)} codes for {len(frames)} frames at codes {codes}, "
                          f"swap {int(swap)}")
    records, start = [], 0
    for inputs in sweeps:
        start += LEAD
        records.append(result[start:start + len(inputs)])
        start += len(inputs)
    return records


def read_stage(convert, sweeps, codes_a, codes_b, spread=SPREAD, minimum=MINIMUM_POINTS,
               thresholds=None):
    """Jumps at both thresholds in both modes at every pair of the codes, from sweeps[swap]."""
    jumps = {}
    for swap in MODES:
        by_pair = {pair: record(convert, sweeps[swap], pair, swap)
                   for pair in pairs(codes_a, codes_b)}
        for index, side in enumerate(SIDES):
            given = None if thresholds is None else thresholds[swap, side]
            found = read_jumps(sweeps[swap][index], [records[index] for records in by_pair.values()],
                               threshold=given, minimum=minimum, spread=spread)
            jumps[swap, side] = dict(zip(by_pair, found))
    return jumps


def heights(jumps):
    """Jump of each mode and pair, the mean of both thresholds."""
    return {swap: {pair: 0.5 * (jumps[swap, "high"][pair].height + jumps[swap, "low"][pair].height)
                   for pair in jumps[swap, "high"]} for swap in MODES}


def thresholds_of(jumps):
    return {key: next(iter(found.values())).threshold for key, found in jumps.items()}


# code solution

def solve(normal, swapped, codes_a, codes_b):
    """Codes of sets A and B at which both jumps vanish, from the jumps at four pairs of codes.

    At a first-decision threshold E steps by 1024 (r2 above - r2 below) / Vr. With the pixel set's
    DAC weight W_p and the next set's gain G_n and weight W_n, that is 1024 (2 W_n - G_n W_p), about
    2048 (1 - W_p) - 1024 (1 - W_n), so either mode's jump carries both sets and both codes are
    solved together. The jumps at the pairs of codes_a and codes_b (normal with set A taking the
    pixel, swapped with set B) are taken as bilinear in the two codes, which the model's jump is.
    """
    (low_a, high_a), (low_b, high_b) = codes_a, codes_b
    if not (high_a > low_a and high_b > low_b):
        raise measure.MeasurementError(f"codes {codes_a} and {codes_b} do not rise")
    for name, table in (("normal", normal), ("swapped", swapped)):
        for pair in pairs(codes_a, codes_b):
            if pair not in table:
                raise measure.MeasurementError(f"no {name} jump at codes {pair}")
            if not isinstance(table[pair], (int, float)) or not math.isfinite(table[pair]):
                raise measure.MeasurementError(f"the {name} jump at codes {pair} is {table[pair]!r}")
    for set_name, table, span, ends in (
        ("A", normal, high_a - low_a, [((low_a, b), (high_a, b)) for b in codes_b]),
        ("B", swapped, high_b - low_b, [((a, low_b), (a, high_b)) for a in codes_a]),
    ):
        for start, end in ends:
            change = table[end] - table[start]
            if change > -MINIMUM_CHANGE * span:
                raise measure.MeasurementError(
                    f"with set {set_name} taking the pixel the jump moves by {change:+.1f} codes "
                    f"from {start} to {end} (at most {-MINIMUM_CHANGE * span:.1f} expected)")

    # u and v run from 0 to 1 over the codes of sets A and B
    surfaces = []
    for table in (normal, swapped):
        j00, j10 = table[low_a, low_b], table[high_a, low_b]
        j01, j11 = table[low_a, high_b], table[high_a, high_b]
        surfaces.append((j00, j10 - j00, j01 - j00, j11 - j10 - j01 + j00))

    def value(surface, u, v):
        constant, along_u, along_v, cross = surface
        return constant + along_u * u + along_v * v + cross * u * v

    # linear start, then Newton on the bilinear surfaces
    first, second = surfaces
    u, v = np.linalg.solve([[first[1], first[2]], [second[1], second[2]]], [-first[0], -second[0]])
    for _ in range(50):
        jacobian = np.array([[first[1] + first[3] * v, first[2] + first[3] * u],
                             [second[1] + second[3] * v, second[2] + second[3] * u]])
        if abs(np.linalg.det(jacobian)) < 1e-6 * np.abs(jacobian).max() ** 2:
            raise measure.MeasurementError("the normal and swapped jumps do not separate the sets")
        step = np.linalg.solve(jacobian, [value(first, u, v), value(second, u, v)])
        u, v = u - step[0], v - step[1]
        if max(abs(step[0]), abs(step[1])) < 1e-12:
            break
    else:
        raise measure.MeasurementError("the code solution does not converge")
    return float(low_a + u * (high_a - low_a)), float(low_b + v * (high_b - low_b))


def choose_codes(solution, margin=0.0):
    """Rounded codes of both sets. A code beyond the trim range by more than margin is an error
    and is never clamped."""
    codes = [int(math.floor(value + 0.5)) for value in solution]
    beyond = [f"set {name} needs {value:.2f}" for name, value, code in zip("AB", solution, codes)
              if not -margin <= code <= TOP_CODE + margin]
    if beyond:
        raise TrimRangeError(f"beyond the trim range 0 to {TOP_CODE}: {', '.join(beyond)}",
                             tuple(solution))
    return tuple(codes)


def bracket(code):
    """Two codes BRACKET either side of code, moved inside the trim range."""
    low = min(max(code - BRACKET, 0), TOP_CODE - 2 * BRACKET)
    return low, low + 2 * BRACKET


# procedure

def trim(convert, vr=VR, check=True):
    """Trim codes of both sets through convert(inputs, (code_a, code_b), swap) -> extended codes.

    A coarse sweep at the end codes places each mode's thresholds. Fine sweeps clear of the
    later decisions' changes then read the jumps at the end codes, and again at codes BRACKET
    either side of that answer, because far from the answer the later passes' carries inside
    the window bend the jump's line by up to about nine codes. With check, the jumps are read
    again at the chosen codes, and the sets' DAC weight errors are estimated from them.
    """
    centres = {"high": vr / 4.0, "low": -vr / 4.0}
    search = {swap: [sweep(centres[side], SEARCH_SPAN, SEARCH_POINTS) for side in SIDES]
              for swap in MODES}
    found = read_stage(convert, search, END_CODES, END_CODES, SEARCH_SPREAD, SEARCH_MINIMUM)

    ends = read_stage(convert, windows(thresholds_of(found), END_POINTS, vr), END_CODES, END_CODES)
    thresholds = thresholds_of(ends)
    table = heights(ends)
    first = solve(table[False], table[True], END_CODES, END_CODES)

    # an answer outside its own bracket is measured once more about itself
    sweeps = windows(thresholds, NEAR_POINTS, vr)
    solution = first
    for _ in range(ROUNDS):
        codes_a, codes_b = (bracket(code) for code in choose_codes(solution, margin=BRACKET))
        near = read_stage(convert, sweeps, codes_a, codes_b, thresholds=thresholds)
        table = heights(near)
        solution = solve(table[False], table[True], codes_a, codes_b)
        if all(low - 1 <= value <= high + 1
               for value, (low, high) in zip(solution, (codes_a, codes_b))):
            break
    result = {"first": first, "solution": solution, "thresholds": thresholds, "ends": ends,
              "near": near, "codes_near": (codes_a, codes_b)}
    code_a, code_b = choose_codes(solution)
    result.update(code_a=code_a, code_b=code_b)

    if check:
        remaining = {}
        for swap in MODES:
            records = record(convert, sweeps[swap], (code_a, code_b), swap)
            for index, side in enumerate(SIDES):
                remaining[swap, side] = read_jumps(sweeps[swap][index], [records[index]],
                                                   threshold=thresholds[swap, side])[0]
        result["remaining"] = remaining
        normal, swapped = (0.5 * (remaining[swap, "high"].height + remaining[swap, "low"].height)
                           for swap in MODES)
        # from the normal jump 2048 (1 - W_a) - 1024 (1 - W_b) and the swapped one
        result["weight_error_pct"] = (-100.0 * (2 * normal + swapped) / 3072,
                                      -100.0 * (2 * swapped + normal) / 3072)
    return result
