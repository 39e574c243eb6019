import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "adc_ctrl.sv", ROOT / "rtl" / "adc_cosim.sv"]
COLUMN_RTL = [ROOT / "rtl" / name for name in ("column_logic.sv", "adc_ctrl.sv", "trim_chain.sv")]
BENCH = ROOT / "tests" / "cases" / "tb_adc_ctrl.sv"
COLUMN_BENCH = ROOT / "tests" / "cases" / "tb_column_logic.sv"
INCLUDE = f"-I{BENCH.parent}"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd):
    return subprocess.run([str(part) for part in command], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_adc_ctrl")
    image = folder / "tb.vvp"
    result = run([tool("iverilog"), "-g2012", INCLUDE, "-o", image, BENCH, RTL[0]], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


@pytest.mark.parametrize("case, seed", [
    ("directed", 1),
    ("single", 1),
    ("back_to_back", 11),
    ("back_to_back", 29),
    ("reset", 5),
    ("random", 23),
])
def test_bench(bench, case, seed):
    result = run([tool("vvp"), "-n", bench, f"+case={case}", f"+seed={seed}"], bench.parent)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert "\nPASS\n" in result.stdout, output
    assert f"case {case} " in result.stdout, output


def test_unknown_case_fails(bench):
    result = run([tool("vvp"), "-n", bench, "+case=missing"], bench.parent)
    assert "PASS" not in result.stdout
    assert "FAIL unknown case missing" in result.stdout


# column_logic: both modes of the sequencer and the trim chain

def check_pass(result, case):
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert "\nPASS\n" in result.stdout, output
    assert f"case {case} " in result.stdout, output


COLUMN_CASES = [
    ("directed", 1),
    ("single", 1),
    ("swap_single", 3),
    ("back_to_back", 11),
    ("swap_back_to_back", 29),
    ("mixed_back_to_back", 3),
    ("mixed_back_to_back", 19),
    ("swap_at_decision", 1),
    ("reset", 5),
    ("random", 23),
    ("swap_random", 17),
    ("swap_random", 31),
    ("trim_shift", 1),
    ("trim_capture", 1),
    ("trim_hold", 41),
]


@pytest.fixture(scope="module")
def column_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_column_logic")
    image = folder / "tb.vvp"
    result = run([tool("iverilog"), "-g2012", INCLUDE, "-o", image, COLUMN_BENCH,
                  *COLUMN_RTL], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


@pytest.mark.parametrize("case, seed", COLUMN_CASES)
def test_column_bench(column_bench, case, seed):
    result = run([tool("vvp"), "-n", column_bench, f"+case={case}", f"+seed={seed}"],
                 column_bench.parent)
    check_pass(result, case)


def test_column_unknown_case_fails(column_bench):
    result = run([tool("vvp"), "-n", column_bench, "+case=missing"], column_bench.parent)
    assert "PASS" not in result.stdout
    assert "FAIL unknown case missing" in result.stdout


@pytest.mark.parametrize("top, sources", [
    ("adc_ctrl", RTL[:1]),
    ("adc_cosim", RTL),
    ("trim_chain", COLUMN_RTL[2:]),
    ("column_logic", COLUMN_RTL),
])
def test_lint(tmp_path, top, sources):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *sources],
                 tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_build")
    tool("yosys")
    result = run([tool("make"), "-C", ROOT, f"BUILD={folder}", "synth", "logic-spice"], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "logic"


@pytest.mark.parametrize("case, seed", [
    ("directed", 1),
    ("single", 1),
    ("back_to_back", 11),
    ("reset", 5),
    ("random", 23),
])
def test_gate_level(synthesised, case, seed):
    image = synthesised / "gates.vvp"
    if not image.exists():
        models = CELLS / "verilog"
        result = run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", INCLUDE,
                      "-o", image, BENCH, synthesised / "adc_ctrl.v", models / "primitives.v",
                      models / "sky130_fd_sc_hd.v"], synthesised)
        assert result.returncode == 0, result.stdout + result.stderr
    result = run([tool("vvp"), "-n", image, f"+case={case}", f"+seed={seed}"], synthesised)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout, result.stdout
    assert "\nPASS\n" in result.stdout, result.stdout


# the logic top through the same yosys steps as the Makefile's adc_ctrl
@pytest.fixture(scope="module")
def column_gates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column_gates")
    liberty = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    dont_use = "-dont_use *lpflow* -dont_use *probe*"
    sources = " ".join(str(path) for path in COLUMN_RTL)
    script = (f"read_liberty -lib {liberty}; read_slang {sources}; "
              f"synth -top column_logic -flatten; dfflibmap -liberty {liberty} {dont_use}; "
              f"abc -liberty {liberty} {dont_use}; opt_clean; "
              "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI "
              "-locell sky130_fd_sc_hd__conb_1 LO; "
              "insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean; check -assert; "
              "write_verilog -noattr -noexpr column_logic.v")
    result = run([tool("yosys"), "-q", "-l", "yosys.log", "-p", script], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    models = CELLS / "verilog"
    image = folder / "gates.vvp"
    result = run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", INCLUDE,
                  "-o", image, COLUMN_BENCH, folder / "column_logic.v", models / "primitives.v",
                  models / "sky130_fd_sc_hd.v"], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


@pytest.mark.parametrize("case, seed", [
    ("directed", 1),
    ("mixed_back_to_back", 3),
    ("swap_at_decision", 1),
    ("reset", 5),
    ("swap_random", 17),
    ("trim_shift", 1),
    ("trim_capture", 1),
    ("trim_hold", 41),
])
def test_column_gate_level(column_gates, case, seed):
    result = run([tool("vvp"), "-n", column_gates, f"+case={case}", f"+seed={seed}"],
                 column_gates.parent)
    check_pass(result, case)


def test_spice_subcircuit(synthesised):
    kit = {}
    for line in (CELLS / "spice" / "sky130_fd_sc_hd.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            kit[line.split()[1]] = line.split()[2:]
    lines = (synthesised / "adc_ctrl.spice").read_text().splitlines()
    assert lines[0].startswith("* generated by adc/logic_spice.py")
    ports = ["clk", "rst_n", "start", "ha", "la", "hb", "lb", "first", "first_swap"]
    ports += [f"dout{bit}" for bit in range(10)] + ["dvalid", "vddd", "vssd"]
    assert lines[1].split() == [".subckt", "adc_ctrl", *ports]
    assert lines[-1] == ".ends adc_ctrl"
    instances = lines[2:-1]
    assert len(instances) > 100
    for line in instances:
        words = line.split()
        pins = dict(zip(kit[words[-1]], words[1:-1], strict=True))
        assert pins["VPWR"] == pins["VPB"] == "vddd", line
        assert pins["VGND"] == pins["VNB"] == "vssd", line
