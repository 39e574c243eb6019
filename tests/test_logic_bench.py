import shutil
import subprocess
from pathlib import Path

import pytest

from adc import logic_bench

ROOT = Path(__file__).resolve().parents[1]
LINE = "logic bench seed 3 frames 284 checks 12537 failures 0"


def test_summary_known_answer():
    text = "VCD info: nothing\n" + LINE + "\nbench.sv:545: $finish called at 1318344682 (1ps)\n"
    assert logic_bench.parse_summary(text, 3) == {"frames": 284, "checks": 12537, "failures": 0}


def test_summary_counts_failures():
    text = ("FAIL 31393302 dvalid 1/1 dout 1007/1023 dext 3967/4095\n"
            "FAIL 31726635 dvalid 1/1 dout 1007/1023 dext 3967/4095\n"
            "logic bench seed 3 frames 284 checks 12537 failures 2\n")
    assert logic_bench.parse_summary(text, 3)["failures"] == 2


@pytest.mark.parametrize("text", [
    "",
    "FAIL 1 the run passed its time limit\n",
    LINE + "\n" + LINE + "\n",
    "logic bench seed 3 frames 284 checks x failures 0\n",
    "logic bench seed 3 frames 284 checks 12537\n",
    "logic bench seed 3 frames 284 checks 0 failures 0\n",
    "logic bench seed 3 frames 0 checks 12537 failures 0\n",
    "logic bench seed 4 frames 284 checks 12537 failures 0\n",
    "logic bench seed 3 frames 284 checks 12537 failures 2\nFAIL 1 dout 1007/1023\n",
    "FAIL 1 dout 1007/1023\n" + LINE + "\n",
])
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_summary(text, 3)


def test_report_lines():
    lines = logic_bench.report({"frames": 568, "checks": 25074, "failures": 7})
    assert lines == ["failures = 7", "checks = 25074", "frames = 568"]


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda name: None)
    with pytest.raises(logic_bench.LogicBenchError, match="not installed"):
        logic_bench.run(ROOT, tmp_path)


def copy_sources(folder):
    for path in logic_bench.SOURCES:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)


def test_compile_error_fails(tmp_path):
    copy_sources(tmp_path)
    bench = tmp_path / logic_bench.BENCH
    bench.write_text(bench.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(logic_bench.LogicBenchError, match="iverilog failed"):
        logic_bench.run(tmp_path, tmp_path / "work")


def test_bench_runs_clean(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    total = logic_bench.run(ROOT)
    assert total["failures"] == 0
    assert total["checks"] > 20000
    assert total["frames"] > 500
    for seed in logic_bench.SEEDS:
        assert (tmp_path / f"logic_bench_seed{seed}.log").exists()


def test_bench_catches_digit_sign(tmp_path):
    copy_sources(tmp_path)
    patch = ROOT / "tests" / "faults" / "rsd_digit_sign.patch"
    assert shutil.which("patch"), "patch is not installed"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    total = logic_bench.run(tmp_path, tmp_path / "work")
    assert total["failures"] > 100
