"""Real-number model of the column: block parameters from transistor runs, conversions in Icarus."""

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
import re
import shutil
import subprocess
import sys
from pathlib import Path

from adc import bench, linearity, measure, spice, trim, trim_procedure

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/tb_model.sv", "model/adc_model.sv", "rtl/column_logic.sv", "rtl/adc_ctrl.sv",
           "rtl/trim_chain.sv"]

# model records
BITS = 10
SINE_COUNT = 4096
SINE_CYCLES = 1031  # prime, so every sample falls on its own phase
SINE_AMPLITUDE = 0.49  # volts differential, 0.18 dB below full scale
HISTOGRAM_AMPLITUDE = 0.52  # over full scale, so that both end codes collect the clipped samples
HISTOGRAM_RESOLUTION = 0.1  # LSB
NOISE_SEED = 11

# the frames deck holds both sets at the middle code
HELD_CODE = 32
# frames of the digital-to-analog check: the first three digits all nonzero (r1 = 0.4 V,
# r2 = 0.3 V), so that the pixel pass, set B's pass and set A's pass from a residue each move
# their DAC
DAC_INPUT = 0.45
LINE = re.compile(r"^(-?\d+) (-?\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

PARAMETERS = ("vr", "a_beta", "ratio_a", "ratio_b", "code_held_a", "code_held_b", "ratio_step_a",
              "ratio_step_b", "residual_a_plus", "residual_a_zero", "residual_a_minus",
              "residual_b_plus", "residual_b_zero", "residual_b_minus", "pixel_loss",
              "residual_pixel_plus", "residual_pixel_zero", "residual_pixel_minus",
              "threshold_high", "threshold_low", "noise_pass", "noise_seed")


class ModelError(RuntimeError):
    pass


# block runs

def bench_deck(name, header, netlist, root=ROOT):
    """A plain bench deck with the corner's models and cells in place of its own settings."""
    lines = (root / "benches" / f"{name}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        word = line.strip().lower()
        if re.match(r"\.param\s+vddd?\s*=", word) or word == ".end":
            continue
        body.append(line.replace("$ROOT", str(root)))
    return f"{lines[0]}\n{header}\n{netlist}\n" + "\n".join(body) + "\n.end\n"


def figures_of_log(text, expect):
    """The 'name = number' lines that a plain bench deck prints."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in expect:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise spice.SimulationError(f"unreadable figure in {line!r}") from error
    missing = [name for name in expect if name not in values]
    if missing:
        raise spice.SimulationError(f"no figure {', '.join(missing)} in the bench's log")
    return values


def run_bench(name, header, netlist, folder, expect, root=ROOT):
    spice.run(bench_deck(name, header, netlist, root), folder, f"model_{name}")
    return figures_of_log((Path(folder) / f"model_{name}.log").read_text(), expect)


def dac_frames(code_a, code_b):
    """Opposite small inputs for the gains, then opposite large ones whose first three digits move.

    The large frames take the small ones' pattern of frames with no input (trim.pair_frames), so
    that their residuals do not carry the frames before them.
    """
    frames, (plus, minus) = trim.pair_frames(code_a, code_b)
    large, (large_plus, large_minus) = trim.pair_frames(code_a, code_b)
    large[large_plus] = bench.Frame(DAC_INPUT, code_a, code_b)
    large[large_minus] = bench.Frame(-DAC_INPUT, code_a, code_b)
    offset = len(frames)
    return frames + large, (plus, minus), (offset + large_plus, offset + large_minus)


def digit(values, high, low, level):
    plus = values[high] > level / 2
    minus = not plus and values[low] < level / 2
    return int(plus) - int(minus)


def residuals(values, small, large, a_beta, vr, level):
    """Gains from the small frames, and each pass's error for each digit.

    The passes are set A's from the pixel (H1), set B's (H2) and set A's from a residue (H3). The
    error is what a pass leaves beyond G r - d (C1/C2) Vr / (1 + 1/(A beta)), with C1/C2 taken
    from the set's gain on a residue; the pixel pass takes its own gain G but set A's C1/C2. With
    d = 0 it is the pass's offset, the mean of the two small frames' errors; where the DAC moves it
    also carries the DAC's own ratio and the large step's settling.
    """
    gain_a, gain_b, gain_pixel = trim.gains(values, *small)
    result = {"gain_a": gain_a, "gain_b": gain_b, "gain_pixel": gain_pixel}
    closed = 1.0 + 1.0 / a_beta
    passes = (
        # name, gain, the dac's C1/C2, input and output of the pass, its digit's high and low
        ("pixel", gain_pixel, gain_a * closed - 1.0, "vin", "r1_", "ha", "la"),
        ("b", gain_b, gain_b * closed - 1.0, "r1_", "r2_", "hb", "lb"),
        ("a", gain_a, gain_a * closed - 1.0, "r2_", "r3_", "hc", "lc"),
    )
    plus, minus = small
    for name, gain, ratio, before, after, high, low in passes:
        result[f"residual_{name}_zero"] = (
            values[f"{after}{plus}"] + values[f"{after}{minus}"]
            - gain * (values[f"{before}{plus}"] + values[f"{before}{minus}"])) / 2.0
        for index, sign in zip(large, ("plus", "minus")):
            expected = 1 if sign == "plus" else -1
            held = digit(values, f"{high}{index}", f"{low}{index}", level)
            if held != expected:
                raise spice.SimulationError(
                    f"the {sign} {DAC_INPUT:g} V frame took digit {held} into the {name} pass, "
                    f"not {expected}")
            result[f"residual_{name}_{sign}"] = values[f"{after}{index}"] - (
                gain * values[f"{before}{index}"] - held * ratio / closed * vr)
    return result


# the decks that need no trim codes, and the figure each one prints
SIDE_BENCHES = (("loop", ["inverse_loop_gain_pct"]), ("comparator", ["trip_high_mv", "trip_low_mv"]),
                ("noise", ["input_noise_uv"]))


def side_benches(pool, header, netlist, folder, root=ROOT):
    """Submit the loop, comparator and noise decks to pool; they need no trim codes, so the
    caller can run them beside its long decks. Returns their futures by name."""
    return {name: pool.submit(run_bench, name, header, netlist, folder, expect, root)
            for name, expect in SIDE_BENCHES}


def frames_run(header, netlist, folder, temp, vdd, root=ROOT):
    """The frames deck at this corner, both sets held at the middle code.

    It needs no trim codes, so it runs beside the other decks; the model moves each set's C1/C2
    from the middle code at the array's designed step.
    """
    frames, small, large = dac_frames(HELD_CODE, HELD_CODE)
    point = spice.at_point(header, temp, vdd)
    deck, names = bench.mdac_deck(point, netlist, root, frames, vdd)
    values = spice.run(deck, folder, "model_frames", expect=names + ["unit_a", "unit_b"])
    trim.check_zero_decisions(values, [small[0], small[1]], vdd)
    return values, small, large


def block_parameters(frames, side, vdd):
    """Every model parameter from transistor runs at this corner and mismatch sample.

    frames is what frames_run returned and side the futures of side_benches, both of the same
    corner and sample.
    """
    values, small, large = frames
    loop = side["loop"].result()
    a_beta = 100.0 / loop["inverse_loop_gain_pct"]
    vr = bench.VREFP - bench.VREFN
    passes = residuals(values, small, large, a_beta, vr, vdd)
    return derive(a_beta, vr, (trim.DESIGN_STEP, trim.DESIGN_STEP), (HELD_CODE, HELD_CODE), passes,
                  side["comparator"].result(), side["noise"].result())


def derive(a_beta, vr, steps, held, passes, comparator, noise):
    """Model parameters from the block figures; the equations are those of adc_model.

    steps are each set's gain a trim code, held the codes at which the frames deck measured
    passes.
    """
    if not a_beta > 0:
        raise measure.MeasurementError(f"loop gain {a_beta!r} is not positive")
    closed = 1.0 + 1.0 / a_beta
    parameters = {"vr": vr, "a_beta": a_beta}
    for set_name, step, code in zip(("a", "b"), steps, held):
        parameters[f"ratio_{set_name}"] = passes[f"gain_{set_name}"] * closed - 1.0
        parameters[f"code_held_{set_name}"] = code
        parameters[f"ratio_step_{set_name}"] = step * closed
        for sign in ("plus", "zero", "minus"):
            parameters[f"residual_{set_name}_{sign}"] = passes[f"residual_{set_name}_{sign}"]
    parameters["pixel_loss"] = (passes["gain_a"] - passes["gain_pixel"]) * closed
    for sign in ("plus", "zero", "minus"):
        parameters[f"residual_pixel_{sign}"] = passes[f"residual_pixel_{sign}"]
    parameters["threshold_high"] = 1e-3 * comparator["trip_high_mv"]
    parameters["threshold_low"] = 1e-3 * comparator["trip_low_mv"]
    if not parameters["threshold_low"] < 0 < parameters["threshold_high"]:
        raise measure.MeasurementError("comparator thresholds are not either side of zero")
    # input-referred noise sigma_in is the sum of every pass's, each divided by 2^(k-1):
    # sigma_in^2 = sigma_pass^2 (1 + 1/4 + 1/16 ...) = 4/3 sigma_pass^2
    parameters["noise_pass"] = 1e-6 * noise["input_noise_uv"] * math.sqrt(3.0) / 2.0
    parameters["noise_seed"] = NOISE_SEED
    for name in PARAMETERS:
        value = parameters[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasurementError(f"model parameter {name} is {value!r}")
    return parameters


# model runs

def compile_model(folder, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(image)]
                            + [str(root / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {float(parameters[name]):.12e}\n" for name in PARAMETERS))


def read_codes(path, count):
    codes, extended = [], []
    lines = Path(path).read_text().splitlines()
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} results for {count} inputs")
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            raise ModelError(f"{path}: unreadable result {line!r}")
        code, ext = int(match.group(1)), int(match.group(2))
        if not 0 <= code < 2 ** BITS or not -4095 <= ext <= 4095:
            raise ModelError(f"{path}: result {line!r} out of range")
        codes.append(code)
        extended.append(ext)
    return codes, extended


def convert(image, folder, name, parameters, inputs, codes, swap=False, chain=False):
    """Output codes and extended codes of the model, one input a frame.

    With swap, set B takes the pixel; with chain, every extended code is also shifted out
    through the serial chain and must equal the one the logic holds.
    """
    folder = Path(folder)
    inputs = list(inputs)
    if not inputs:
        raise ModelError("no inputs")
    parameter_file = folder / f"{name}.parameters"
    input_file = folder / f"{name}.inputs"
    code_file = folder / f"{name}.codes"
    write_parameters(parameter_file, parameters)
    input_file.write_text("".join(f"{value:.9e}\n" for value in inputs))
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+parameters={parameter_file}", f"+inputs={input_file}",
         f"+codes={code_file}", f"+trim_a={codes[0]}", f"+trim_b={codes[1]}",
         f"+swap={int(bool(swap))}", f"+chain={int(bool(chain))}"],
        capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"converted {len(inputs)} frames" not in result.stdout:
        raise ModelError(f"{name}: the model run failed, see {folder / name}.log")
    return read_codes(code_file, len(inputs))


def production_codes(image, folder, parameters):
    """Codes that the production procedure chooses on the model, as a tester would on the column.

    Returns the codes, the unrounded solution and whether it lay inside the trim range; beyond
    the range the nearest end codes are used, and the caller prints that it was so.
    """
    names = itertools.count()

    def read(inputs, codes, swap):
        _, extended = convert(image, folder, f"procedure{next(names)}", parameters, inputs, codes,
                              swap=swap, chain=True)
        return extended

    try:
        result = trim_procedure.trim(read, parameters["vr"], check=False)
    except trim_procedure.TrimRangeError as error:
        solution = error.solution
        codes = tuple(min(max(int(math.floor(value + 0.5)), 0), trim_procedure.TOP_CODE)
                      for value in solution)
        return codes, tuple(solution), False
    return (result["code_a"], result["code_b"]), tuple(result["solution"]), True


def sine(count, cycles, amplitude):
    return [amplitude * math.sin(2.0 * math.pi * cycles * index / count) for index in range(count)]


def histogram_record():
    count = linearity.histogram_samples(BITS, HISTOGRAM_RESOLUTION)
    # a prime cycle count that shares no factor with the length spreads the phases evenly
    cycles = 7919
    while math.gcd(cycles, count) != 1:
        cycles += 2
    return sine(count, cycles, HISTOGRAM_AMPLITUDE)


def figures(image, folder, parameters, codes, name=""):
    """SNDR from a sine record and the static figures from a histogram record, run side by side."""
    with ThreadPoolExecutor(2) as pool:
        sine_run = pool.submit(convert, image, folder, f"sine{name}", parameters,
                               sine(SINE_COUNT, SINE_CYCLES, SINE_AMPLITUDE), codes)
        histogram_run = pool.submit(convert, image, folder, f"histogram{name}", parameters,
                                    histogram_record(), codes)
        sine_codes, _ = sine_run.result()
        histogram_codes, _ = histogram_run.result()
    sndr = linearity.sndr_db(sine_codes, SINE_CYCLES, BITS)
    static = linearity.sine_histogram(histogram_codes, BITS, HISTOGRAM_RESOLUTION)
    return sndr, static


def set_gain(parameters, set_name, code):
    """A set's small-signal gain on a residue at a trim code, as adc_model computes it:
    (1 + C1/C2) / (1 + 1/(A beta)), C1/C2 moved from the held code by the step a code."""
    ratio = parameters[f"ratio_{set_name}"] + (
        code - parameters[f"code_held_{set_name}"]) * parameters[f"ratio_step_{set_name}"]
    return (1.0 + ratio) / (1.0 + 1.0 / parameters["a_beta"])


def fallback_codes(frames):
    """Codes read off the frames deck's gains at the middle code at the designed step, for a
    column whose records the procedure refuses; they are this corner's, not 27 C's."""
    values, small, _ = frames
    gain_a, gain_b, _ = trim.gains(values, *small)
    return tuple(measure.code_from_one_gain(gain, HELD_CODE, trim.DESIGN_STEP)
                 for gain in (gain_a, gain_b))


def main():
    run = spice.command("build/model")
    # independent runs side by side, one ngspice or vvp process each; the longest path is the
    # frames deck, then the model's records
    with ThreadPoolExecutor(4) as pool:
        side = side_benches(pool, run.header, run.netlist, run.folder, run.root)
        frames = frames_run(run.header, run.netlist, run.folder, run.temp, run.vdd, run.root)
        parameters = block_parameters(frames, side, run.vdd)
        image = compile_model(run.folder, run.root)

        # the rows take the codes that the production procedure chooses on this corner's model
        refused = ""
        try:
            codes, solution, in_range = production_codes(image, run.folder, parameters)
        except trim_procedure.RecordError as error:
            # a tester would reject such a column; the figures then stand on the frames deck's codes
            refused = str(error)
            codes = fallback_codes(frames)
            solution, in_range = codes, True
        sndr, static = figures(image, run.folder, parameters, codes)

    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"procedure_solution_a = {solution[0]:.2f}")
    print(f"procedure_solution_b = {solution[1]:.2f}")
    print(f"procedure_in_range = {int(in_range)}")
    print(f"procedure_refused = {int(bool(refused))}")
    if refused:
        print(f"model: the procedure refused the model's records ({refused}); the figures take "
              "the codes read off the frames deck's gains at the middle code", file=sys.stderr)
    print(f"code_a = {codes[0]}")
    print(f"code_b = {codes[1]}")
    # each set's gain on a residue at those codes, as the model carries it
    for set_name, code in zip(("a", "b"), codes):
        error = measure.gain_error_pct(set_gain(parameters, set_name, code))
        print(f"code_gain_error_{set_name}_pct = {error:.5f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {static.max_abs_dnl:.4f}")
    print(f"dnl_code = {static.worst_dnl_code}")
    print(f"inl_lsb = {static.max_abs_inl:.4f}")
    print(f"missing_codes = {len(static.missing_codes)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, linearity.LinearityError, ModelError,
            KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
