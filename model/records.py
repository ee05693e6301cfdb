# =============================================================================
# records.py : long linearity records on the behavioural model
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from model import evm
from model.bench import EVM_ITERATIONS, EVM_PAPR_DB, signal_figures, through_model
from model.measure import MeasurementError
from model.unbalanced_model import UnbalancedModel

CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_hot")
RECORD_SEED   = 2400
RECORD_SYMBOLS = 1024
BACKOFFS_DB   = (7.2, 8.0, 9.0, 10.0, 12.0)
BIN_HZ        = 312.5e3


def parameters_file(runs, corner):
    path = Path(runs) / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run the model bench at {corner} first")
    return path


def channel_power(spectrum, frequency, low, high):
    inside = (np.abs(frequency) >= low) & (np.abs(frequency) <= high)
    return float(np.sum(spectrum[inside]))


def aclr_db(signal):
    """Adjacent channel power ratio of an OFDM signal, 20 MHz channels."""
    size = evm.FFT_SIZE * evm.OVERSAMPLING
    blocks = np.asarray(signal).reshape(-1, size)
    spectrum = np.mean(np.abs(np.fft.fft(blocks, axis=1)) ** 2, axis=0)
    frequency = np.fft.fftfreq(size, 1 / (size * BIN_HZ))
    wanted = channel_power(spectrum, frequency, 0, 8.3e6)
    adjacent = channel_power(spectrum, frequency, 11.7e6, 28.3e6) / 2
    return float(10 * np.log10(adjacent / wanted))


def corner_record(model, signal):
    psat = float(np.max(model.sweep(np.arange(-20.0, 12.01, 0.25))["pout_dbm"]))
    rows = []
    for backoff in BACKOFFS_DB:
        _, wave, state = through_model(model, signal, psat - backoff)
        row = signal_figures(wave, state)
        row.update({"backoff_db": backoff, "aclr_db": aclr_db(state["out"])})
        rows.append(row)
    return psat, rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.records",
        description="EVM, ACLR and mean efficiency of a long 256-QAM OFDM record on "
                    "the model of each corner, from model bench runs.")
    parser.add_argument("--runs", required=True, help="signoff sim --out folder of the model bench")
    options = parser.parse_args(argv)
    try:
        symbols = evm.ofdm_qam256(RECORD_SEED, RECORD_SYMBOLS)
        signal = evm.clip_and_filter(symbols, EVM_PAPR_DB, EVM_ITERATIONS)
        print(f"# {RECORD_SYMBOLS} OFDM symbols, seed {RECORD_SEED}, "
              f"PAPR {evm.papr_db(signal):.2f} dB, input ACLR {aclr_db(signal):.1f} dB")
        print(f"{'corner':8} {'psat_dbm':>8} {'backoff_db':>10} {'pout_dbm':>8} "
              f"{'evm_pct':>7} {'aclr_db':>7} {'de_pct':>6} {'beyond_pct':>10}")
        for corner in CORNERS:
            model = UnbalancedModel.load(parameters_file(options.runs, corner))
            psat, rows = corner_record(model, signal)
            for row in rows:
                print(f"{corner:8} {psat:8.2f} {row['backoff_db']:10.1f} "
                      f"{row['evm_pout_dbm']:8.2f} {row['evm_pct']:7.2f} {row['aclr_db']:7.1f} "
                      f"{row['evm_de_pct']:6.1f} {row['evm_beyond_pct']:10.3f}")
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
