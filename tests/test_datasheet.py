# =============================================================================
# test_datasheet.py : characteristics tables from run folders
# =============================================================================

import tomllib
from pathlib import Path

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


# -----------------------------------------------------------------------------
# Committed README against the configuration
# -----------------------------------------------------------------------------

ROOT          = Path(__file__).resolve().parents[1]
PROJECT       = ROOT / "signoff" / "unbalanced_pa.toml"
LOCKED        = ROOT / "signoff" / "unbalanced_pa.limits.toml"
RESULTS_HEAD  = "| Row | Limit | Worst | Where | Range | Specification's corners | Status |"


def spec_rows(path):
    """name: (about, file) of each [[spec]] entry, read straight from the TOML."""
    data = tomllib.loads(Path(path).read_text())
    return {spec["name"]: (spec.get("about", ""), Path(path)) for spec in data.get("spec", [])}


def expected_labels():
    """Labels that the README must hold: every row of the project's
    configuration and of the locked limits it includes, less the rows that
    the writer leaves out, under the writer's own labels."""
    assert tomllib.loads(PROJECT.read_text())["include"] == "signoff/unbalanced_pa.limits.toml"
    rows = {**spec_rows(LOCKED), **spec_rows(PROJECT)}
    assert rows, "no [[spec]] row in the configuration"
    listed = dict(datasheet.RESULTS)
    return {name: listed.get(name) or datasheet.about_label(about, origin == PROJECT)
            for name, (about, origin) in rows.items() if name not in datasheet.README_OMITS}


def results_labels(text):
    """First cell of every row of the results block, which must be whole."""
    assert text.count(datasheet.RESULTS_BEGIN) == 1, "no single results begin marker"
    assert text.count(datasheet.RESULTS_END) == 1, "no single results end marker"
    block = text.split(datasheet.RESULTS_BEGIN)[1].split(datasheet.RESULTS_END)[0]
    lines = [line for line in block.splitlines() if line.startswith("|")]
    assert lines[:2] == [RESULTS_HEAD, "|---|---|---|---|---|---|---|"], "no results table"
    labels = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        assert len(cells) == 7 and all(cells[index] for index in (0, 1, 2, 6)), line
        labels.append(cells[0])
    assert labels, "the results table is empty"
    return labels


def missing_labels(text, expected):
    labels = results_labels(text)
    return [label for label in expected.values() if label not in labels]


def test_readme_results_hold_every_configured_row():
    text = (ROOT / "README.md").read_text()
    expected = expected_labels()
    missing = missing_labels(text, expected)
    assert not missing, f"README.md results lack {len(missing)} rows: {missing}"
    assert len(set(results_labels(text))) == len(results_labels(text))


def test_readme_results_hold_no_row_the_configuration_lacks():
    labels = results_labels((ROOT / "README.md").read_text())
    stale = sorted(set(labels) - set(expected_labels().values()))
    assert not stale, f"README.md results show rows that are not configured: {stale}"


def test_writer_shows_the_rows_the_readme_check_expects(monkeypatch):
    monkeypatch.chdir(ROOT)
    shown = datasheet.shown_rows("signoff/unbalanced_pa.toml")
    assert dict(shown) == expected_labels()


def test_readme_check_catches_an_empty_or_short_block():
    expected = {"psat": "Saturated output power", "quiescent": "Quiescent current"}
    head = f"{datasheet.RESULTS_BEGIN}\n\n{RESULTS_HEAD}\n|---|---|---|---|---|---|---|\n"
    row = "| Saturated output power | at least 15 dBm | 15.9 dBm | ss_hot | 15.9 | every corner | met |\n"
    assert missing_labels(head + row + datasheet.RESULTS_END, expected) == ["Quiescent current"]
    with pytest.raises(AssertionError, match="empty"):
        results_labels(head + datasheet.RESULTS_END)
    with pytest.raises(AssertionError, match="no results table"):
        results_labels(f"{datasheet.RESULTS_BEGIN}\n{datasheet.RESULTS_END}")
    with pytest.raises(AssertionError, match="end marker"):
        results_labels(head + row)


# -----------------------------------------------------------------------------
# Rows shown in the README
# -----------------------------------------------------------------------------

NEW_ROW = """
[[spec]]
name  = "psat_margin"
about = "saturated output power above the back-off target"
"""


def test_a_new_row_is_shown_under_its_about_text(tmp_path, monkeypatch):
    write_config(tmp_path, monkeypatch)
    (tmp_path / "main.toml").write_text(CONFIG + NEW_ROW)
    (tmp_path / "limits.toml").write_text(LIMITS + NEW_ROW.replace("psat_margin", "locked_row"))
    shown = datasheet.shown_rows("main.toml", [("psat", "Saturated output power")], ())
    assert shown == [
        ("psat", "Saturated output power"),
        ("quiescent", "Quiescent current at typical (project row)"),
        ("psat_margin", "Saturated output power above the back-off target (project row)"),
        ("locked_row", "Saturated output power above the back-off target"),
    ]
    shown = datasheet.shown_rows("main.toml", SHOWN, ("psat_margin", "locked_row"))
    assert shown == SHOWN


def test_shown_rows_must_be_configured(tmp_path, monkeypatch):
    write_config(tmp_path, monkeypatch)
    with pytest.raises(MeasurementError, match="row gain is not in main.toml"):
        datasheet.shown_rows("main.toml", SHOWN + [("gain", "Gain")], ())
    with pytest.raises(MeasurementError, match="row hybrid_isolation is not in"):
        datasheet.shown_rows("main.toml", SHOWN, ("hybrid_isolation",))
