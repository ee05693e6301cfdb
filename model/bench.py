# =============================================================================
# bench.py : block simulations, behavioural model and its agreement
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import evm
from model.measure import MeasurementError, cycle_mean
from model.post import (
    CONFIG, measure_sweep, path_point, post_options, print_figures, read_wrdata,
    signoff_dir, staircase_windows, write_sweep_table, write_table)
from model.unbalanced_model import (
    Z0, InputHybrid, OutputHybrid, SubPaTable, UnbalancedModel, check_idle,
    dbm_to_watt, power_wave, watt_to_dbm)

ROOT           = Path(__file__).resolve().parent.parent
TOP_LEVEL      = ROOT / "spice" / "unbalanced_pa.spice"
TOP_INCLUDE    = re.compile(r"^\.include\s+\.\./spice/unbalanced_pa\.spice\s*$", re.M)
MODEL_COLUMNS  = ("pin_dbm", "pout_dbm", "gain_db", "de_pct", "phase_deg",
                  "pdc_mw", "piso_mw")

EVM_SEED       = 256
EVM_SYMBOLS    = 64
EVM_PAPR_DB    = 7.2
EVM_ITERATIONS = 32


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]))


def write_deck(template, folder, name, header, netlist, params=None):
    """A bench deck with the corner's header and cells in front of it.

    params replaces the value of each named .param line, which must appear
    exactly once.
    """
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {template}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\s+{key}\s*=\s*)\S+\s*$", re.M)
        body, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", body)
        if count != 1:
            raise MeasurementError(f"{template}: .param {key} found {count} times")
    body = TOP_INCLUDE.sub(f".include {TOP_LEVEL}", body)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def run_deck(deck):
    """ngspice in batch, one thread, in the deck's folder."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasurementError(
            f"{deck.name} failed (exit {result.returncode}): "
            f"{errors[0] if errors else 'see ' + log.name}")
    return text


def printed_value(text, name, source):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise MeasurementError(f"{source}: {name} was not printed")
    try:
        return float(match.group(1).rstrip(","))
    except ValueError:
        raise MeasurementError(f"{source}: {name} = {match.group(1)} is not a number") from None


# -----------------------------------------------------------------------------
# Block results
# -----------------------------------------------------------------------------

def hybrids_from(table, r_iso):
    """Hybrid waves for 1 V incident waves; isolated-port waves are referred
    to Z0 through the termination's own resistance."""
    def at_carrier(name):
        values = table.complex(name)
        if values.size != 1:
            raise MeasurementError(f"{table.source}: {name} has {values.size} points, not 1")
        return complex(values[0])

    if not r_iso > 0:
        raise MeasurementError(f"isolated-port resistance {r_iso} ohm")
    to_z0 = np.sqrt(Z0 / r_iso)
    return (InputHybrid(at_carrier("split_main"), at_carrier("split_aux")),
            OutputHybrid(at_carrier("main_out"), at_carrier("aux_out"),
                         at_carrier("main_iso") * to_z0, at_carrier("aux_iso") * to_z0))


def path_tables(table, steps, f0=2.4e9, step=12e-9, settle=4e-9):
    """Sub-PA tables from the path deck, and the bias current left over."""
    time = table.scale("time")
    points = {name: [] for name in ("main", "aux")}
    overhead = []
    for start, stop in staircase_windows(time, step, settle, steps, table.source):
        for name in points:
            points[name].append(path_point(time, table, name, f0, start, stop, Z0, Z0))
        drains = 1e-3 * sum(points[name][-1]["idc_ma"] for name in points)
        overhead.append(cycle_mean(time, table.real("ipa"), f0, start, stop) - drains)

    tables = {name: SubPaTable(name, [point["pin_dbm"] for point in rows],
                               [point["gain"] for point in rows],
                               [1e-3 * point["idc_ma"] for point in rows])
              for name, rows in points.items()}
    return tables, overhead


def shares(hybrid):
    return {"share_main": abs(hybrid.to_main) ** 2, "share_aux": abs(hybrid.to_aux) ** 2}


# -----------------------------------------------------------------------------
# EVM
# -----------------------------------------------------------------------------

def drive_for_output(model, signal, pout_target, iterations=60):
    """Scale of the unit-power signal that gives the target mean output,
    found by bisection on the input level in dB."""
    low, high = -40.0, 30.0

    def mean_out(level):
        wave = signal * power_wave(dbm_to_watt(level))
        return float(np.mean(model.envelope(wave)["p_out"]))

    if not mean_out(low) < pout_target < mean_out(high):
        raise MeasurementError("the target mean output is out of the model's reach")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if mean_out(middle) < pout_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def through_model(model, signal, pout_dbm):
    """The unit-power signal scaled to the given mean output and sent through
    the model: its drive level, the input waves and the model's state."""
    level = drive_for_output(model, signal, dbm_to_watt(pout_dbm))
    wave = signal * power_wave(dbm_to_watt(level))
    return level, wave, model.envelope(wave)


def signal_figures(wave, state):
    return {
        "evm_pct":        evm.evm_pct(evm.demodulate(wave), evm.demodulate(state["out"])),
        "evm_pout_dbm":   float(watt_to_dbm(np.mean(state["p_out"]))),
        "evm_de_pct":     float(100 * np.mean(state["p_out"]) / np.mean(state["pdc"])),
        "evm_beyond_pct": float(100 * np.mean(state["beyond"])),
    }


def measure_evm(model, psat_dbm):
    symbols = evm.ofdm_qam256(EVM_SEED, EVM_SYMBOLS)
    signal = evm.clip_and_filter(symbols, EVM_PAPR_DB, EVM_ITERATIONS)
    level, wave, state = through_model(model, signal, psat_dbm - EVM_PAPR_DB)
    figures = signal_figures(wave, state)
    figures.update({
        "evm_papr_db":    evm.papr_db(signal),
        "evm_signal_pct": evm.evm_pct(evm.demodulate(symbols), evm.demodulate(signal)),
        "evm_pin_dbm":    level,
    })
    return figures


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run(folder):
    header, netlist, vdd = environment()
    benches = ROOT / "benches"

    # The step counts are those that the configuration gives the benches'
    # own post steps, since the decks are the same.
    path_steps = len(post_options(CONFIG, "path").drive)
    sweep_steps = post_options(CONFIG, "sweep").steps

    # hybrids
    deck = write_deck(benches / "model_hybrids.sp", folder, "model_hybrids", header, netlist)
    log = run_deck(deck)
    input_hybrid, output_hybrid = hybrids_from(
        read_wrdata(folder / "model_hybrids.dat"), printed_value(log, "r_iso", deck.name))

    # sub-PA paths, each driven by its own hybrid port's share
    deck = write_deck(benches / "path.sp", folder, "model_paths", header, netlist,
                      shares(input_hybrid))
    run_deck(deck)
    tables, overhead = path_tables(read_wrdata(folder / "path.dat"), path_steps)

    # whole macro
    deck = write_deck(benches / "sweep.sp", folder, "model_sweep", header, netlist)
    run_deck(deck)
    measured, sweep_rows = measure_sweep(read_wrdata(folder / "sweep.dat"), sweep_steps)
    write_sweep_table(folder / "sweep_table.csv", sweep_rows)

    # model on the macro's own drive points
    model = UnbalancedModel(input_hybrid, tables["main"], tables["aux"], output_hybrid,
                            vdd, check_idle(overhead[0], folder / "path.dat"))
    model.save(folder / "model_parameters.json")
    pin = np.array([row["pin_dbm"] for row in sweep_rows])
    figures, rows = model.figures(pin)
    write_table(folder / "model_table.csv", MODEL_COLUMNS,
                [dict(zip(rows, values)) for values in zip(*rows.values())])

    results = {
        "de_bo_error_pp":    abs(figures["de_bo_pct"] - measured["de_bo_pct"]),
        "model_psat_dbm":    figures["psat_dbm"],
        "model_de_bo_pct":   figures["de_bo_pct"],
        "model_de_ratio":    figures["de_ratio"],
        "model_gain_db":     figures["gain_ss_db"],
        "model_ampm_deg":    figures["ampm_deg"],
        "de_bo_pct":         measured["de_bo_pct"],
        "psat_dbm":          measured["psat_dbm"],
        "psat_error_db":     figures["psat_dbm"] - measured["psat_dbm"],
        "gain_error_db":     figures["gain_ss_db"] - measured["gain_ss_db"],
        **shares(input_hybrid),
        "idle_ma":           1e3 * overhead[0],
    }
    results.update(measure_evm(model, figures["psat_dbm"]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="Simulate the blocks, build the model and compare it with "
                    "the whole macro at the corner that signoff sets.")
    parser.parse_args(argv)
    return print_figures("model", lambda: run(signoff_dir()))


if __name__ == "__main__":
    sys.exit(main())
