# =============================================================================
# test_datasheet.py : characteristics tables from run folders
# =============================================================================

import pytest

from model import datasheet
from model.measure import MeasurementError

ROW = ("Peak drain efficiency", "corner supply", "sweep", "de_peak_pct", "%", 1,
       datasheet.EXTRACTED, "corners")


def write_runs(spec, bench, figure, values, log="post.log"):
    for corner, value in values.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        (folder / log).write_text(f"other = 1\n{figure} = {value}\n")


def test_min_typ_max_over_the_corners(tmp_path):
    write_runs(tmp_path, "sweep", "de_peak_pct",
               {"tt": 31.28, "ss_cold": 32.1, "ss_hot": 26.7, "ff_hot": 29.0})
    cells = datasheet.table_rows(tmp_path, [ROW])[0].split("\n")
    assert [cell.strip("* -") for cell in cells[2:6]] == ["26.7", "31.3", "32.1", "%"]


def test_single_corner_goes_in_the_max_column(tmp_path):
    write_runs(tmp_path, "sleep", "ipd_ua", {"ff_hot": 1.2443}, log="run.log")
    row = ("Power-down current", "sleep", "sleep", "ipd_ua", "uA", 2, datasheet.EXTRACTED, "ff_hot:max")
    cells = datasheet.table_rows(tmp_path, [row])[0].split("\n")
    assert [cell.strip("* -") for cell in cells[2:5]] == ["", "", "1.24"]
    slack = ("Hold slack", "flow", "sleep", "ipd_ua", "ns", 3, datasheet.FLOW, "ff_hot:min")
    cells = datasheet.table_rows(tmp_path, [slack])[0].split("\n")
    assert [cell.strip("* -") for cell in cells[2:5]] == ["1.244", "", ""]
    with pytest.raises(MeasurementError, match="needs a column"):
        datasheet.table_rows(tmp_path, [slack[:-1] + ("ff_hot",)])


def test_missing_corner_or_figure_fails(tmp_path):
    write_runs(tmp_path, "sweep", "de_peak_pct", {"tt": 31.0, "ss_cold": 32.0, "ss_hot": 27.0})
    with pytest.raises(MeasurementError, match="ff_hot is missing"):
        datasheet.table_rows(tmp_path, [ROW])
    write_runs(tmp_path, "sweep", "de_bo_pct", {"ff_hot": 20.0})
    with pytest.raises(MeasurementError, match="de_peak_pct was not printed"):
        datasheet.table_rows(tmp_path, [ROW])


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, "sweep", "de_peak_pct",
               {"tt": "nan", "ss_cold": 32.0, "ss_hot": 27.0, "ff_hot": 29.0})
    with pytest.raises(MeasurementError, match="not finite"):
        datasheet.table_rows(tmp_path, [ROW])


def test_block_is_replaced_once():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_block(text, "new") == "head\nnew\ntail\n"
    with pytest.raises(MeasurementError):
        datasheet.replace_block("no block here", "new")
    with pytest.raises(MeasurementError):
        datasheet.replace_block(text + text, "new")


# -----------------------------------------------------------------------------
# README results from signoff's table
# -----------------------------------------------------------------------------

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak output power | at least 15 | 15.9 | dBm | ss_hot vdd=3.0 | 15.9 | 17.2 | met |
| quiescent current at typical | at most 10 | 6.9 | mA | tt | 6.9 | 6.9 | met |
"""

CONFIG = """include = "limits.toml"
[[spec]]
name = "quiescent"
about = "quiescent current at typical"
corners = ["tt"]
"""

LIMITS = """[[spec]]
name = "psat"
about = "peak output power"
"""

SHOWN = [("psat", "Saturated output power"), ("quiescent", "Quiescent current")]


def write_config(tmp_path, monkeypatch):
    (tmp_path / "main.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "table.md").write_text(TABLE)
    monkeypatch.chdir(tmp_path)


def test_results_take_worst_and_where_from_the_table(tmp_path, monkeypatch):
    write_config(tmp_path, monkeypatch)
    block = datasheet.results_block("table.md", "main.toml", "test", SHOWN).splitlines()
    assert block[0] == datasheet.RESULTS_BEGIN and block[-1] == datasheet.RESULTS_END
    assert block[5] == ("| Saturated output power | at least 15 dBm | 15.9 dBm | "
                        "ss_hot vdd=3.0 | 15.9 to 17.2 | every corner | met |")
    assert block[6] == "| Quiescent current | at most 10 mA | 6.9 mA | tt | 6.9 | tt | met |"


def test_results_put_mismatch_rows_at_typical(tmp_path, monkeypatch):
    write_config(tmp_path, monkeypatch)
    (tmp_path / "limits.toml").write_text(LIMITS + "samples = 10\n")
    block = datasheet.results_block("table.md", "main.toml", "test", SHOWN).splitlines()
    assert "| 15.9 to 17.2 | tt | met |" in block[5]


def test_results_fail_on_a_missing_row(tmp_path, monkeypatch):
    write_config(tmp_path, monkeypatch)
    (tmp_path / "table.md").write_text(TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1]
                                       + "\n" + TABLE.splitlines()[2] + "\n")
    with pytest.raises(MeasurementError, match="quiescent is not in"):
        datasheet.results_block("table.md", "main.toml", "test", SHOWN)
    with pytest.raises(MeasurementError, match="gain is not in"):
        datasheet.results_block("table.md", "main.toml", "test", [("gain", "Gain")])


def test_results_fail_on_a_garbled_table(tmp_path, monkeypatch):
    write_config(tmp_path, monkeypatch)
    (tmp_path / "table.md").write_text(TABLE.replace("| 15.9 | dBm |", "| 15.9 |"))
    with pytest.raises(MeasurementError, match="cells"):
        datasheet.results_block("table.md", "main.toml", "test", SHOWN)
    (tmp_path / "table.md").write_bytes(b"\x00\xff")
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.results_block("table.md", "main.toml", "test", SHOWN)


def test_readme_needs_one_results_block():
    text = f"a\n{datasheet.RESULTS_BEGIN}\nold\n{datasheet.RESULTS_END}\nb\n"
    assert datasheet.replace_results(text, "new") == "a\nnew\nb\n"
    with pytest.raises(MeasurementError, match="one results block"):
        datasheet.replace_results("no block", "new")
