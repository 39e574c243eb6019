"""Whole column on transistors: trim codes found at 27 C and 1.8 V, then eight DC inputs at the corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from adc import bench, measure, model, spice, trim

INPUTS = [0.05, -0.45, -0.3, -0.126, -0.05, 0.126, 0.3, 0.45]
OVER_RANGE = 0.5  # frame before the first input, at full scale, so that a saturated residue would show
FRAME_PERIODS = 6
RAMP = 2e-6  # supplies and references rise from zero, with the clock running
RESET_RELEASE = RAMP
START_HIGH = RAMP + 100e-9
FIRST_FRAME = 4  # H0 of the first frame: the rising edge after start is seen at a falling edge

# the conversion deck's own settings, and a tenfold tighter set that its codes must survive
SETTINGS = {"sign-off": ("", 20e-9), "tight": ("reltol=1e-4", 2e-9)}


def frame_start(index):
    return FIRST_FRAME + FRAME_PERIODS * index


def column_deck(header, netlist, root, inputs, codes, level, common_mode=bench.VCM, settings="sign-off",
                swap=False, lead=OVER_RANGE, extended=False):
    """The column converting one input a frame, back to back, with the logic in d_cosim.

    A swapped frame is decided at the rising edge after a normal one's falling edge, so its H0
    is the ph2 half period after a normal one's and its result loads half a period later, at a
    rising edge; it is read one period later than a normal one's, while it is held. With extended,
    the extended code and the first decision, held by the set that sampled the pixel, are read too.
    """
    options, step = SETTINGS[settings]
    shift = 1 if swap else 0
    pixel_set = "b" if swap else "a"
    frames = [bench.Frame(value, codes[0], codes[1]) for value in [lead] + list(inputs)]
    count = len(frames)
    positive = [(0.0, 0.0), (RAMP, common_mode + frames[0].vin / 2)]
    negative = [(0.0, 0.0), (RAMP, common_mode - frames[0].vin / 2)]
    for index, frame in enumerate(frames[1:], start=1):
        when = bench.rising_edge(frame_start(index) - 3)
        positive.append((when, common_mode + frame.vin / 2))
        negative.append((when, common_mode - frame.vin / 2))
    trims = []
    for set_name, code in (("a", codes[0]), ("b", codes[1])):
        for bit in range(6):
            value = level if (code >> bit) & 1 else 0.0
            trims.append(f"vtrim{set_name}{bit} trim{set_name}{bit} 0 {value:g}")

    measures = []
    names = []
    for index in range(count):
        sampled = bench.rising_edge(frame_start(index)) + (1 + shift) * bench.PERIOD / 2 - 1e-9
        loaded = bench.rising_edge(frame_start(index + 1) + 1 + shift) - 2e-9
        measures.append(f"meas tran vin{index} find vid at={sampled:.6e}")
        names.append(f"vin{index}")
        if extended:
            held = bench.rising_edge(frame_start(index)) + (2 + shift) * bench.PERIOD / 2 - 1e-9
            for name, vector in ((f"high{index}", f"v(xadc.h{pixel_set})"),
                                 (f"low{index}", f"v(xadc.l{pixel_set})")):
                measures.append(f"meas tran {name} find {vector} at={held:.6e}")
                names.append(name)
            for bit in range(13):
                name = f"ext{index}_{bit}"
                measures.append(f"meas tran {name} find v(dext{bit}) at={loaded:.6e}")
                names.append(name)
        for bit in range(10):
            name = f"bit{index}_{bit}"
            measures.append(f"meas tran {name} find v(dout{bit}) at={loaded:.6e}")
            names.append(name)
        measures.append(f"meas tran valid{index} find v(dvalid) at={loaded:.6e}")
        names.append(f"valid{index}")
    stop = bench.rising_edge(frame_start(count) + 1 + shift) + 5e-9
    measures.append(f"meas tran first_valid when v(dvalid)={level / 2:g} rise=1")
    names.append("first_valid")
    for name in names:
        measures.append(f'echo "value {name} = $&{name}"')

    saved = ""
    if extended:
        saved = f" v(xadc.h{pixel_set}) v(xadc.l{pixel_set}) " + " ".join(f"v(dext{bit})" for bit in range(13))
    column = (root / "circuit" / "adc.spice").read_text().replace("$ROOT", str(root))
    start = bench.pwl_logic([(0.0, 0), (START_HIGH, 1)], level)
    reset = bench.pwl_logic([(0.0, 0), (RESET_RELEASE, 1)], level)
    deck = f"""column frames
{header}
{netlist}
.include {root}/circuit/mdac.spice
.include {root}/circuit/column.spice
{column}
{bench.supplies(RAMP)}
vpixp pixp_source 0 {bench.pwl(positive)}
rpixp pixp_source vinp 2k
vpixn pixn_source 0 {bench.pwl(negative)}
rpixn pixn_source vinn 2k
vstart start 0 {start}
vswap swap 0 {level if swap else 0:g}
vreset rst_n 0 {reset}
{chr(10).join(trims)}
xadc vinp vinn vrefp vrefn vcm iref clk rst_n start swap
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ dext0 dext1 dext2 dext3 dext4 dext5 dext6 dext7 dext8 dext9 dext10 dext11 dext12
+ vdda vssa vddd vssd adc
* gear integration: under the trapezoidal rule a kit latch holding its state has flipped
.options {options} method=gear klu
.control
set num_threads=1
save {bench.INPUT_SAVE} v(dvalid) {" ".join(f"v(dout{bit})" for bit in range(10))}{saved}
tran {step:.3g} {stop:.6e}
{bench.INPUT_LET}
{chr(10).join(measures)}
{bench.unit_probes("xadc.xcolumn")}
.endc
.end
"""
    return deck, names


def read_word(values, index, level, key="bit", port="dout", width=10):
    """Unsigned word of a frame from its measured output bits, read while dvalid is high."""
    code = 0
    for bit in range(width):
        voltage = values[f"{key}{index}_{bit}"]
        if 0.2 * level < voltage < 0.8 * level:
            raise spice.SimulationError(f"frame {index}: {port}{bit} is not a logic level ({voltage:.3f} V)")
        code |= (voltage > level / 2) << bit
    if values[f"valid{index}"] < 0.8 * level:
        raise spice.SimulationError(f"frame {index}: dvalid is low when {port} is read")
    return code


def read_code(values, index, level):
    return read_word(values, index, level)


def first_valid_us(values):
    """Time from the start of the supply ramp to the first dvalid, which must follow the first frame."""
    time = values["first_valid"]
    earliest = bench.rising_edge(frame_start(1))
    if not earliest <= time <= bench.rising_edge(frame_start(1) + 1):
        raise spice.SimulationError(f"dvalid first rose at {time:.4g} s, not after the first frame")
    return 1e6 * time


def convert(header, netlist, root, folder, inputs, codes, level, name="column", settings="sign-off"):
    deck, names = column_deck(header, netlist, root, inputs, codes, level, settings=settings)
    values = spice.run(deck, folder, name, expect=names + ["temperature", "unit_a", "unit_b"])
    measured = [values[f"vin{index}"] for index in range(1, len(inputs) + 1)]
    converted = [read_code(values, index, level) for index in range(1, len(inputs) + 1)]
    values["first_valid_us"] = first_valid_us(values)
    values["over_range_code"] = read_code(values, 0, level)
    return measured, converted, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare", action="store_true",
                        help="convert again with the tight settings and print the code differences")
    arguments = parser.parse_args()
    run = spice.command("build/converter")
    root, folder, header, netlist = run.root, run.folder, run.header, run.netlist
    temp, vdd = run.temp, run.vdd

    # at most two decks at a time: the four converter runs start first, beside the trim runs,
    # and more of their own side by side overloaded the cores there (design notes, CI time); the
    # model's decks run one after another beside the long conversion deck. The codes are a
    # mismatch sample's trim: both sets at the middle code at 27 C and 1.8 V, then the designed
    # step, as the trim bench's samples take them (the trim bench's nominal runs measure the step)
    found = trim.search_middle(header, netlist, root, folder)
    codes = (found["code_a"], found["code_b"])
    point = spice.at_point(header, temp, vdd)
    with ThreadPoolExecutor(1) as pool:
        frames = pool.submit(model.frames_run, header, netlist, folder, temp, vdd, root)
        side = model.side_benches(pool, header, netlist, folder, root)
        inputs, converted, values = convert(point, netlist, root, folder, INPUTS, codes, vdd)
        parameters = model.block_parameters(frames.result(), side, vdd)
    trim.same_sample(found["values"], values)
    trim.same_sample(found["values"], frames.result()[0])

    print(f"code_a = {codes[0]}")
    print(f"code_b = {codes[1]}")
    for index, (value, code) in enumerate(zip(inputs, converted)):
        print(f"input{index}_mv = {1e3 * value:.3f}")
        print(f"code{index} = {code}")
    print(f"inl_lsb = {measure.best_fit_inl(inputs, converted):.3f}")
    print(f"first_valid_us = {values['first_valid_us']:.3f}")
    print(f"over_range_code = {values['over_range_code']}")
    print(f"search_temp_c = {found['values']['temperature']:g}")
    print(f"corner_temp_c = {values['temperature']:g}")

    # the model, given this corner's block parameters, converts the inputs the transistors converted
    image = model.compile_model(folder, root)
    modelled, _ = model.convert(image, folder, "agreement", parameters, inputs, codes)
    for index, code in enumerate(modelled):
        print(f"model_code{index} = {code}")
    print(f"model_agreement_lsb = {max(abs(a - b) for a, b in zip(converted, modelled))}")

    if arguments.compare:
        _, tight, tight_values = convert(point, netlist, root, folder, INPUTS, codes, vdd,
                                         name="column_tight", settings="tight")
        trim.same_sample(found["values"], tight_values)
        for index, code in enumerate(tight):
            print(f"tight_code{index} = {code}")
        print(f"tolerance_difference_codes = {max(abs(a - b) for a, b in zip(converted, tight))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, KeyError,
            OSError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
