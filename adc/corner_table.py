"""The datasheet's table of every row at every corner, from a sign-off run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# where each bench's figures come from
SOURCES = {
    "converter": "transistors, extracted core",
    "trim": "transistors, extracted core",
    "loop": "transistors, extracted core",
    "settle": "transistors, extracted core",
    "power": "transistors, extracted core",
    "comparator": "transistors, schematic",
    "noise": "transistors, schematic",
    "model": "model, parameters from the extracted core",
    "logic": "logic in Icarus",
    "reset": "logic in Icarus",
    "flow": "routed logic",
}


class TableError(ValueError):
    pass


def read_rows(limits_path):
    rows = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    if not rows:
        raise TableError(f"no [[spec]] rows in {limits_path}")
    return rows


def read_values(path):
    """Worst value of each row at each corner, mismatch samples folded into their corner."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"unreadable value in {path}: {line}") from error
            # "tt sample 3" and "tt, sigma of 30 samples" belong to tt
            corner = line["where"].replace(",", " ").split()[0]
            key = (line["row"], corner)
            values.setdefault(key, []).append(value)
    if not values:
        raise TableError(f"no values in {path}")
    return values


def worst(values, row):
    """The value farthest from the limit's side: the largest under a max, the smallest over a min."""
    if "max" in row or "min" not in row:
        return max(values)
    return min(values)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) or "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"no source for bench {bench}")
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            cells.append(f"{worst(found, row):.4g}" if found else "")
        lines.append(f"| {row['about']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {SOURCES[bench]} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path)
    parser.add_argument("--limits", type=Path, default=Path("signoff/cyclic_adc.limits.toml"))
    arguments = parser.parse_args()
    print(table(read_rows(arguments.limits), read_values(arguments.values)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"corner table: {error}", file=sys.stderr)
        sys.exit(1)
