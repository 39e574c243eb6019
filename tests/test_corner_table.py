import pytest

from adc import corner_table

ROWS = [
    {"name": "gain", "figure": "trim.gain_error_pct", "max": 0.08, "unit": "%", "about": "Gain error"},
    {"name": "snr", "figure": "model.sndr_db", "min": 55, "unit": "dB", "about": "SNDR"},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


@pytest.mark.parametrize("order", [("0.05", "0.07"), ("0.07", "0.05")])
def test_worst_sample_in_both_orders(tmp_path, order):
    path = write(tmp_path, f"gain,tt sample 1,{order[0]},%,schematic\n"
                           f"gain,tt sample 2,{order[1]},%,schematic\n"
                           "snr,tt,58.1,dB,schematic\nsnr,ss_cold,56.2,dB,schematic\n"
                           'gain,"ss_cold, sigma of 30 samples",0.01,%,schematic\n')
    text = corner_table.table(ROWS, corner_table.read_values(path))
    gain = next(line for line in text.splitlines() if line.startswith("| Gain error"))
    assert "| 0.07 |" in gain and "0.05" not in gain
    snr = next(line for line in text.splitlines() if line.startswith("| SNDR"))
    assert "| 58.1 | 56.2 |" in snr and "model" in snr


def test_minimum_row_takes_the_smallest():
    assert corner_table.worst([56.0, 58.0], ROWS[1]) == 56.0
    assert corner_table.worst([58.0, 56.0], ROWS[1]) == 56.0
    assert corner_table.worst([0.02, 0.07], ROWS[0]) == 0.07


@pytest.mark.parametrize("text", ["gain,tt,abc,%,schematic\n", ""])
def test_garbled_values_refused(tmp_path, text):
    with pytest.raises(corner_table.TableError):
        corner_table.read_values(write(tmp_path, text))


def test_missing_columns_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(corner_table.TableError):
        corner_table.read_values(path)


def test_unknown_bench_refused(tmp_path):
    rows = [{"name": "x", "figure": "other.x", "about": "X"}]
    with pytest.raises(corner_table.TableError):
        corner_table.table(rows, {("x", "tt"): [1.0]})
