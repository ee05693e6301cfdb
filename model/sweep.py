# =============================================================================
# sweep.py : drive sweep with its deciding drives held to steady state
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model.decks import ROOT, environment, run_deck, write_deck
from model.measure import (
    MeasurementError, backoff_bracket, finite_number, peak_index, positive_number)
from model.post import (
    CONFIG, SWEEP_COLUMNS, bench_arguments, parsed_options, print_figures,
    read_wrdata, signoff_dir, staircase_rows, step_count, sweep_figures,
    sweep_point, thin_oxide_worst, whole_number, write_table)

DECK          = ROOT / "benches" / "sweep.sp"
TABLE         = "sweep_table.csv"
TABLE_COLUMNS = SWEEP_COLUMNS + ("held",)
MAX_HOLDS     = 4
HOLD_RUNS     = 3


# -----------------------------------------------------------------------------
# Held drives
# -----------------------------------------------------------------------------

def hold_windows(time, hold, count, window, span, source="data"):
    """For each of count holds, its final measurement window and the window
    span earlier, which together give the drift over the hold's last span."""
    hold = positive_number(hold, "hold")
    window = positive_number(window, "measurement window")
    span = positive_number(span, "drift span")
    if window + span > hold:
        raise MeasurementError(f"a {hold:.6g} s hold has no room for the drift span")
    if time[-1] < count * hold * (1 - 1e-6):
        raise MeasurementError(
            f"{source}: ends at {time[-1]:.6g} s, where {count} holds of "
            f"{hold:.6g} s end at {count * hold:.6g} s")
    if time[-1] > count * hold * (1 + 1e-6):
        raise MeasurementError(
            f"{source}: runs to {time[-1]:.6g} s, past {count} holds of {hold:.6g} s")
    ends = [index * hold for index in range(1, count + 1)]
    return [((end - window, end), (end - span - window, end - span)) for end in ends]


def measure_holds(table, count, f0=2.4e9, hold=300e-9, window=10e-9, span=50e-9,
                  rload=50.0, rsource=50.0):
    """Sweep point at the end of each hold, with the drift of its output (dB)
    and drain efficiency (points) over the last span of the hold."""
    time = table.scale("time")
    points = []
    for final, earlier in hold_windows(time, hold, count, window, span, table.source):
        point = sweep_point(time, table, f0, *final, rload, rsource)
        before = sweep_point(time, table, f0, *earlier, rload, rsource)
        point["drift_db"] = abs(point["pout_dbm"] - before["pout_dbm"])
        point["drift_pp"] = abs(point["de_pct"] - before["de_pct"])
        points.append(point)
    return points


def deciding_steps(rows, backoff_db=6.0):
    """Steps whose figures decide the sweep's rows: the peaks of output and
    of drain efficiency, and the two that bracket the back-off point."""
    pout = np.array([row["pout_dbm"] for row in rows])
    efficiency = np.array([row["de_pct"] for row in rows])
    low, _ = backoff_bracket(pout, backoff_db)
    return sorted({peak_index(pout), peak_index(efficiency), low, low + 1})


def unheld_deciding_steps(staircase, held):
    return [index for index in deciding_steps(merged_rows(staircase, held))
            if index not in held]


def merged_rows(staircase, held):
    """The staircase with each held step's point in place of its own."""
    rows = []
    for index, row in enumerate(staircase):
        if index in held:
            rows.append({**held[index], "held": 1})
        else:
            rows.append({**row, "held": 0})
    return rows


def same_circuit(stair_table, hold_table, tolerance=1e-4):
    """Both runs must start from one operating point, so that a mismatch
    sample is the same circuit in both."""
    first = stair_table.real("ipa")[0]
    second = hold_table.real("ipa")[0]
    if not math.isclose(first, second, rel_tol=tolerance):
        raise MeasurementError(
            f"{hold_table.source}: starts from {second:.6g} A of drain supply "
            f"current, where {stair_table.source} starts from {first:.6g} A; "
            "the two runs are not one circuit")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def drive_levels(deck, steps):
    """Available power of each staircase step, from the deck's p0 to pN."""
    text = Path(deck).read_text()
    levels = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for word in line.split()[1:]:
            name, _, value = word.partition("=")
            if name.startswith("p") and name[1:].isdigit():
                levels[int(name[1:])] = finite_number(value, f"{deck}: {name}")
    if sorted(levels) != list(range(steps)):
        raise MeasurementError(
            f"{deck}: drive levels p{', p'.join(map(str, sorted(levels)))} "
            f"where {steps} steps need p0 to p{steps - 1}")
    return [levels[index] for index in range(steps)]


def run_sweep_deck(folder, name, header, netlist, params=None):
    """Run the sweep deck under a name of its own and read what it wrote."""
    run_deck(write_deck(DECK, folder, name, header, netlist, params))
    return read_wrdata((folder / "sweep.dat").rename(folder / f"{name}.dat"))


def steady_sweep(folder, header, netlist, steps, hold=300e-9, span=50e-9, runs=HOLD_RUNS):
    """Figures of the staircase with its deciding steps held to steady state.

    Each hold run holds the deciding steps not yet held, in rising order,
    and is repeated while the steady figures move the deciding steps.
    """
    steps = step_count(steps)
    levels = drive_levels(DECK, steps)
    stair_table = run_sweep_deck(folder, "staircase", header, netlist)
    staircase, shift = staircase_rows(stair_table, steps)
    vmax = thin_oxide_worst(stair_table)

    held = {}
    for run in range(1, runs + 1):
        wanted = unheld_deciding_steps(staircase, held)
        if not wanted:
            break
        if len(wanted) > MAX_HOLDS:
            raise MeasurementError(f"{len(wanted)} steps to hold, the deck holds {MAX_HOLDS}")
        params = {"holds": len(wanted), "hold": hold}
        params.update({f"h{number}": levels[index]
                       for number, index in enumerate(wanted, start=1)})
        table = run_sweep_deck(folder, f"hold{run}", header, netlist, params)
        same_circuit(stair_table, table)
        for index, point in zip(wanted, measure_holds(table, len(wanted), hold=hold,
                                                      span=span)):
            held[index] = point
        vmax = max(vmax, thin_oxide_worst(table))
    else:
        wanted = unheld_deciding_steps(staircase, held)
        if wanted:
            raise MeasurementError(
                f"after {runs} hold runs the deciding steps still moved, to "
                f"{', '.join(map(str, wanted))}")

    rows = merged_rows(staircase, held)
    write_table(folder / TABLE, TABLE_COLUMNS, rows)
    figures = sweep_figures(rows, shift, vmax)
    stair_figures = sweep_figures(staircase, shift, vmax)
    figures.update({
        "hold_drift_db":       max(point["drift_db"] for point in held.values()),
        "hold_drift_pp":       max(point["drift_pp"] for point in held.values()),
        "held_steps":          len(held),
        "psat_staircase_dbm":  stair_figures["psat_dbm"],
        "de_ratio_staircase":  stair_figures["de_ratio"],
    })
    return figures, rows


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m model.sweep",
        description="Run the drive sweep at the corner that signoff sets and "
                    "hold its deciding drives until they are steady.")
    parser.add_argument("--steps", type=whole_number, required=True,
                        help="drive steps of the deck")
    parser.add_argument("--hold", type=float, default=300e-9,
                        help="length of each held drive, s")
    return parser


def sweep_options(config=CONFIG):
    """Options of the sweep bench's command in a configuration."""
    return parsed_options(build_parser(), bench_arguments(config, "sweep", "model.sweep"),
                          config, "sweep")


def main(argv=None):
    options = build_parser().parse_args(argv)

    def run():
        header, netlist, _ = environment()
        return steady_sweep(signoff_dir(), header, netlist, options.steps, options.hold)[0]

    return print_figures("sweep", run)


if __name__ == "__main__":
    sys.exit(main())
