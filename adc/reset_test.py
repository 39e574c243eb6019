"""Reset test of the column's logic top in Icarus: outputs still unknown after reset."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SUMMARY = re.compile(
    r"^case (\w+) checks (\d+) failures (\d+) unknown outputs (\d+) loads (-?\d+)\s*$"
)
BENCH = Path("tests") / "cases" / "tb_column_logic.sv"
HEADER = BENCH.parent / "frame_checks.svh"
SOURCES = [Path("rtl") / name for name in ("column_logic.sv", "adc_ctrl.sv", "trim_chain.sv")]


class ResetTestError(RuntimeError):
    pass


def parse_summary(text, case="reset"):
    found = [match for match in map(SUMMARY.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ResetTestError(f"expected one summary line, found {len(found)}")
    match = found[0]
    if match.group(1) != case:
        raise ResetTestError(f"summary is for case {match.group(1)}, not {case}")
    checks, failures, unknowns = (int(match.group(index)) for index in (2, 3, 4))
    if checks == 0:
        raise ResetTestError("the bench checked nothing")
    return {"checks": checks, "failures": failures, "unknowns": unknowns}


def run(root):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "tb.vvp"
        sources = [root / path for path in [BENCH, *SOURCES]]
        build = subprocess.run(
            ["iverilog", "-g2012", f"-I{root / HEADER.parent}", "-o", str(image)]
            + [str(path) for path in sources],
            capture_output=True, text=True,
        )
        if build.returncode != 0:
            raise ResetTestError("iverilog failed:\n" + build.stdout + build.stderr)
        result = subprocess.run(
            ["vvp", "-n", str(image), "+case=reset", "+seed=5"], capture_output=True, text=True
        )
        if result.returncode != 0:
            raise ResetTestError("vvp failed:\n" + result.stdout + result.stderr)
    return parse_summary(result.stdout)


def main():
    summary = run(Path.cwd())
    print(f"unknown_outputs = {summary['unknowns']}")
    print(f"reset_failures = {summary['failures']}")
    print(f"reset_checks = {summary['checks']}")


if __name__ == "__main__":
    try:
        main()
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        sys.exit(1)
