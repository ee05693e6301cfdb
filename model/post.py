# =============================================================================
# post.py : bench figures from ngspice wrdata files
# =============================================================================

import argparse
import csv
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

from model.measure import (
    MeasurementError, at_backoff, available_power, cycle_mean, dbm, dc_power,
    drain_efficiency_pct, edge_time, finite_number, finite_vector,
    fundamental_phasor, fundamental_power, gain_db, peak_index, positive_number,
    return_loss_db, settling_time, stability_mu, thin_oxide_vmax, window_mean)

BAND_HZ        = (2.3e9, 2.5e9)
WIDE_HZ        = (10e6, 20e9)
GAIN_FLOOR_DB  = -20.0
SWEEP_TABLE    = "sweep_table.csv"
SWEEP_COLUMNS  = ("pin_dbm", "pout_dbm", "gain_db", "de_pct", "pdc_mw",
                  "iaux_ma", "phase_deg")
THIN_OXIDE     = re.compile(r"^tox_(\w+)_([gds])$")
CONFIG         = Path(__file__).resolve().parent.parent / "signoff" / "unbalanced_pa.toml"


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

class Table:
    """Columns of one wrdata file, by lower-case vector name."""

    def __init__(self, source, columns):
        self.source = str(source)
        self.columns = {name.lower(): np.asarray(values)
                        for name, values in columns.items()}

    def vector(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasurementError(
                f"{self.source}: no column {name!r} (has "
                f"{', '.join(self.columns) or 'none'})") from None

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.source}: column {name!r} is complex")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasurementError(
                f"{self.source}: column {name!r} is real, a complex pair is needed")
        return values

    def scale(self, name):
        first = next(iter(self.columns), None)
        if first != name.lower():
            raise MeasurementError(
                f"{self.source}: first column is {first!r}, not {name!r}")
        return self.real(name)


def numeric_rows(path, width, lines, error=MeasurementError):
    """Rows of finite numbers from (line number, fields) pairs."""
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise error(f"{path}: line {number} has {len(fields)} fields, the header {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}: line {number} holds a non-finite value")
        rows.append(row)
    if not rows:
        raise error(f"{path}: no data rows")
    return np.array(rows)


def read_text(path, error=MeasurementError):
    """Contents of a file that must be UTF-8 text."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    nul = data.find(b"\0")
    if nul >= 0:
        raise error(f"{path}: not a text file (a NUL byte at offset {nul})")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as failure:
        raise error(f"{path}: not a text file (byte {data[failure.start]:#04x} "
                    f"at offset {failure.start} is not UTF-8)") from None


def read_wrdata(path):
    """Read a wrdata file written under wr_singlescale and wr_vecnames.

    A complex vector is written as two adjacent columns of the same name,
    real part first.
    """
    path = Path(path)
    text = read_text(path)
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = [name.lower() for name in lines[0][1]]
    data = numeric_rows(path, len(header), lines[1:])

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasurementError(f"{path}: column {name!r} appears apart twice")
        pair = index + 1 < len(header) and header[index + 1] == name
        if pair and index + 2 < len(header) and header[index + 2] == name:
            raise MeasurementError(f"{path}: column {name!r} appears three times")
        if pair:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, columns)


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


# -----------------------------------------------------------------------------
# Drive sweep
# -----------------------------------------------------------------------------

def step_count(value, name="step count"):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MeasurementError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def staircase_windows(time, step, settle, count, source="data"):
    """Measurement spans (after the settle time) of the count steps of a
    staircase, which the data must hold exactly."""
    step = positive_number(step, "step")
    settle = finite_number(settle, "settle")
    count = step_count(count)
    if not 0 <= settle < step:
        raise MeasurementError(f"settle {settle:.6g} s must be shorter than the step")

    tolerance = 1e-6 * step
    first = math.ceil((time[0] - tolerance) / step)
    last = math.floor((time[-1] + tolerance) / step)
    windows = [(index * step + settle, (index + 1) * step)
               for index in range(first, last)]
    if len(windows) != count:
        if len(windows) < count:
            cause = (f"the run was cut short, so {step_list(len(windows), count)} of "
                     f"0 to {count - 1} (from {(first + len(windows)) * step:.6g} s on) "
                     f"{'is' if count - len(windows) == 1 else 'are'} missing")
        else:
            cause = (f"the data hold more steps than that, {step_list(count, len(windows))} "
                     f"counted from 0")
        raise MeasurementError(
            f"{source}: {len(windows)} whole steps of {step:.6g} s from {time[0]:.6g} "
            f"to {time[-1]:.6g} s, where the deck asks for {count}; {cause}")
    return windows


def step_list(start, stop):
    """Drive steps start to stop - 1, as a message names them."""
    if stop - start == 1:
        return f"drive step {start}"
    if stop - start == 2:
        return f"drive steps {start} and {start + 1}"
    return f"drive steps {start} to {stop - 1}"


def sweep_point(time, table, f0, start, stop, rload, rsource):
    source = fundamental_phasor(time, table.real("src"), f0, start, stop)
    output = fundamental_phasor(time, table.real("out"), f0, start, stop)
    pin = available_power(abs(source), rsource)
    pout = fundamental_power(output, rload)
    pdc = dc_power(time, table.real("vpa"), table.real("ipa"), f0, start, stop)
    iaux = cycle_mean(time, table.real("iaux"), f0, start, stop)

    pin_dbm = dbm(pin)
    pout_dbm = dbm(pout)
    return {
        "pin_dbm":   pin_dbm,
        "pout_dbm":  pout_dbm,
        "gain_db":   pout_dbm - pin_dbm,
        "de_pct":    drain_efficiency_pct(pout, pdc),
        "pdc_mw":    1e3 * pdc,
        "iaux_ma":   1e3 * iaux,
        "phase_deg": math.degrees(np.angle(output / source)),
    }


def thin_oxide_devices(table):
    """Terminal columns of each thin-oxide device, by device name.

    The deck writes tox_NAME_g, tox_NAME_d and tox_NAME_s for every
    thin-oxide device with a terminal on an RF node.
    """
    devices = {}
    for name in table.columns:
        if not name.startswith("tox_"):
            continue
        match = THIN_OXIDE.match(name)
        if not match:
            raise MeasurementError(
                f"{table.source}: column {name!r} is not tox_NAME_g, _d or _s")
        devices.setdefault(match.group(1), {})[match.group(2)] = name
    if not devices:
        raise MeasurementError(
            f"{table.source}: no thin-oxide device (columns tox_NAME_g, _d and _s)")
    for device, terminals in sorted(devices.items()):
        missing = [f"tox_{device}_{terminal}" for terminal in "gds"
                   if terminal not in terminals]
        if missing:
            raise MeasurementError(
                f"{table.source}: thin-oxide device {device} has no column "
                f"{', '.join(missing)}")
    return {device: tuple(terminals[terminal] for terminal in "gds")
            for device, terminals in sorted(devices.items())}


def thin_oxide_worst(table):
    """Largest terminal voltage over every thin-oxide device and sample."""
    return max(thin_oxide_vmax(*(table.real(name) for name in columns))
               for columns in thin_oxide_devices(table).values())


def staircase_rows(table, steps, f0=2.4e9, step=12e-9, settle=4e-9, rload=50.0,
                   rsource=50.0):
    """One sweep point for each step of the staircase, and the class-C shift
    at the quiescent point, on the lowest-drive step."""
    time = table.scale("time")
    windows = staircase_windows(time, step, settle, steps, table.source)
    rows = [sweep_point(time, table, f0, start, stop, rload, rsource)
            for start, stop in windows]
    quiet_start, quiet_stop = windows[0]
    shift = cycle_mean(time, table.real("ithr") - table.real("ishift"), f0,
                       quiet_start, quiet_stop)
    return rows, shift


def sweep_figures(rows, shift, vmax_thin):
    """Sweep figures from one point for each drive, in rising drive order."""
    def series(key):
        return np.array([row[key] for row in rows])

    pout = series("pout_dbm")
    efficiency = series("de_pct")
    top = peak_index(pout)
    de_peak = float(efficiency[peak_index(efficiency)])
    de_bo = at_backoff(pout, efficiency)
    pin_peak = 10 ** (series("pin_dbm")[top] / 10)
    pout_peak = 10 ** (pout[top] / 10)
    phase = np.degrees(np.unwrap(np.radians(series("phase_deg"))))
    return {
        "psat_dbm":    float(pout[top]),
        "de_peak_pct": de_peak,
        "de_bo_pct":   de_bo,
        "de_ratio":    de_bo / de_peak,
        "pout_bo_dbm": at_backoff(pout, pout),
        "pin_bo_dbm":  at_backoff(pout, series("pin_dbm")),
        "iaux_bo_ma":  at_backoff(pout, series("iaux_ma")),
        "gain_bo_db":  at_backoff(pout, series("gain_db")),
        "gain_ss_db":  float(series("gain_db")[np.argmin(series("pin_dbm"))]),
        "gain_peak_db": float(series("gain_db")[top]),
        "pae_peak_pct": float(100 * (pout_peak - pin_peak) / series("pdc_mw")[top]),
        "ampm_deg":    float(np.max(phase) - np.min(phase)),
        "vmax_thin_v": vmax_thin,
        "shift_v":     shift,
    }


def measure_sweep(table, steps, f0=2.4e9, step=12e-9, settle=4e-9, rload=50.0,
                  rsource=50.0):
    rows, shift = staircase_rows(table, steps, f0, step, settle, rload, rsource)
    return sweep_figures(rows, shift, thin_oxide_worst(table)), rows


def write_table(path, columns, rows):
    """CSV file of the named columns, one line for each row mapping."""
    try:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(columns)
            for row in rows:
                writer.writerow([f"{row[key]:.6g}" for key in columns])
    except OSError as error:
        raise MeasurementError(f"cannot write {path}: {error.strerror}") from None


def write_sweep_table(path, rows):
    write_table(path, SWEEP_COLUMNS, rows)


def run_sweep(folder, options):
    figures, rows = measure_sweep(
        read_wrdata(folder / "sweep.dat"), options.steps, options.f0, options.step,
        options.settle, options.rload, options.rsource)
    write_sweep_table(folder / SWEEP_TABLE, rows)
    return figures


# -----------------------------------------------------------------------------
# Small signal
# -----------------------------------------------------------------------------

def two_port(table):
    return tuple(table.complex(name) for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"))


def check_span(frequency, span, source):
    low, high = span
    if frequency.min() > low * (1 + 1e-6) or frequency.max() < high * (1 - 1e-6):
        raise MeasurementError(
            f"{source}: {frequency.min():.6g} to {frequency.max():.6g} Hz does "
            f"not cover {low:.6g} to {high:.6g} Hz")


def measure_smallsignal(band, wide, floor_db=GAIN_FLOOR_DB):
    band_frequency = band.scale("frequency")
    wide_frequency = wide.scale("frequency")
    check_span(band_frequency, BAND_HZ, band.source)
    check_span(wide_frequency, WIDE_HZ, wide.source)
    floor_db = finite_number(floor_db, "gain floor")

    s11, s12, s21, s22 = two_port(band)
    inside = ((band_frequency >= BAND_HZ[0] * (1 - 1e-6))
              & (band_frequency <= BAND_HZ[1] * (1 + 1e-6)))
    gain = gain_db(s21[inside])
    return_loss = return_loss_db(s11[inside])
    wide_ports = two_port(wide)
    frequency = np.concatenate((band_frequency, wide_frequency))
    mu = np.concatenate((stability_mu(s11, s12, s21, s22), stability_mu(*wide_ports)))

    # mu tends to 1 wherever the macro reflects nearly everything, far out of
    # band, so the working margin is read only where it has gain to lose.
    forward = np.abs(np.concatenate((s21, wide_ports[2])))
    working = np.flatnonzero(forward > 10 ** (floor_db / 20))
    if working.size == 0:
        raise MeasurementError(
            f"{band.source}, {wide.source}: |S21| is above {floor_db:g} dB at no frequency")
    least = working[np.argmin(mu[working])]
    return {
        "gain_min_db":      float(np.min(gain)),
        "gain_max_db":      float(np.max(gain)),
        "irl_min_db":       float(np.min(return_loss)),
        "mu_min":           float(np.min(mu)),
        "mu_work_min":      float(mu[least]),
        "mu_work_freq_ghz": float(frequency[least] / 1e9),
    }


def run_smallsignal(folder, options):
    return measure_smallsignal(read_wrdata(folder / "band.dat"),
                               read_wrdata(folder / "wide.dat"))


# -----------------------------------------------------------------------------
# Wake from sleep
# -----------------------------------------------------------------------------

def final_window(length, before):
    length = positive_number(length, "final window")
    stop = finite_number(before, "final window end")
    return stop - length, stop


def overshoot_pct(time, signal, reference, final_start, final_stop):
    """Largest excursion past the final value after the edge, in percent of it."""
    final = window_mean(time, signal, final_start, final_stop)
    if final <= 0:
        raise MeasurementError(f"final value {final:.6g} is not positive")
    judged = (time >= reference) & (time <= final_stop)
    return max(0.0, 100.0 * float(np.max(signal[judged]) - final) / final)


def least_margin(table, start, stop):
    """Least settled Vds - Vdsat over the margin_* columns the deck writes."""
    time = table.scale("time")
    names = [name for name in table.columns if name.startswith("margin_")]
    if not names:
        raise MeasurementError(f"{table.source}: no margin_ columns")
    return 1e3 * min(window_mean(time, table.real(name), start, stop) for name in names)


def measure_wake(table, final=100e-9, band=0.01):
    time = table.scale("time")
    wake = edge_time(time, table.real("wake"), "rising")
    start, stop = final_window(final, time[-1])

    def settle(name):
        return settling_time(time, table.real(name), wake, start, stop, band)

    def excursion(name):
        return overshoot_pct(time, table.real(name), wake, start, stop)

    settle_main = settle("vg_main")
    settle_aux = settle("vg_aux")
    settle_vcas = settle("vcas")
    settle_vcas_aux = settle("vcas_aux")
    ipa = window_mean(time, table.real("ipa"), start, stop)
    ibias = window_mean(time, table.real("ibias"), start, stop)
    if ipa <= 0 or ibias <= 0:
        raise MeasurementError(
            f"supply currents into the macro are {ipa:.6g} A and {ibias:.6g} A; "
            "a reversed sign is likely")
    margin = least_margin(table, start, stop)
    threshold = window_mean(time, table.real("i_threshold"), start, stop)
    returned = window_mean(time, table.real("i_return"), start, stop)
    sunk = window_mean(time, table.real("i_sink"), start, stop)
    reference = window_mean(time, table.real("i_reference"), start, stop)
    keeper = window_mean(time, table.real("i_keeper"), start, stop)
    if threshold <= 0 or reference <= 0:
        raise MeasurementError(
            f"aux threshold current {threshold:.6g} A and reference current "
            f"{reference:.6g} A must be positive")
    vcas_excursion = excursion("vcas")
    vcas_aux_excursion = excursion("vcas_aux")
    return {
        "settle_ns":               1e9 * max(settle_main, settle_aux),
        "settle_main_ns":          1e9 * settle_main,
        "settle_aux_ns":           1e9 * settle_aux,
        "settle_vcas_ns":          1e9 * settle_vcas,
        "settle_vcas_aux_ns":      1e9 * settle_vcas_aux,
        "settle_cas_ns":           1e9 * max(settle_vcas, settle_vcas_aux),
        "iq_ma":                   1e3 * (ipa + ibias),
        "ipa_ma":                  1e3 * ipa,
        "ibias_ma":                1e3 * ibias,
        "vcas_overshoot_pct":      vcas_excursion,
        "vcas_aux_overshoot_pct":  vcas_aux_excursion,
        "cascode_overshoot_pct":   max(vcas_excursion, vcas_aux_excursion),
        "saturation_margin_mv":    margin,
        "replica_error_pct":       100.0 * (returned - sunk) / threshold,
        "startup_branch_pct":      100.0 * keeper / reference,
    }


def run_wake(folder, options):
    return measure_wake(read_wrdata(folder / "wake.dat"), options.final, options.band)


# -----------------------------------------------------------------------------
# Burst after wake
# -----------------------------------------------------------------------------

def measure_burst(table, burst_start, burst_stop, f0=2.4e9, rload=50.0,
                  band=0.01, final=100e-9):
    time = table.scale("time")
    burst_start = finite_number(burst_start, "burst start")
    burst_stop = finite_number(burst_stop, "burst stop")
    if not burst_start < burst_stop:
        raise MeasurementError("burst stop must follow burst start")

    wake = edge_time(time, table.real("wake"), "rising")
    ready = edge_time(time, table.real("ready"), "rising", after=wake)
    start, stop = final_window(final, burst_start)
    settle = {name: settling_time(time, table.real(name), wake, start, stop, band)
              for name in ("vg_main", "vg_aux", "vcas", "vcas_aux")}
    gates = max(settle["vg_main"], settle["vg_aux"])
    every_line = max(settle.values())

    measured_from = burst_start + (burst_stop - burst_start) / 3
    output = fundamental_phasor(time, table.real("out"), f0, measured_from, burst_stop)
    return {
        "pout_dbm":           dbm(fundamental_power(output, rload)),
        "ready_ns":           1e9 * (ready - wake),
        "settle_ns":          1e9 * gates,
        "ready_slack_ns":     1e9 * (ready - wake - gates),
        "settle_all_ns":      1e9 * every_line,
        "ready_slack_all_ns": 1e9 * (ready - wake - every_line),
    }


def run_burst(folder, options):
    return measure_burst(read_wrdata(folder / "burst.dat"), options.burst_start,
                         options.burst_stop, options.f0, options.rload, options.band)


# -----------------------------------------------------------------------------
# Sub-PA paths
# -----------------------------------------------------------------------------

def path_point(time, table, name, f0, start, stop, rload, rsource):
    source = fundamental_phasor(time, table.real(f"src_{name}"), f0, start, stop)
    output = fundamental_phasor(time, table.real(f"out_{name}"), f0, start, stop)
    drain = fundamental_phasor(time, table.real(f"{name}_d"), f0, start, stop)
    current = fundamental_phasor(time, table.real(f"{name}_id"), f0, start, stop)
    supply = cycle_mean(time, table.real("vpa"), f0, start, stop)
    inside = (time >= start) & (time <= stop)
    gate = table.real(f"{name}_g")[inside]
    middle = table.real(f"{name}_m")[inside]
    pin_dbm = dbm(available_power(abs(source), rsource))
    pout_dbm = dbm(fundamental_power(output, rload))
    return {
        "pin_dbm":    pin_dbm,
        "pout_dbm":   pout_dbm,
        "gain_db":    pout_dbm - pin_dbm,
        "output":     output / source * abs(source),
        "gain":       output / (source / 2),
        "swing_v":    abs(drain),
        "drop_v":     supply - cycle_mean(time, table.real(f"{name}_d"), f0, start, stop),
        "i1_ma":      1e3 * abs(current),
        "idc_ma":     -1e3 * cycle_mean(time, table.real(f"{name}_id"), f0, start, stop),
        "gate_pk_v":  float(np.max(gate)),
        "vgd_pk_v":   float(np.max(middle - gate)),
    }


def combined_dbm(main, aux, through, coupled, rload):
    """Output hybrid sum of the two paths, each referred to its own drive.

    The main enters the through port and the aux the coupled port, and the
    hybrid's own quadrature is cancelled by the input hybrid's, so only the
    difference of the two paths' insertion phases is left.
    """
    through = positive_number(through, "through share")
    coupled = positive_number(coupled, "coupled share")
    if through + coupled > 1 + 1e-9:
        raise MeasurementError("through and coupled shares add up to more than 1")
    amplitude = (math.sqrt(through) * main + math.sqrt(coupled) * aux)
    return np.array([dbm(fundamental_power(value, rload)) for value in amplitude])


def kp_needed(through, coupled, delta_db):
    """Aux to main power ratio at peak that puts 6 dB of back-off at the
    main's back-off drive, for a main delta_db short of its top power there."""
    return (through / coupled) * (2.0 * 10 ** (-delta_db / 20.0) - 1.0) ** 2


def measure_path(table, drive_step_db, f0=2.4e9, step=12e-9, settle=4e-9, rload=50.0,
                 rsource=50.0, backoff_db=6.0, aux_within_db=10.0, through=0.74,
                 coupled=0.19):
    """Both paths on one staircase.

    drive_step_db lists each step's drive in dB below the top, one entry for
    every step of the deck. The phase spread is taken over the steps from
    backoff_db below the top drive up to the top, where the aux delivers no
    less than aux_within_db below the main. Below that the class-C stage adds
    too little to the combined output for its phase to matter. The back-off
    drive is where the two paths, summed by an output hybrid of the given
    shares, give backoff_db below their peak.
    """
    time = table.scale("time")
    below_top = finite_vector(np.asarray(drive_step_db, dtype=float), "drive levels")
    windows = staircase_windows(time, step, settle, below_top.size, table.source)
    points = {name: [path_point(time, table, name, f0, start, stop, rload, rsource)
                     for start, stop in windows]
              for name in ("main", "aux")}

    def series(name, key):
        return np.array([point[key] for point in points[name]])

    figures = {}
    for name in ("main", "aux"):
        pout = series(name, "pout_dbm")
        top = peak_index(pout)
        figures[f"{name}_psat_dbm"] = float(pout[top])
        figures[f"{name}_swing_v"] = points[name][top]["swing_v"]
        figures[f"{name}_choke_drop_v"] = points[name][top]["drop_v"]

    main_pout, aux_pout = series("main", "pout_dbm"), series("aux", "pout_dbm")
    phase = np.angle(series("aux", "output") / series("main", "output"), deg=True)
    upper = (below_top <= backoff_db + 1e-9) & (aux_pout >= main_pout - aux_within_db)
    if not upper.any():
        raise MeasurementError("the aux never comes within "
                               f"{aux_within_db:g} dB of the main between back-off and peak")
    figures["main_phase_pk_deg"] = float(np.angle(points["main"][-1]["output"], deg=True))
    figures["aux_phase_pk_deg"] = float(np.angle(points["aux"][-1]["output"], deg=True))
    figures["phase_spread_deg"] = float(np.max(np.abs(phase[upper])))

    combined = combined_dbm(series("main", "output"), series("aux", "output"),
                            through, coupled, rload)
    main_top = float(main_pout[-1])
    main_backoff = at_backoff(combined, main_pout, backoff_db)
    delta = main_top - main_backoff
    figures["main_gain_ss_db"] = float(series("main", "gain_db")[np.argmax(below_top)])
    figures["main_top_dbm"] = main_top
    figures["main_bo_dbm"] = main_backoff
    figures["main_delta_db"] = delta
    figures["main_gate_pk_v"] = points["main"][-1]["gate_pk_v"]
    figures["main_i1_ma"] = points["main"][-1]["i1_ma"]
    figures["aux_top_dbm"] = float(aux_pout[-1])
    figures["aux_i1_ma"] = points["aux"][-1]["i1_ma"]
    figures["aux_swing_top_v"] = points["aux"][-1]["swing_v"]
    figures["aux_vgd_pk_v"] = float(np.max(series("aux", "vgd_pk_v")))
    figures["aux_idc_bo_ma"] = at_backoff(combined, series("aux", "idc_ma"), backoff_db)
    figures["kp_top"] = 10 ** ((aux_pout[-1] - main_top) / 10.0)
    figures["kp_needed"] = kp_needed(through, coupled, delta)
    figures["pout_top_dbm"] = float(combined[-1])
    return figures


def run_path(folder, options):
    top = options.drive[-1]
    return measure_path(read_wrdata(folder / "path.dat"),
                        [top - level for level in options.drive], options.f0,
                        options.step, options.settle, options.rload, options.rsource,
                        options.backoff, options.aux_within, options.through,
                        options.coupled)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6g}")
    return lines


def whole_number(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is less than 1")
    return value


def add_staircase_options(parser):
    parser.add_argument("--f0",      type=float, default=2.4e9)
    parser.add_argument("--step",    type=float, default=12e-9)
    parser.add_argument("--settle",  type=float, default=4e-9)
    parser.add_argument("--rload",   type=float, default=50.0)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m model.post",
        description="Print bench figures from the wrdata files in SIGNOFF_DIR.")
    benches = parser.add_subparsers(dest="bench", required=True)

    sweep = benches.add_parser("sweep")
    add_staircase_options(sweep)
    sweep.add_argument("--rsource", type=float, default=50.0)
    sweep.add_argument("--steps",   type=whole_number, required=True,
                       help="drive steps of the deck")
    sweep.set_defaults(run=run_sweep)

    smallsignal = benches.add_parser("smallsignal")
    smallsignal.set_defaults(run=run_smallsignal)

    wake = benches.add_parser("wake")
    wake.add_argument("--final", type=float, default=100e-9)
    wake.add_argument("--band",  type=float, default=0.01)
    wake.set_defaults(run=run_wake)

    burst = benches.add_parser("burst")
    burst.add_argument("--f0",          type=float, default=2.4e9)
    burst.add_argument("--burst-start", type=float, required=True)
    burst.add_argument("--burst-stop",  type=float, required=True)
    burst.add_argument("--rload",       type=float, default=50.0)
    burst.add_argument("--band",        type=float, default=0.01)
    burst.set_defaults(run=run_burst)

    path = benches.add_parser("path")
    add_staircase_options(path)
    path.add_argument("--rsource", type=float, default=50.0)
    path.add_argument("--through", type=float, default=0.74)
    path.add_argument("--coupled", type=float, default=0.19)
    path.add_argument("--backoff", type=float, default=6.0)
    path.add_argument("--aux-within", type=float, default=10.0)
    path.add_argument("--drive",   type=float, nargs="+", required=True,
                      help="available power of each step, dBm")
    path.set_defaults(run=run_path)
    return parser


def bench_arguments(config, bench, module):
    """Words after the module's name in a bench's post step or command."""
    try:
        benches = tomllib.loads(read_text(config)).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"cannot read {config}: {error}") from None
    lines = [entry.get("post") or entry.get("command") or ""
             for entry in benches if entry.get("name") == bench]
    if len(lines) != 1:
        raise MeasurementError(f"{config}: {len(lines)} benches named {bench}")
    try:
        words = shlex.split(lines[0])
    except ValueError as error:
        raise MeasurementError(f"{config}: the {bench} bench's step: {error}") from None
    if module not in words:
        raise MeasurementError(f"{config}: the {bench} bench does not run {module}")
    return words[words.index(module) + 1:]


def parsed_options(parser, arguments, config, bench):
    try:
        return parser.parse_args(arguments)
    except SystemExit:
        raise MeasurementError(
            f"{config}: cannot read the {bench} bench's options") from None


def post_options(config, bench):
    """Options of a bench's model.post step in a configuration."""
    arguments = bench_arguments(config, bench, "model.post")
    if arguments[:1] != [bench]:
        raise MeasurementError(f"{config}: the {bench} bench's post step measures "
                               f"{' '.join(arguments[:1]) or 'nothing'}")
    return parsed_options(build_parser(), arguments, config, bench)


def print_figures(label, measure):
    """Print what measure() returns as figures, or its error, and give the
    exit status."""
    try:
        lines = format_figures(measure())
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    options = build_parser().parse_args(argv)
    return print_figures(f"post {options.bench}",
                         lambda: options.run(signoff_dir(), options))


if __name__ == "__main__":
    sys.exit(main())
