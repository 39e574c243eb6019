"""Transient decks that drive the column or its mdac frame by frame."""

from dataclasses import dataclass

PERIOD = 1e-9 * 2000.0 / 3.0  # 1.5 MHz bench clock
START = 100e-9  # first rising clock edge
EDGE = 1e-9
VCM = 0.9
VREFP = 1.15
VREFN = 0.65


@dataclass
class Frame:
    vin: float  # differential pixel sample, volts
    trim_a: int
    trim_b: int


def rising_edge(index):
    return START + index * PERIOD


def pwl(points):
    """PWL source text from (time, value) steps with 1 ns edges."""
    text = [f"0 {points[0][1]:.6g}"]
    last = points[0][1]
    for time, value in points[1:]:
        if value == last:
            continue
        text.append(f"{time:.6e} {last:.6g}")
        text.append(f"{time + EDGE:.6e} {value:.6g}")
        last = value
    return "pwl(" + " ".join(text) + ")"


def supplies(ramp=None):
    """Supplies, references and clock; with ramp, every supply and reference rises from zero over it."""
    def level(value):
        if ramp is None:
            return f"{value}"
        return f"pwl(0 0 {ramp:.6e} {value})"

    return f"""vdda vdda 0 {level("{vdd}")}
vddd vddd 0 {level("{vddd}")}
vssa vssa 0 0
vssd vssd 0 0
vrefp refp_source 0 {level(VREFP)}
rrefp refp_source vrefp 100
vrefn refn_source 0 {level(VREFN)}
rrefn refn_source vrefn 100
vvcm vcm_source 0 {level(VCM)}
rvcm vcm_source vcm 100
iref vdda iref 5u
vclk clk_source 0 pulse(0 {{vddd}} {START - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rclk clk_source clk 50
"""


# The input of every column deck is read at the pixel source's own nodes: at the end of H0 the
# pins behind 2 kOhm still carry the sampling switches' kick, and reading them there moved set A's
# gain by up to 0.04 % with the time steps (design notes, Benches).
INPUT_SAVE = "v(pixp_source) v(pixn_source)"
INPUT_LET = "let vid = v(pixp_source) - v(pixn_source)"


def pixel_source(frames, frame_start, common_mode=VCM):
    """Differential pixel through 2 kOhm, changed in the half period after H1 of the frame before."""
    positive = [(0.0, common_mode + frames[0].vin / 2)]
    negative = [(0.0, common_mode - frames[0].vin / 2)]
    for index, frame in enumerate(frames[1:], start=1):
        when = rising_edge(frame_start(index - 1) + 1) + 20e-9
        positive.append((when, common_mode + frame.vin / 2))
        negative.append((when, common_mode - frame.vin / 2))
    return f"""vpixp pixp_source 0 {pwl(positive)}
rpixp pixp_source vinp 2k
vpixn pixn_source 0 {pwl(negative)}
rpixn pixn_source vinn 2k
"""


def trim_sources(frames, frame_start, level):
    """Trim bits change 60 ns into H0 of the frame that takes them.

    The frame before has then ended its last pass (set A's in H3), and both sets' bridge nodes are
    held at vcm until the early phase falls, so neither keeps charge from the old code.
    """
    lines = []
    for set_name, key in (("a", "trim_a"), ("b", "trim_b")):
        for bit in range(6):
            points = [(0.0, _bit(getattr(frames[0], key), bit))]
            for index, frame in enumerate(frames[1:], start=1):
                when = rising_edge(frame_start(index)) + 60e-9
                points.append((when, _bit(getattr(frame, key), bit)))
            lines.append(f"vtrim{set_name}{bit} trim{set_name}{bit} 0 {pwl_logic(points, level)}")
    return "\n".join(lines) + "\n"


def _bit(code, bit):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} outside 0 to 63")
    return (code >> bit) & 1


def pwl_logic(points, level):
    return pwl([(time, level if value else 0.0) for time, value in points])


def first_source(frame_starts, level):
    """H0 level as the logic drives it: from the falling edge before H0 to the one ending H0.

    A frame at the first clock edge has the level high from the start.
    """
    points = [(0.0, 0)]
    for start in frame_starts:
        rise = rising_edge(start) - PERIOD / 2
        if rise <= 0 and len(points) == 1:
            points = [(0.0, 1)]
        elif rise <= 0:
            raise ValueError(f"frame at clock edge {start} starts before the level can rise")
        else:
            points.append((rise, 1))
        points.append((rising_edge(start) + PERIOD / 2, 0))
    return f"vfirst first 0 {pwl_logic(points, level)}\n"


MDAC_PERIODS = 2  # H0 to H3: pixel into set a, a amplifies, b amplifies, a amplifies again


def mdac_frame_start(index):
    return MDAC_PERIODS * index


def mdac_deck(header, netlist, root, frames, level, tolerance="reltol=1e-4 abstol=1e-12 vntol=1e-6"):
    """The analog column without its logic, one short frame per entry.

    The column comes first and alone among the instances, as it does in the whole-column
    deck, so that both draw the same mismatch sample.
    """
    starts = [mdac_frame_start(index) for index in range(len(frames))]
    stop = rising_edge(starts[-1] + MDAC_PERIODS) + 5e-9
    measures = []
    names = []
    for index, start in enumerate(starts):
        end_h0 = rising_edge(start) + PERIOD / 2 - 1e-9
        end_h1 = rising_edge(start + 1) - 1e-9
        end_h2 = rising_edge(start + 1) + PERIOD / 2 - 1e-9
        end_h3 = rising_edge(start + 2) - 1e-9
        for name, vector, time in (
            (f"vin{index}", "vid", end_h0),
            (f"r1_{index}", "vres", end_h1),
            (f"r2_{index}", "vres", end_h2),
            (f"r3_{index}", "vres", end_h3),
            (f"ha{index}", "v(ha)", end_h1),
            (f"la{index}", "v(la)", end_h1),
            (f"hb{index}", "v(hb)", end_h2),
            (f"lb{index}", "v(lb)", end_h2),
            (f"hc{index}", "v(ha)", end_h3),
            (f"lc{index}", "v(la)", end_h3),
        ):
            measures.append(f"meas tran {name} find {vector} at={time:.6e}")
            names.append(name)
    for name in names:
        measures.append(f'echo "value {name} = $&{name}"')
    deck = f"""mdac frames
{header}
{netlist}
.include {root}/circuit/mdac.spice
.include {root}/circuit/column.spice
xcolumn vinp vinn vrefp vrefn vcm iref clk first 0 ha la hb lb
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd column
{supplies()}
{pixel_source(frames, mdac_frame_start)}
{trim_sources(frames, mdac_frame_start, level)}
{first_source(starts, level)}
cwlogic1 ha 0 5f
cwlogic2 la 0 5f
cwlogic3 hb 0 5f
cwlogic4 lb 0 5f
* trapezoidal rule: under gear with this deck's steps a comparator failed to resolve (design notes, Converter)
* itl1 and itl6 above their defaults: with the extracted core the operating point of two mismatch
* samples at ss_hot failed gmin and source stepping under the defaults (design notes, Benches)
.options {tolerance} klu itl1=1000 itl6=1000
.control
set num_threads=1
save v(xcolumn.outp) v(xcolumn.outn) {INPUT_SAVE} v(ha) v(la) v(hb) v(lb)
tran 5n {stop:.6e}
let vres = v(xcolumn.outp) - v(xcolumn.outn)
{INPUT_LET}
{chr(10).join(measures)}
{unit_probes("xcolumn")}
.endc
.end
"""
    return deck, names


def unit_probes(path):
    """Capacitance of one unit in each comparator, to show the mismatch sample.

    The comparators stay schematic, so their device names survive when the mdac core is extracted.
    """
    probes = {
        "unit_a": f"@c.{path}.xhigh.xcsp1.c1[capacitance]",
        "unit_b": f"@c.{path}.xlow.xcrn2.c1[capacitance]",
    }
    lines = []
    for name, probe in probes.items():
        lines.append(f"let {name} = {probe}")
        lines.append(f'echo "value {name} = $&{name}"')
    return "\n".join(lines)
