"""Jumps of the extended code at the first-decision thresholds, transistor column in both modes."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from adc import converter, measure, spice, trim, trim_procedure

POINTS = 20
SPACING = 0.4126e-3  # 3.38 extended codes a point, so the quantiser's phase moves along the sweep
LEAD_FRAMES = 2  # frames at the first input whose codes are dropped, for the column's memory
MINIMUM_POINTS = 4
# a transient has no noise, and each line takes the inputs on its own side of the first digit's
# change, so no input near the threshold is left out
GUARD = 0.0


def sweep_inputs(threshold):
    offsets = (np.arange(POINTS) - (POINTS - 1) / 2.0) * SPACING
    return [threshold + offset for offset in offsets]


def read_extended(values, index, level):
    """Signed extended code from the 13 dext bits, two's complement."""
    code = converter.read_word(values, index, level, key="ext", port="dext", width=13)
    return code - (1 << 13) if code >> 12 else code


def first_digit(values, index, level):
    high = values[f"high{index}"] > level / 2
    low = values[f"low{index}"] > level / 2
    return 1 if high else (0 if low else -1)


def threshold_of(inputs, digits):
    """Midway between the inputs either side of the one change of the first digit."""
    changes = [index for index in range(1, len(digits)) if digits[index] != digits[index - 1]]
    if len(changes) != 1:
        raise measure.MeasurementError(f"the first digit changes {len(changes)} times along the sweep: {digits}")
    split = changes[0]
    if abs(digits[split] - digits[split - 1]) != 1:
        raise measure.MeasurementError(f"the first digit steps from {digits[split - 1]} to {digits[split]}")
    return 0.5 * (inputs[split - 1] + inputs[split]), split


def convert_sweep(point, netlist, root, folder, name, threshold, codes, level, swap):
    inputs = sweep_inputs(threshold)
    leading = [inputs[0]] * (LEAD_FRAMES - 1)
    deck, names = converter.column_deck(point, netlist, root, leading + inputs, codes, level,
                                        swap=swap, lead=inputs[0], extended=True)
    values = spice.run(deck, folder, name, expect=names + ["unit_a", "unit_b"])
    frames = range(LEAD_FRAMES, LEAD_FRAMES + POINTS)
    measured = [values[f"vin{index}"] for index in frames]
    extended = [read_extended(values, index, level) for index in frames]
    digits = [first_digit(values, index, level) for index in frames]
    return measured, extended, digits, values


def jump(inputs, codes, digits):
    threshold, _ = threshold_of(inputs, digits)
    return trim_procedure.fit_lines(np.asarray(inputs), np.asarray(codes), threshold,
                                    guard=GUARD, minimum=MINIMUM_POINTS), threshold


def solve(jumps, lines):
    """Codes at which both jumps vanish, moved from the search's codes along its gain lines.

    The normal jump is about 2048 (1 - W_a) - 1024 (1 - W_b) and the swapped one the same with the
    sets exchanged, where W is a set's DAC weight, which moves with its code as the gain does.
    """
    (low_a, high_a), (low_b, high_b) = lines
    slope_a = (high_a - low_a) / trim_procedure.TOP_CODE
    slope_b = (high_b - low_b) / trim_procedure.TOP_CODE
    matrix = np.array([[-2048.0 * slope_a, 1024.0 * slope_b],
                       [1024.0 * slope_a, -2048.0 * slope_b]])
    return np.linalg.solve(matrix, -np.asarray(jumps, dtype=float))


def main():
    run = spice.command("build/swap")
    root, folder, header, netlist = run.root, run.folder, run.header, run.netlist
    point = spice.at_point(header, run.temp, run.vdd)

    found = trim.search(header, netlist, root, folder)
    codes = (found["code_a"], found["code_b"])

    sweeps = [(swap, sign) for swap in (False, True) for sign in (1, -1)]

    def convert(item):
        swap, sign = item
        name = f"{'swapped' if swap else 'normal'}_{'high' if sign > 0 else 'low'}"
        return name, convert_sweep(point, netlist, root, folder, name, sign * trim_procedure.VR / 4, codes, run.vdd, swap)

    with ThreadPoolExecutor(max_workers=len(sweeps)) as pool:
        results = list(pool.map(convert, sweeps))

    print(f"code_a = {codes[0]}")
    print(f"code_b = {codes[1]}")
    heights = {False: [], True: []}
    for (swap, _), (name, (inputs, extended, digits, values)) in zip(sweeps, results):
        trim.same_sample(found["values"], values)
        found_jump, threshold = jump(inputs, extended, digits)
        heights[swap].append(found_jump.height)
        print(f"{name}_threshold_mv = {1e3 * threshold:.3f}")
        print(f"{name}_jump_codes = {found_jump.height:.3f}")
        print(f"{name}_jump_error_codes = {found_jump.error:.3f}")
        print(f"{name}_spread_codes = {found_jump.spread:.3f}")
        for index, (value, code, digit) in enumerate(zip(inputs, extended, digits)):
            print(f"{name}_input{index}_mv = {1e3 * value:.4f}")
            print(f"{name}_d1_{index} = {digit}")
            print(f"{name}_code{index} = {code}")

    jumps = [float(np.mean(heights[False])), float(np.mean(heights[True]))]
    moves = solve(jumps, found["lines"])
    chosen = [code + move for code, move in zip(codes, moves)]
    print(f"normal_jump_codes = {jumps[0]:.3f}")
    print(f"swapped_jump_codes = {jumps[1]:.3f}")
    print(f"procedure_code_a = {chosen[0]:.2f}")
    print(f"procedure_code_b = {chosen[1]:.2f}")
    print(f"procedure_search_difference_steps = {max(abs(move) for move in moves):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, KeyError, OSError) as error:
        print(f"swap_run: {error}", file=sys.stderr)
        sys.exit(1)
