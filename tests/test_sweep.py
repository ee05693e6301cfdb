# =============================================================================
# test_sweep.py : staircase with its deciding drives held to steady state
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

import model.sweep as sweep
from model.fingers import finger_netlist, subckt_block
from model.measure import MeasurementError
from model.post import Table, read_wrdata

F0     = 2.4e9
OMEGA  = 2 * math.pi * F0
STEP   = 12e-9
HOLD   = 60e-9
WINDOW = 10e-9
SPAN   = 20e-9
TAU    = 6e-9

# Staircase figures at each drive, and the steady figures that a held
# drive reaches. The steady psat is 17.1 dBm, so the back-off target moves
# from 11.0 to 11.1 dBm, past the held step 3 (11.05 dBm), and step 4 must
# be held in a second run.
PIN         = [-10, -4, 0, 2, 4, 6, 8, 10]
POUT        = [0.0, 6.0, 10.0, 11.4, 12.0, 13.5, 15.5, 17.0]
DE          = [2.0, 8.0, 20.0, 24.0, 26.0, 27.0, 30.0, 34.0]
STEADY_POUT = {2: 10.1, 3: 11.05, 4: 12.2, 7: 17.1}
STEADY_DE   = {2: 19.0, 3: 23.0, 4: 25.0, 7: 33.0}
VPA         = 3.0


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def carrier_time(stop, points_per_period=72):
    return np.linspace(0.0, stop, int(stop * F0 * points_per_period) + 1)


def columns(time, source_amplitude, output_amplitude, supply_current, gate_peak):
    """Every run starts from one operating point, with no drive at time 0."""
    phase = OMEGA * time
    zero = np.zeros(time.size)
    supply_current = np.array(supply_current, dtype=float)
    supply_current[0] = 10e-3
    return {
        "time":   time,
        "src":    source_amplitude * np.cos(phase),
        "out":    output_amplitude * np.cos(phase + 0.2),
        "vpa":    VPA + zero,
        "ipa":    supply_current,
        "iaux":   1e-3 + zero,
        "ithr":   0.70 + zero,
        "ishift": 0.26 + zero,
        "tox_main_cs_g": gate_peak * np.cos(phase),
        "tox_main_cs_d": 1.0 + zero,
        "tox_main_cs_s": zero,
    }


def amplitudes(pin_dbm, pout_dbm, de_pct):
    pin = 1e-3 * 10 ** (np.asarray(pin_dbm) / 10)
    pout = 1e-3 * 10 ** (np.asarray(pout_dbm) / 10)
    return (np.sqrt(8 * 50 * pin), np.sqrt(2 * 50 * pout),
            pout / (np.asarray(de_pct) / 100) / VPA)


def staircase_columns():
    time = carrier_time(STEP * len(PIN))
    step = np.minimum((time / STEP).astype(int), len(PIN) - 1)
    source, output, current = amplitudes(PIN, POUT, DE)
    return columns(time, source[step], output[step], current[step], 1.8)


def steady_at(time_in_hold, final, start):
    return final + (start - final) * np.exp(-time_in_hold / TAU)


def hold_columns(levels, hold=HOLD):
    """Each held step starts 0.3 dB and 1 point off its steady figures and
    approaches them with the time constant TAU."""
    time = carrier_time(hold * len(levels))
    index = np.minimum((time / hold).astype(int), len(levels) - 1)
    elapsed = time - index * hold
    steps = np.array(levels)[index]
    pout = steady_at(elapsed, np.array([STEADY_POUT[step] for step in steps]),
                     np.array([STEADY_POUT[step] - 0.3 for step in steps]))
    de = steady_at(elapsed, np.array([STEADY_DE[step] for step in steps]),
                   np.array([STEADY_DE[step] + 1.0 for step in steps]))
    source, output, current = amplitudes(np.array(PIN)[steps], pout, de)
    return columns(time, source, output, current, 2.1)


def write_wrdata(path, data):
    names = list(data)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack([data[name] for name in names]):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def deck_params(deck):
    text = deck.read_text()
    return {name: float(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M)
            if re.fullmatch(r"[-+\d.e]+", value)}


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """Runs of the sweep deck answered with synthetic data, and the held
    levels of each hold run in order."""
    deck = tmp_path / "deck.sp"
    levels = " ".join(f"p{index}={level}" for index, level in enumerate(PIN))
    deck.write_text(f"deck\n.param {levels}\n.param holds = 0\n.param hold = 3e-07\n"
                    + "".join(f".param h{number} = 12\n" for number in range(1, 5)))
    monkeypatch.setattr(sweep, "DECK", deck)
    held_runs = []

    def run_deck(path):
        params = deck_params(path)
        if params["holds"] == 0:
            data = staircase_columns()
        else:
            wanted = [PIN.index(params[f"h{number}"])
                      for number in range(1, int(params["holds"]) + 1)]
            held_runs.append(wanted)
            data = hold_columns(wanted, params["hold"])
        write_wrdata(path.parent / "sweep.dat", data)
        return ""

    monkeypatch.setattr(sweep, "run_deck", run_deck)
    return held_runs


# -----------------------------------------------------------------------------
# Steady sweep
# -----------------------------------------------------------------------------

def test_steady_sweep_holds_the_deciding_steps_until_they_stay(fake_runs, tmp_path):
    figures, rows = sweep.steady_sweep(tmp_path, "h.spice", "n.spice", len(PIN),
                                       hold=HOLD, span=SPAN)
    assert fake_runs == [[2, 3, 7], [4]]
    assert figures["held_steps"] == 4
    assert [row["held"] for row in rows] == [0, 0, 1, 1, 1, 0, 0, 1]

    # Back-off at 11.1 dBm lies between the held steps 3 and 4.
    fraction = (17.1 - 6 - 11.05) / (12.2 - 11.05)
    assert figures["psat_dbm"] == pytest.approx(17.1, abs=0.01)
    assert figures["de_peak_pct"] == pytest.approx(33.0, abs=0.05)
    assert figures["de_bo_pct"] == pytest.approx(23.0 + fraction * 2.0, abs=0.05)
    assert figures["de_ratio"] == pytest.approx(figures["de_bo_pct"] / figures["de_peak_pct"], rel=1e-9)
    assert figures["pin_bo_dbm"] == pytest.approx(2 + fraction * 2, abs=0.02)
    assert figures["psat_staircase_dbm"] == pytest.approx(17.0, abs=0.01)
    assert figures["de_ratio_staircase"] == pytest.approx((20 + 4 / 1.4) / 34, abs=0.002)
    # Vgd of the held runs, 1.0 V over a 2.1 V gate swing, tops the staircase's 2.8 V
    assert figures["vmax_thin_v"] == pytest.approx(3.1, abs=0.005)
    assert (tmp_path / sweep.TABLE).is_file()


def test_steady_sweep_that_still_moves_fails(fake_runs, tmp_path):
    with pytest.raises(MeasurementError, match="after 1 hold runs the deciding steps still moved, to 4"):
        sweep.steady_sweep(tmp_path, "h.spice", "n.spice", len(PIN), hold=HOLD, span=SPAN,
                           runs=1)
    assert fake_runs == [[2, 3, 7]]


def test_drift_is_the_change_over_the_last_span():
    table = Table("synthetic", hold_columns([3, 7]))
    points = sweep.measure_holds(table, 2, hold=HOLD, window=WINDOW, span=SPAN)

    # Window means of the exponential approach, 20 ns apart
    def window_pout(end):
        start = end - WINDOW
        mean = STEADY_POUT[3] - 0.3 * TAU / WINDOW * (np.exp(-start / TAU) - np.exp(-end / TAU))
        return mean

    expected = window_pout(HOLD) - window_pout(HOLD - SPAN)
    assert points[0]["drift_db"] == pytest.approx(expected, rel=0.05)
    assert points[0]["pout_dbm"] == pytest.approx(STEADY_POUT[3], abs=0.01)
    assert points[1]["pout_dbm"] == pytest.approx(STEADY_POUT[7], abs=0.01)
    assert points[1]["de_pct"] == pytest.approx(STEADY_DE[7], abs=0.05)
    assert points[0]["drift_pp"] > 0 and points[1]["drift_db"] > 0


@pytest.mark.parametrize("pout, de, expected", [
    ([0, 5, 10, 11.5, 12, 17], [1, 5, 20, 22, 25, 30], [2, 3, 5]),
    ([0, 5, 10, 11.5, 12, 17], [1, 5, 20, 22, 35, 30], [2, 3, 4, 5]),
    ([0, 5, 10, 11.5, 17, 12], [1, 5, 20, 35, 25, 30], [2, 3, 4]),
    ([0, 5, 10, 11.5, 17, 12], [1, 5, 40, 35, 25, 30], [2, 3, 4]),
])
def test_deciding_steps_follow_the_peaks_and_the_bracket(pout, de, expected):
    rows = [{"pout_dbm": p, "de_pct": d} for p, d in zip(pout, de)]
    assert sweep.deciding_steps(rows) == expected


def test_merged_rows_take_the_held_points():
    staircase = [{"pout_dbm": 1.0}, {"pout_dbm": 2.0}, {"pout_dbm": 3.0}]
    rows = sweep.merged_rows(staircase, {1: {"pout_dbm": 2.5}})
    assert [row["pout_dbm"] for row in rows] == [1.0, 2.5, 3.0]
    assert [row["held"] for row in rows] == [0, 1, 0]


def test_hold_run_of_another_circuit_fails():
    stair = Table("stair", staircase_columns())
    other = hold_columns([3])
    other["ipa"] = other["ipa"] * 1.01
    with pytest.raises(MeasurementError, match="not one circuit"):
        sweep.same_circuit(stair, Table("hold", other))


@pytest.mark.parametrize("stop, message", [
    (1.5 * HOLD, "where 2 holds"),
    (2.5 * HOLD, "past 2 holds"),
])
def test_hold_run_of_another_length_fails(stop, message):
    data = hold_columns([3, 7, 7])
    keep = data["time"] <= stop
    table = Table("synthetic", {name: values[keep] for name, values in data.items()})
    with pytest.raises(MeasurementError, match=message):
        sweep.measure_holds(table, 2, hold=HOLD, window=WINDOW, span=SPAN)


def test_hold_too_short_for_its_span_fails():
    table = Table("synthetic", hold_columns([3]))
    with pytest.raises(MeasurementError, match="no room"):
        sweep.measure_holds(table, 1, hold=HOLD, window=WINDOW, span=HOLD)


def test_drive_levels_come_from_the_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param p0=-20 p1=-12\n.param p2=4 step = 12n\n")
    assert sweep.drive_levels(deck, 3) == [-20.0, -12.0, 4.0]
    with pytest.raises(MeasurementError, match="4 steps need p0 to p3"):
        sweep.drive_levels(deck, 4)


def test_project_deck_levels_match_the_configured_steps():
    steps = sweep.sweep_options().steps
    assert len(sweep.drive_levels(sweep.DECK, steps)) == steps


# -----------------------------------------------------------------------------
# Finger-by-finger netlist
# -----------------------------------------------------------------------------

GROUPED = """* grouped
.subckt main_pa a b
Xmerged1 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 mult=2 m=2
.ends main_pa
"""
FINGERS = """* fingers
.subckt main_pa a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends main_pa
"""


def cell_files(tmp_path, grouped=GROUPED, fingers=FINGERS):
    folders = {}
    for name, text in (("merged", grouped), ("extracted", fingers)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "main_pa.spice").write_text(text)
        (folder / "aux_pa.spice").write_text(text.replace("main_pa", "aux_pa"))
        folders[name] = folder
    return folders["merged"], folders["extracted"]


def test_finger_netlist_replaces_both_sub_pas(tmp_path):
    grouped, fingers = cell_files(tmp_path)
    cells = "* cells\n" + subckt_block(GROUPED, "main_pa", "g") + ".subckt other x\n.ends other\n" \
            + subckt_block(GROUPED.replace("main_pa", "aux_pa"), "aux_pa", "g")
    text = finger_netlist(cells, "cells", grouped, fingers)
    assert "Xmerged1" not in text
    assert text.count("X1 a b vss vss") == 2
    assert ".subckt other x" in text


def test_finger_netlist_refuses_cells_of_another_build(tmp_path):
    grouped, fingers = cell_files(tmp_path)
    cells = (GROUPED.replace("mult=2 m=2", "mult=3 m=3")
             + GROUPED.replace("main_pa", "aux_pa"))
    with pytest.raises(MeasurementError, match="main_pa is not"):
        finger_netlist(cells, "cells", grouped, fingers)


def test_subckt_defined_twice_or_never_fails():
    with pytest.raises(MeasurementError, match="2 definitions"):
        subckt_block(GROUPED + GROUPED, "main_pa", "cells")
    with pytest.raises(MeasurementError, match="0 definitions"):
        subckt_block(GROUPED, "aux_pa", "cells")
