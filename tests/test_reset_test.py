import pytest

from adc import reset_test

LINE = "case reset checks 812 failures 0 unknown outputs 0 loads 9"


def test_summary_known_answer():
    text = "noise\n" + LINE + "\nPASS\n"
    assert reset_test.parse_summary(text) == {"checks": 812, "failures": 0, "unknowns": 0}


def test_summary_counts_unknowns():
    text = "case reset checks 812 failures 3 unknown outputs 2 loads 9\n"
    assert reset_test.parse_summary(text)["unknowns"] == 2


@pytest.mark.parametrize(
    "text",
    [
        "",
        "case reset checks 812 failures 0 unknown outputs x loads 9\n",
        LINE + "\n" + LINE + "\n",
        "case single checks 10 failures 0 unknown outputs 0 loads 1\n",
        "case reset checks 0 failures 0 unknown outputs 0 loads 0\n",
    ],
)
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_summary(text)


def test_reset_case_runs_clean(tmp_path):
    from pathlib import Path

    summary = reset_test.run(Path(__file__).resolve().parents[1])
    assert summary["unknowns"] == 0
    assert summary["failures"] == 0


def copy_sources(root, folder):
    for path in [reset_test.BENCH, reset_test.HEADER, *reset_test.SOURCES]:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text((root / path).read_text())


def test_reset_case_sees_trim_register_without_reset(tmp_path):
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    copy_sources(root, tmp_path)
    chain = tmp_path / "rtl" / "trim_chain.sv"
    text = chain.read_text()
    reset = "if (!rst_n)\n      {swap, trim_b, trim_a} <= DEFAULT;\n    else if (supd)"
    assert text.count(reset) == 1
    chain.write_text(text.replace(reset, "if (supd)"))
    summary = reset_test.run(tmp_path)
    assert summary["unknowns"] > 0
    assert summary["failures"] >= summary["unknowns"]


def test_missing_source_fails(tmp_path):
    from pathlib import Path

    copy_sources(Path(__file__).resolve().parents[1], tmp_path)
    (tmp_path / "rtl" / "trim_chain.sv").unlink()
    with pytest.raises(reset_test.ResetTestError, match="iverilog failed"):
        reset_test.run(tmp_path)
