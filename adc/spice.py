"""ngspice runs for the command benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

VALUE = re.compile(r"^value (\w+) = (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def read_header(path=None):
    path = path or os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError(f"no simulation header at {path!r}")
    return Path(path).read_text()


def read_netlist(path=None):
    path = path or os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError(f"no cell netlist at {path!r}")
    return Path(path).read_text()


def at_point(header, temp, vdd):
    """The header moved to another temperature and supply, models and seed untouched."""
    lines = []
    seen = {"temp": False, "vdd": False, "vddd": False}
    for line in header.splitlines():
        word = line.strip().lower()
        if word.startswith(".temp"):
            line = f".temp {temp:g}"
            seen["temp"] = True
        elif re.match(r"\.param\s+vdd\s*=", word):
            line = f".param vdd={vdd:g}"
            seen["vdd"] = True
        elif re.match(r"\.param\s+vddd\s*=", word):
            line = f".param vddd={vdd:g}"
            seen["vddd"] = True
        lines.append(line)
    missing = [key for key, found in seen.items() if not found]
    if missing:
        raise SimulationError(f"header has no line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable value in {line!r}") from error
    return values


def _simulate(path, folder, name):
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    if result.returncode != 0:
        (folder / f"{name}.log").write_text(log)
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder / name}.log")
    return log


def run(deck, folder, name, expect=()):
    """Run one deck in its own folder and return the values it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = _simulate(path, folder, name)
    (folder / f"{name}.log").write_text(log)
    for marker in ("simulation(s) aborted", "Timestep too small", "fatal error"):
        if marker in log:
            raise SimulationError(f"{name}: {marker}, see {folder / name}.log")
    values = parse_values(log)
    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if temperatures:
        values["temperature"] = float(temperatures[-1])
    missing = [key for key in expect if key not in values]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}, see {folder / name}.log")
    return values


@dataclass
class Command:
    """What signoff hands a command bench: folder, models, cells and the corner's point."""

    root: Path
    folder: Path
    header: str
    netlist: str
    temp: float
    vdd: float


def command(default_folder):
    path = os.environ.get("SIGNOFF_NETLIST")
    read_netlist(path)
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"no corner temperature or supply: {error}") from error
    return Command(
        root=Path.cwd(),
        folder=Path(os.environ.get("SIGNOFF_DIR", default_folder)),
        header=read_header(),
        netlist=f".include {path}",
        temp=temp,
        vdd=vdd,
    )
