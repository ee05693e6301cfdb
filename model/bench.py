# =============================================================================
# bench.py : block simulations, behavioural model and its agreement
# =============================================================================

import argparse
import sys

import numpy as np

from model import evm
from model.decks import ROOT, environment, printed_value, run_deck, write_deck
from model.measure import MeasurementError, cycle_mean
from model.post import (
    CONFIG, path_point, post_options, print_figures, read_wrdata, signoff_dir,
    staircase_windows, write_table)
from model.sweep import steady_sweep, sweep_options
from model.unbalanced_model import (
    Z0, InputHybrid, OutputHybrid, SubPaTable, UnbalancedModel, check_idle,
    dbm_to_watt, power_wave, watt_to_dbm)

MODEL_COLUMNS  = ("pin_dbm", "pout_dbm", "gain_db", "de_pct", "phase_deg",
                  "pdc_mw", "piso_mw")

EVM_SEED       = 256
EVM_SYMBOLS    = 64
EVM_PAPR_DB    = 7.2
EVM_ITERATIONS = 32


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

    # The step counts are those that the configuration gives the benches
    # themselves, since the decks are the same.
    path_steps = len(post_options(CONFIG, "path").drive)
    sweep = sweep_options(CONFIG)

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

    # whole macro, its deciding drives held as the sweep bench holds them
    measured, sweep_rows = steady_sweep(folder, header, netlist, sweep.steps, sweep.hold)
    pin = np.array([row["pin_dbm"] for row in sweep_rows])

    # model on the macro's own drive points
    model = UnbalancedModel(input_hybrid, tables["main"], tables["aux"], output_hybrid,
                            vdd, check_idle(overhead[0], folder / "path.dat"))
    model.save(folder / "model_parameters.json")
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
