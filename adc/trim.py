"""Trim search on the transistor mdac at 27 C and 1.8 V, then the held codes at the corner.

A nominal run measures both sets at codes 0 and 63, which gives the step and range; a mismatch
sample measures them at the middle code and takes the array's designed step.
"""

import re
import sys

from adc import bench, measure, parasitics, spice

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
# differential; r2 = 4 INPUT keeps d3 at zero, with 3 sigma of comparator offset, so that set A's
# pass in H3 amplifies a residue with no DAC move
INPUT = 0.02
WARMUP = 1  # frames before the first measured one
MIDDLE = 32
# the array's designed step, Cb u / (Cb + 63 u + Cp), about 0.039 % of C1 (architecture, Capacitors and
# trim), moves G = 1 + C1/C2 by 0.00039 a code with C1/C2 near one; the nominal searches of the CI
# run at 2c08527 read 0.000382 to 0.000393 a code at every corner and sample
DESIGN_STEP = 0.00039


def gains(values, plus, minus):
    """Gains from two opposite frames: set a on a residue (H3 over H2), set b (H2 over H1), and
    set a's pixel pass (H1 over the pixel).

    Set a's pixel pass starts from the ota reset, so the unswitched coupling from each summing
    node to the outputs holds no charge there, while every pass that amplifies a residue starts
    with that coupling charged to it; on the drawn core the pixel pass reads about 0.6 % lower.
    It scales every code alike, so it is the converter's own gain, and the residue passes are the
    interstage gain.
    """
    gain_pixel = measure.pair_gain(
        values[f"r1_{plus}"], values[f"r1_{minus}"], values[f"vin{plus}"], values[f"vin{minus}"]
    )
    gain_b = measure.pair_gain(
        values[f"r2_{plus}"], values[f"r2_{minus}"], values[f"r1_{plus}"], values[f"r1_{minus}"]
    )
    gain_a = measure.pair_gain(
        values[f"r3_{plus}"], values[f"r3_{minus}"], values[f"r2_{plus}"], values[f"r2_{minus}"]
    )
    return gain_a, gain_b, gain_pixel


def check_zero_decisions(values, frames, level):
    for index in frames:
        for high, low in ((f"ha{index}", f"la{index}"), (f"hb{index}", f"lb{index}"),
                          (f"hc{index}", f"lc{index}")):
            if values[high] > level / 2 or values[low] < level / 2:
                raise spice.SimulationError(f"frame {index}: a decision was not zero ({high}, {low})")


def run_frames(header, netlist, root, folder, name, frames, level):
    deck, names = bench.mdac_deck(header, netlist, root, frames, level)
    values = spice.run(deck, folder, name, expect=names + ["unit_a", "unit_b", "temperature"])
    check_zero_decisions(values, range(WARMUP, len(frames)), level)
    return values


def same_sample(first, second):
    for key in ("unit_a", "unit_b"):
        if abs(first[key] - second[key]) > 1e-9 * abs(first[key]):
            raise spice.SimulationError(f"mismatch sample differs between runs ({key})")


def pair_frames(code_a, code_b):
    """Two frames with no input before the plus frame and one before the minus frame.

    On the extracted core the first frames after start-up or a change of codes read differently:
    a +40 mV frame read r1 0.14 mV lower as the second frame after start-up, and 0.02 mV lower as
    the second frame after a change of codes, than later in the run, while -40 mV frames agreed
    within 1 uV, and a frame's r1 carries about 1.2 % of the input one frame back (hand runs of
    the search deck at tt). With a single frame of no input before each measured frame, the
    search read set A's step 0.0420 % with code 0 measured first and 0.0361 % with code 63 first
    (set B's 0.0389 % and 0.0388 %). With two before every measured frame, code 0 read the same
    gains after start-up as after the code 63 frames (set A within 0.006 %), and the minus frames
    need only one (design notes, Benches). The first frames also take the CMFB's recovery
    from the first clock edges.
    Returns the frames and the indices of the plus and minus frames.
    """
    frames = [
        bench.Frame(0.0, code_a, code_b),
        bench.Frame(0.0, code_a, code_b),
        bench.Frame(INPUT, code_a, code_b),
        bench.Frame(0.0, code_a, code_b),
        bench.Frame(-INPUT, code_a, code_b),
    ]
    return frames, (2, 4)


def search(header, netlist, root, folder):
    """Codes 0 and 63 for both sets at the trim point, and the code each set needs."""
    low, high = 0, 63
    low_frames, (low_plus, low_minus) = pair_frames(low, low)
    high_frames, (high_plus, high_minus) = pair_frames(high, high)
    frames = low_frames + high_frames
    point = spice.at_point(header, TRIM_TEMP, TRIM_VDD)
    values = run_frames(point, netlist, root, folder, "search", frames, TRIM_VDD)
    low_a, low_b, _ = gains(values, low_plus, low_minus)
    offset = len(low_frames)
    high_a, high_b, _ = gains(values, offset + high_plus, offset + high_minus)
    result = {
        "code_a": measure.choose_code(low_a, high_a),
        "code_b": measure.choose_code(low_b, high_b),
        "spans": [measure.trim_span(low_a, high_a), measure.trim_span(low_b, high_b)],
        "lines": [(low_a, high_a), (low_b, high_b)],
        "values": values,
    }
    return result


def search_middle(header, netlist, root, folder):
    """Both sets at the middle code at the trim point, and the code each set needs at the designed
    step. Half the frames of search(); a mismatch sample needs no step or range of its own."""
    frames, (plus, minus) = pair_frames(MIDDLE, MIDDLE)
    point = spice.at_point(header, TRIM_TEMP, TRIM_VDD)
    values = run_frames(point, netlist, root, folder, "search", frames, TRIM_VDD)
    gain_a, gain_b, _ = gains(values, plus, minus)
    return {
        "code_a": measure.code_from_one_gain(gain_a, MIDDLE, DESIGN_STEP),
        "code_b": measure.code_from_one_gain(gain_b, MIDDLE, DESIGN_STEP),
        "middle": (gain_a, gain_b),
        "values": values,
    }


def mismatch_sample(header):
    """Whether the corner's header switches the kit's device mismatch on, as a sample's does."""
    match = re.search(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SimulationError("the corner's header sets no MC_MM_SWITCH")
    try:
        return float(match.group(1)) != 0.0
    except ValueError as error:
        raise spice.SimulationError(f"MC_MM_SWITCH is {match.group(1)!r}") from error


def held(header, netlist, root, folder, name, code_a, code_b, temp, vdd):
    """Gains with the chosen codes at a temperature and supply."""
    frames, (plus, minus) = pair_frames(code_a, code_b)
    point = spice.at_point(header, temp, vdd)
    values = run_frames(point, netlist, root, folder, name, frames, vdd)
    gain_a, gain_b, gain_pixel = gains(values, plus, minus)
    return {"trimmed": (gain_a, gain_b), "pixel": gain_pixel, "values": values}


def middle(corner, found):
    """Gains at the middle code, moved from the chosen codes along the line found at 27 C."""
    codes = (found["code_a"], found["code_b"])
    return [
        measure.gain_at_code(gain, code, low, high, 32)
        for gain, code, (low, high) in zip(corner["trimmed"], codes, found["lines"])
    ]


def main():
    run = spice.command("build/trim")
    root, folder, header, netlist = run.root, run.folder, run.header, run.netlist
    temp, vdd = run.temp, run.vdd

    sample = mismatch_sample(header)
    if sample:
        found = search_middle(header, netlist, root, folder)
    else:
        found = search(header, netlist, root, folder)
    code_a, code_b = found["code_a"], found["code_b"]
    corner = held(header, netlist, root, folder, "corner", code_a, code_b, temp, vdd)
    same_sample(found["values"], corner["values"])

    errors = [measure.gain_error_pct(gain) for gain in corner["trimmed"]]
    print(f"code_a = {code_a}")
    print(f"code_b = {code_b}")
    print(f"gain_error_a_pct = {errors[0]:.5f}")
    print(f"gain_error_b_pct = {errors[1]:.5f}")
    print(f"gain_error_pct = {abs(measure.worst_magnitude(errors)):.5f}")
    print(f"pixel_gain_error_pct = {measure.gain_error_pct(corner['pixel']):.5f}")
    if sample:
        # no line at this sample: its middle code's gains at 27 C in place of the untrimmed, step
        # and range figures, which the nominal runs give
        for set_name, gain in zip(("a", "b"), found["middle"]):
            print(f"middle_search_{set_name}_pct = {measure.gain_error_pct(gain):.5f}")
    else:
        untrimmed = [measure.gain_error_pct(gain) for gain in middle(corner, found)]
        print(f"untrimmed_a_pct = {untrimmed[0]:.5f}")
        print(f"untrimmed_b_pct = {untrimmed[1]:.5f}")
        print(f"untrimmed_error_pct = {abs(measure.worst_magnitude(untrimmed)):.5f}")
        print(f"step_pct = {max(span[0] for span in found['spans']):.5f}")
        print(f"range_pct = {min(span[1] for span in found['spans']):.5f}")
    print(f"search_temp_c = {found['values']['temperature']:g}")
    print(f"corner_temp_c = {corner['values']['temperature']:g}")

    kind, bridges = parasitics.bridge_capacitance(spice.read_netlist())
    totals = [total for total, _ in bridges.values()]
    fixed = [part for _, part in bridges.values()]
    print(f"bridge_extracted = {int(kind == 'extracted')}")
    print(f"bridge_ff = {max(totals):.2f}")
    print(f"bridge_fixed_ff = {max(fixed):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
