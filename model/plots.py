# =============================================================================
# plots.py : datasheet curves from signoff sim run folders
# =============================================================================

import argparse
import csv
import re
import shlex
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

from model.bench import MODEL_COLUMNS
from model.measure import MeasurementError, edge_time, stability_mu
from model.post import (BAND_HZ, CONFIG, SWEEP_COLUMNS, SWEEP_TABLE, numeric_rows,
                        post_options, read_text, read_wrdata, two_port)
from model.sweep import sweep_options

CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS       = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
                 "ff_hot": "tab:orange"}
MODEL_TABLE   = "model_table.csv"
BACKOFF_DB    = 6.0
SIZE_IN       = (6.5, 4.0)
DPI           = 100
FIGURES       = ("sweep_corners", "backoff_model", "sparameters", "wake")


class PlotError(MeasurementError):
    pass


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

class Run:
    """One corner (and supply) of one bench, as signoff sim left it."""

    def __init__(self, bench, corner, folder):
        self.bench = bench
        self.corner = corner
        self.folder = folder
        self.vdd = run_supply(folder)

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:.1f} V"

    def path(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{self.bench} {self.folder.name}: no {name} in {self.folder}")
        return path


def run_supply(folder):
    # Deck runs keep their deck as run.sp, command runs their header.
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.is_file():
            text = path.read_text(errors="replace")
            vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
            if not vdd:
                raise PlotError(f"{path}: no .param vdd line")
            try:
                return float(vdd.group(1))
            except ValueError:
                raise PlotError(f"{path}: supply {vdd.group(1)!r} is not a number") from None
    raise PlotError(f"{folder}: neither run.sp nor header.spice, so the supply is unknown")


def run_results(log):
    """Status of every run in the printout of signoff sim, by (bench, folder).

    A run that worked prints its figures as name=value pairs after the colon.
    Anything else after the colon is signoff's account of a failure.
    """
    lines = read_text(log, PlotError).splitlines()

    figure = r"[A-Za-z_]\w*=[-+0-9.eE]+(?:\([^)]*\))?"
    results = {}
    for line in lines:
        match = re.match(r"^(\w+) ([^:]+): (.*)$", line)
        if not match or match.group(1) == "row":
            continue
        bench, where, rest = match.groups()
        folder = re.sub(r"[ =]", "_", where.strip())
        worked = re.fullmatch(rf"{figure}(?:, {figure})*", rest.strip()) is not None
        results[(bench, folder)] = None if worked else rest.strip()
    return results


def corner_runs(runs, results, bench, corners):
    """Each corner's run at its own supply, then any other supplies."""
    bench_folder = Path(runs) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"no run folder {bench_folder}; was {bench} in the run list?")

    found = {}
    for corner in corners:
        own = bench_folder / corner
        if not own.is_dir():
            raise PlotError(f"no run folder {own}")
        folders = [own] + sorted(bench_folder.glob(f"{corner}_vdd_*"))
        for folder in folders:
            if (bench, folder.name) not in results:
                raise PlotError(f"{bench} {folder.name}: no result in the sign-off printout")
            failure = results[(bench, folder.name)]
            if failure is not None:
                raise PlotError(f"{bench} {folder.name} failed: {failure}")
        found[corner] = [Run(bench, corner, folder) for folder in folders]
    return found


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def read_table(path, columns, count=None):
    """Numeric columns of a CSV file with a header row, by name, with
    exactly count data rows where a count is given."""
    try:
        rows = list(csv.reader(read_text(path, PlotError).splitlines()))
    except csv.Error as error:
        raise PlotError(f"{path}: not a CSV table ({error})") from None
    rows = [row for row in rows if any(field.strip() for field in row)]
    if not rows:
        raise PlotError(f"{path}: empty file")

    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (header {','.join(header)})")
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows) - 1} data rows, at least 2 are needed")
    if count is not None and len(rows) - 1 != count:
        raise PlotError(f"{path}: {len(rows) - 1} data rows, where the sweep deck "
                        f"has {count} steps")

    data = numeric_rows(path, len(header), enumerate(rows[1:], start=2), PlotError)
    return {name: data[:, header.index(name)] for name in columns}


def same_drive(sweep, model, source):
    drive, model_drive = sweep["pin_dbm"], model["pin_dbm"]
    if drive.size != model_drive.size or np.max(np.abs(drive - model_drive)) > 0.05:
        raise PlotError(f"{source}: the drive grid of {MODEL_TABLE} differs from "
                        f"that of {SWEEP_TABLE}")


# -----------------------------------------------------------------------------
# Bench data
# -----------------------------------------------------------------------------

def load_sweep(runs, results, corners, steps):
    curves = []
    for corner, corner_list in corner_runs(runs, results, "sweep", corners).items():
        seen = set()
        for run in corner_list:
            # The psat row repeats the sweep at 3.0 V even where that is
            # the corner's own supply, so equal supplies are drawn once.
            if run.vdd in seen:
                continue
            seen.add(run.vdd)
            table = read_table(run.path(SWEEP_TABLE), SWEEP_COLUMNS, steps)
            own = run is corner_list[0]
            curves.append((run, table, own))
    return curves


def load_model(runs, results, corners, steps):
    curves = []
    for corner_list in corner_runs(runs, results, "model", corners).values():
        run = corner_list[0]
        sweep = read_table(run.path(SWEEP_TABLE), SWEEP_COLUMNS, steps)
        model = read_table(run.path(MODEL_TABLE), MODEL_COLUMNS)
        same_drive(sweep, model, run.folder)
        curves.append((run, sweep, model))
    return curves


def load_smallsignal(runs, results, corners):
    curves = []
    for corner_list in corner_runs(runs, results, "smallsignal", corners).values():
        run = corner_list[0]
        tables = [read_wrdata(run.path(name)) for name in ("band.dat", "wide.dat")]
        frequency = np.concatenate([table.scale("frequency") for table in tables])
        s11, s12, s21, s22 = (np.concatenate(parts) for parts in
                              zip(*(two_port(table) for table in tables)))
        order = np.argsort(frequency, kind="stable")
        curves.append((run, {
            "frequency": frequency[order],
            "s11":       s11[order],
            "s21":       s21[order],
            "s22":       s22[order],
            "mu":        stability_mu(s11, s12, s21, s22)[order],
        }))
    return curves


def load_wake(runs, results, corners, start):
    curves = []
    for corner_list in corner_runs(runs, results, "burst", corners).values():
        run = corner_list[0]
        table = read_wrdata(run.path("burst.dat"))
        time = table.scale("time")
        wake = edge_time(time, table.real("wake"), "rising")
        if not wake < start:
            raise PlotError(f"{run.folder}: wake rises at {wake:.4g} s, after the burst starts")
        inside = (time >= wake) & (time < start)
        curves.append((run, {
            "time_ns": 1e9 * (time[inside] - wake),
            "vg_main": table.real("vg_main")[inside],
            "vg_aux":  table.real("vg_aux")[inside],
            "ready":   table.real("ready")[inside],
        }))
    return curves


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def stacked(count, heights=None):
    figure, axes = plt.subplots(count, 1, sharex=True, figsize=SIZE_IN,
                                constrained_layout=True,
                                gridspec_kw={"height_ratios": heights or [1] * count})
    for axis in np.atleast_1d(axes):
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def draw_sweep(curves):
    figure, (power, gain, efficiency) = stacked(3)
    for run, table, own in curves:
        style = {"color": COLOURS.get(run.corner), "linewidth": 1.2,
                 "linestyle": "-" if own else ":", "marker": "." if own else None,
                 "markersize": 3}
        power.plot(table["pin_dbm"], table["pout_dbm"], label=run.label, **style)
        gain.plot(table["pin_dbm"], table["gain_db"], **style)
        efficiency.plot(table["pin_dbm"], table["de_pct"], **style)
    power.set_ylabel("Pout (dBm)", fontsize=8)
    gain.set_ylabel("Gain (dB)", fontsize=8)
    efficiency.set_ylabel("DE (%)", fontsize=8)
    efficiency.set_xlabel("Available input power (dBm)", fontsize=8)
    power.legend(fontsize=7, ncol=2, loc="lower right")
    return figure


def draw_backoff(curves):
    figure, axis = stacked(1)
    for run, sweep, model in curves:
        colour = COLOURS.get(run.corner)
        axis.plot(np.max(sweep["pout_dbm"]) - sweep["pout_dbm"], sweep["de_pct"],
                  color=colour, linewidth=1.2, marker=".", markersize=3, label=run.label)
        axis.plot(np.max(model["pout_dbm"]) - model["pout_dbm"], model["de_pct"],
                  color=colour, linewidth=1.2, linestyle="--")
    axis.axvline(BACKOFF_DB, color="0.4", linewidth=0.8, linestyle="-.")
    axis.set_xlabel("Output back-off from peak (dB)", fontsize=8)
    axis.set_ylabel("Drain efficiency (%)", fontsize=8)

    corners = axis.legend(fontsize=7, loc="upper right")
    axis.add_artist(corners)
    kinds = [Line2D([], [], color="0.3", linestyle="-", label="transistors"),
             Line2D([], [], color="0.3", linestyle="--", label="model")]
    axis.legend(handles=kinds, fontsize=7, loc="upper center")
    return figure


def draw_sparameters(curves):
    figure, (gains, mu) = stacked(2)
    for run, data in curves:
        colour = COLOURS.get(run.corner)
        ghz = data["frequency"] / 1e9
        for name, style in (("s21", "-"), ("s11", "--"), ("s22", ":")):
            gains.plot(ghz, 20 * np.log10(np.abs(data[name])), color=colour,
                       linestyle=style, linewidth=1.0)
        mu.plot(ghz, data["mu"], color=colour, linewidth=1.0, label=run.label)
    for axis in (gains, mu):
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:green", alpha=0.15)
    mu.axhline(1.0, color="0.3", linewidth=0.8, linestyle="-.")
    mu.set_xscale("log")
    gains.set_ylim(-40, 15)
    gains.set_ylabel("|S| (dB)", fontsize=8)
    mu.set_ylabel("mu", fontsize=8)
    mu.set_xlabel("Frequency (GHz)", fontsize=8)

    kinds = [Line2D([], [], color="0.3", linestyle=style, label=name)
             for name, style in (("S21", "-"), ("S11", "--"), ("S22", ":"))]
    gains.legend(handles=kinds, fontsize=7, loc="lower left")
    mu.legend(fontsize=7, ncol=2, loc="upper left")
    return figure


def draw_wake(curves):
    figure, (main, aux, ready) = stacked(3, [2, 2, 1])
    for run, data in curves:
        style = {"color": COLOURS.get(run.corner), "linewidth": 1.0}
        main.plot(data["time_ns"], data["vg_main"], label=run.label, **style)
        aux.plot(data["time_ns"], data["vg_aux"], **style)
        ready.plot(data["time_ns"], data["ready"], **style)
    main.set_ylabel("vg_main (V)", fontsize=8)
    aux.set_ylabel("vg_aux (V)", fontsize=8)
    ready.set_ylabel("ready (V)", fontsize=8)
    ready.set_xlabel("Time after wake rises (ns)", fontsize=8)
    main.legend(fontsize=7, ncol=2, loc="lower right")
    return figure


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def save(figure, path, command, sources):
    # Matplotlib's Software chunk is dropped, so the Comment chunk alone names
    # the generator, as in the layout pictures.
    text = f"generated by {command} from {', '.join(str(source) for source in sources)}"
    figure.savefig(path, dpi=DPI, metadata={"Comment": text, "Software": None})
    plt.close(figure)


def build_arguments():
    parser = argparse.ArgumentParser(
        prog="python3 -m model.plots",
        description="Draw the datasheet curves from the run folders of signoff sim.")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"some of {', '.join(FIGURES)} (default all)")
    parser.add_argument("--runs", required=True, type=Path,
                        help="the --out folder of signoff sim")
    parser.add_argument("--log", type=Path,
                        help="what signoff sim printed (default RUNS/sim.log)")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--doc", type=Path, default=Path("doc"),
                        help="folder for the pictures")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = build_arguments()
    options = parser.parse_args(argv)
    figures = options.figures or list(FIGURES)
    unknown = sorted(set(figures) - set(FIGURES))
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; there are {', '.join(FIGURES)}")
    command = "python3 -m model.plots " + shlex.join(argv)

    # Every input is read before any picture is written, so a bad run
    # leaves the committed pictures as they were.
    try:
        if not options.runs.is_dir():
            raise PlotError(f"no run folder {options.runs}")
        results = run_results(options.log or options.runs / "sim.log")
        steps = sweep_options(options.config).steps
        burst_start = post_options(options.config, "burst").burst_start
        loaders = {
            "sweep_corners": lambda: load_sweep(options.runs, results, CORNERS, steps),
            "backoff_model": lambda: load_model(options.runs, results, CORNERS, steps),
            "sparameters":   lambda: load_smallsignal(options.runs, results, CORNERS),
            "wake":          lambda: load_wake(options.runs, results, CORNERS, burst_start),
        }
        data = {name: loaders[name]() for name in figures}
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Pictures
    drawers = {"sweep_corners": draw_sweep, "backoff_model": draw_backoff,
               "sparameters": draw_sparameters, "wake": draw_wake}
    options.doc.mkdir(parents=True, exist_ok=True)
    for name in figures:
        sources = [curve[0].folder for curve in data[name]]
        path = options.doc / f"{name}.png"
        save(drawers[name](data[name]), path, command, sources)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
