"""Self-checking bench of the control logic around the real-number model, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path("benches") / "logic_bench.sv"
SOURCES = [BENCH, Path("model") / "adc_model.sv"] + [
    Path("rtl") / name for name in ("column_logic.sv", "adc_ctrl.sv", "trim_chain.sv")]
TOP = "tb_logic"
SEEDS = (1, 2)

SUMMARY = re.compile(r"^logic bench seed (\d+) frames (\d+) checks (\d+) failures (\d+)$")


class LogicBenchError(RuntimeError):
    pass


def parse_summary(text, seed):
    """Frames, checks and failures from one run's output, which must hold one summary line."""
    lines = text.splitlines()
    found = [line.strip() for line in lines if line.startswith("logic bench")]
    if len(found) != 1:
        raise LogicBenchError(f"expected one summary line, found {len(found)}")
    match = SUMMARY.match(found[0])
    if not match:
        raise LogicBenchError(f"unreadable summary {found[0]!r}")
    if int(match.group(1)) != seed:
        raise LogicBenchError(f"summary is for seed {match.group(1)}, not {seed}")
    frames, checks, failures = (int(match.group(index)) for index in (2, 3, 4))
    if checks == 0:
        raise LogicBenchError("the bench checked nothing")
    if frames == 0:
        raise LogicBenchError("the bench converted no frame")
    # every failure prints its own line, so the two counts must agree
    reported = sum(1 for line in lines if line.startswith("FAIL "))
    if reported != failures:
        raise LogicBenchError(f"summary counts {failures} failures, the run printed {reported}")
    return {"frames": frames, "checks": checks, "failures": failures}


def compile_bench(folder, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not installed")
    image = Path(folder) / "logic_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
                            + [str(root / path) for path in SOURCES],
                            capture_output=True, text=True, cwd=folder)
    (Path(folder) / "logic_bench_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_seed(image, folder, seed):
    result = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}"],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (Path(folder) / f"logic_bench_seed{seed}.log").write_text(output)
    if result.returncode != 0:
        raise LogicBenchError(f"vvp failed on seed {seed}:\n{output[-2000:]}")
    return parse_summary(result.stdout, seed)


def run(root=ROOT, folder=None, seeds=SEEDS):
    """Sum of frames, checks and failures over the seeds."""
    if folder is None and os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        image = compile_bench(work, Path(root))
        total = {"frames": 0, "checks": 0, "failures": 0}
        for seed in seeds:
            summary = run_seed(image, work, seed)
            for name in total:
                total[name] += summary[name]
    return total


def report(total):
    return [f"failures = {total['failures']}", f"checks = {total['checks']}",
            f"frames = {total['frames']}"]


def main():
    for line in report(run()):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (LogicBenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
