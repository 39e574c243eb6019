import shutil

import pytest

from adc import bench, converter, spice

HEADER = """* tt
.param MC_MM_SWITCH=1
.option seed=7
.temp -20
.param vdd=1.71
.param vddd=1.71
"""


def test_at_point_moves_temperature_and_supply_only():
    moved = spice.at_point(HEADER, 27, 1.8)
    assert ".temp 27" in moved
    assert ".param vdd=1.8" in moved
    assert ".param vddd=1.8" in moved
    assert ".option seed=7" in moved
    assert ".param MC_MM_SWITCH=1" in moved
    assert "-20" not in moved and "1.71" not in moved


def test_at_point_rejects_a_header_without_temperature():
    with pytest.raises(spice.SimulationError):
        spice.at_point(HEADER.replace(".temp -20\n", ""), 27, 1.8)


def test_parse_values_reads_only_value_lines():
    text = "noise\nvalue r1_0 = 8.0e-02\nvalue code = 3\nr2 = 5\n"
    assert spice.parse_values(text) == {"r1_0": 0.08, "code": 3.0}


def test_parse_values_rejects_garbled_number():
    with pytest.raises(spice.SimulationError):
        spice.parse_values("value r1_0 = 8.0e-0x2\n")


def test_read_header_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_header(str(tmp_path / "absent.spice"))


def _ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_run_returns_echoed_values(tmp_path):
    _ngspice()
    deck = """divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
op
let half = v(b)
echo "value divided = $&half"
.endc
.end
"""
    values = spice.run(deck, tmp_path, "divider", expect=["divided"])
    assert values["divided"] == pytest.approx(1.2, rel=1e-6)


def test_run_fails_on_a_missing_value(tmp_path):
    _ngspice()
    deck = "empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "empty", expect=["divided"])


def test_run_fails_on_a_broken_deck(tmp_path):
    _ngspice()
    deck = "broken\nv1 a 0 1\nx1 a b nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken", expect=["anything"])


def _bits(code, level=1.8, valid=1.8):
    values = {f"bit0_{bit}": level * ((code >> bit) & 1) for bit in range(10)}
    values["valid0"] = valid
    return values


@pytest.mark.parametrize("code", [0, 1, 511, 512, 682, 1023])
def test_read_code_known_answers(code):
    assert converter.read_code(_bits(code), 0, 1.8) == code


def test_read_code_bit_order():
    # dout0 is the least significant bit
    values = _bits(0)
    values["bit0_0"] = 1.8
    assert converter.read_code(values, 0, 1.8) == 1
    values = _bits(0)
    values["bit0_9"] = 1.8
    assert converter.read_code(values, 0, 1.8) == 512


def test_read_code_rejects_a_middle_level_and_low_valid():
    values = _bits(5)
    values["bit0_3"] = 0.9
    with pytest.raises(spice.SimulationError):
        converter.read_code(values, 0, 1.8)
    with pytest.raises(spice.SimulationError):
        converter.read_code(_bits(5, valid=0.0), 0, 1.8)
    with pytest.raises(KeyError):
        converter.read_code({"valid0": 1.8}, 0, 1.8)


def _pwl_points(text):
    numbers = [float(word) for word in text[text.index("pwl(") + 4 : text.index(")")].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_first_source_high_from_the_start_for_a_frame_at_the_first_edge():
    points = _pwl_points(bench.first_source([0, 2], 1.8))
    assert points[0] == (0.0, 1.8)
    falls = [time for (time, value), (_, after) in zip(points, points[1:]) if value == 1.8 and after == 0]
    assert falls[0] == pytest.approx(bench.rising_edge(0) + bench.PERIOD / 2)
    rises = [time for (time, value), (_, after) in zip(points, points[1:]) if value == 0 and after == 1.8]
    assert rises == [pytest.approx(bench.rising_edge(2) - bench.PERIOD / 2)]


def test_first_source_rises_half_a_period_before_each_frame():
    points = _pwl_points(bench.first_source([1, 3], 1.0))
    assert points[0] == (0.0, 0.0)
    rises = [time for (time, value), (_, after) in zip(points, points[1:]) if value == 0 and after == 1.0]
    assert rises == [pytest.approx(bench.rising_edge(start) - bench.PERIOD / 2) for start in (1, 3)]


def test_first_source_rejects_a_late_frame_at_the_first_edge():
    with pytest.raises(ValueError):
        bench.first_source([2, 0], 1.8)


def test_first_valid_time_after_the_first_frame():
    edge = bench.rising_edge(converter.frame_start(1))
    assert converter.first_valid_us({"first_valid": edge + 340e-9}) == pytest.approx(1e6 * (edge + 340e-9))


@pytest.mark.parametrize("offset", [-10e-9, bench.PERIOD + 10e-9])
def test_first_valid_time_outside_its_window_fails(offset):
    edge = bench.rising_edge(converter.frame_start(1))
    with pytest.raises(spice.SimulationError):
        converter.first_valid_us({"first_valid": edge + offset})


def test_first_valid_time_missing_fails():
    with pytest.raises(KeyError):
        converter.first_valid_us({})


def test_supply_ramp_starts_every_supply_and_reference_at_zero():
    text = bench.supplies(2e-6)
    for name in ("vdda", "vddd", "vrefp", "vrefn", "vvcm"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert "pwl(0 0 2.000000e-06" in line
    assert "pwl" not in bench.supplies()
