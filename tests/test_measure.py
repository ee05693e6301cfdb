# =============================================================================
# test_measure.py : RF and bias measurements against known waveforms
# =============================================================================

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError
from model.post import Table, measure_sweep, read_wrdata

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0    = 2.4e9
OMEGA = 2 * math.pi * F0


# -----------------------------------------------------------------------------
# Synthetic data
# -----------------------------------------------------------------------------

def jittered_time(stop, step, seed, breakpoints=()):
    """Non-uniform time points, about step apart, with the given breakpoints."""
    generator = np.random.default_rng(seed)
    count = int(stop / step) + 1
    time = np.linspace(0.0, stop, count)
    time[1:-1] += generator.uniform(-0.35, 0.35, count - 2) * step
    return np.unique(np.concatenate((time, breakpoints)))


def carrier_time(stop, seed, points_per_period=80):
    return jittered_time(stop, 1 / (F0 * points_per_period), seed)


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does, a complex vector as two columns."""
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(fields):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(folder, *arguments, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "model.post", *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def exponential_settle(time, edge, start, final, tau):
    """start before the edge, then an exponential approach to final."""
    elapsed = np.clip(time - edge, 0.0, None)
    return final + (start - final) * np.exp(-elapsed / tau)


def logic_edge(time, center, high=1.8, width=1e-9, falling_at=None):
    level = np.interp(time, [center - width / 2, center + width / 2], [0.0, high])
    if falling_at is not None:
        level = level - np.interp(time, [falling_at - width / 2, falling_at + width / 2],
                                  [0.0, high])
    return level


# -----------------------------------------------------------------------------
# Whole cycles and fundamental
# -----------------------------------------------------------------------------

def test_whole_cycles_end_at_stop():
    start, stop, count = measure.whole_cycles(F0, 0.0, 10.5 / F0)
    assert count == 10
    assert start == pytest.approx(0.5 / F0, rel=1e-9)
    assert stop == pytest.approx(10.5 / F0, rel=1e-12)


def test_whole_cycles_keep_exact_span():
    assert measure.whole_cycles(F0, 4e-9, 12e-9)[2] == 19
    assert measure.whole_cycles(F0, 0.0, 19 / F0)[2] == 19


def test_whole_cycles_need_one_period():
    with pytest.raises(MeasurementError):
        measure.whole_cycles(F0, 0.0, 0.9 / F0)


def test_phasor_is_amplitude_and_phase():
    time = carrier_time(10e-9, seed=1)
    voltage = (0.3 + 1.7 * np.cos(OMEGA * time + math.radians(40))
               + 0.5 * np.cos(2 * OMEGA * time)
               + 0.2 * np.cos(3 * OMEGA * time + 0.2))
    phasor = measure.fundamental_phasor(time, voltage, F0, 1.1e-9, 9.7e-9)
    assert abs(phasor) == pytest.approx(1.7, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(40.0, abs=0.1)


def test_phasor_uses_only_the_window():
    time = carrier_time(10e-9, seed=2)
    amplitude = np.where(time < 5e-9, 1.0, 2.0)
    voltage = amplitude * np.cos(OMEGA * time)
    assert abs(measure.fundamental_phasor(time, voltage, F0, 5e-9, 10e-9)) == \
        pytest.approx(2.0, rel=1e-3)
    assert abs(measure.fundamental_phasor(time, voltage, F0, 0.0, 4.9e-9)) == \
        pytest.approx(1.0, rel=1e-3)


def test_phasor_rejects_coarse_grid():
    time = carrier_time(5e-9, seed=3)
    with pytest.raises(MeasurementError):
        measure.fundamental_phasor(time, np.cos(OMEGA * time), F0, 0, 5e-9,
                                   points_per_period=32)


def test_power_from_amplitude():
    assert measure.fundamental_power(2.0 + 0j, 50) == pytest.approx(0.04, rel=1e-12)
    assert measure.fundamental_power(2.0j, 50) == pytest.approx(0.04, rel=1e-12)


def test_available_power():
    assert measure.available_power(2.0, 50) == pytest.approx(0.01, rel=1e-12)
    assert measure.dbm(measure.available_power(2.0, 50)) == pytest.approx(10.0, abs=1e-9)


def test_dbm():
    assert measure.dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbm(0.1) == pytest.approx(20.0, abs=1e-12)
    for power in (0.0, -1e-3, float("nan")):
        with pytest.raises(MeasurementError):
            measure.dbm(power)


def test_dc_power_includes_ripple_product():
    time = carrier_time(6e-9, seed=4)
    voltage = 3.0 + 0.2 * np.cos(OMEGA * time)
    current = 0.01 + 0.004 * np.cos(OMEGA * time + math.radians(60))
    expected = 3.0 * 0.01 + 0.2 * 0.004 / 2 * math.cos(math.radians(60))
    assert measure.dc_power(time, voltage, current, F0, 0.5e-9, 6e-9) == \
        pytest.approx(expected, rel=1e-4)


def test_cycle_mean():
    time = carrier_time(6e-9, seed=5)
    current = 2e-3 + 1e-3 * np.cos(OMEGA * time)
    assert measure.cycle_mean(time, current, F0, 0.3e-9, 6e-9) == \
        pytest.approx(2e-3, rel=1e-4)


def test_drain_efficiency():
    assert measure.drain_efficiency_pct(0.02, 0.08) == pytest.approx(25.0)


@pytest.mark.parametrize("pdc", [0.0, -0.08])
def test_drain_efficiency_rejects_reversed_current(pdc):
    with pytest.raises(MeasurementError):
        measure.drain_efficiency_pct(0.02, pdc)


# -----------------------------------------------------------------------------
# Real ngspice data
# -----------------------------------------------------------------------------

def test_reader_on_transient_data():
    table = read_wrdata(CASES / "sine_tran.dat")
    time = table.scale("time")
    source = measure.fundamental_phasor(time, table.real("V(SRC)"), F0, 0, time[-1])
    output = measure.fundamental_phasor(time, table.real("v(out)"), F0, 0, time[-1])
    assert abs(source) == pytest.approx(1.0, rel=3e-3)
    assert math.degrees(np.angle(source)) == pytest.approx(-60.0, abs=0.1)
    assert measure.fundamental_power(output, 50) == pytest.approx(2.5e-3, rel=6e-3)
    assert measure.dc_power(time, table.real("v(src)"), table.real("isrc"), F0, 0,
                            time[-1]) == pytest.approx(7.5e-3, rel=3e-3)


def series_rc_sparameters(frequency):
    impedance, admittance, z0 = 25.0, 2j * np.pi * frequency * 1e-12, 50.0
    a, b, c, d = 1 + impedance * admittance, impedance, admittance, 1.0
    denominator = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / denominator, 2 / denominator,
            2 / denominator, (-a + b / z0 - c * z0 + d) / denominator)


def test_reader_on_sparameter_data():
    table = read_wrdata(CASES / "series_rc_sparam.dat")
    frequency = table.scale("frequency")
    assert list(frequency) == [1e9, 1.5e9, 2e9]
    expected = series_rc_sparameters(frequency)
    for name, values in zip(("S_1_1", "s_1_2", "S_2_1", "s_2_2"), expected):
        assert np.allclose(table.complex(name), values, atol=1e-7)

    # A shunt C at port 2 resonates with a lossless inductive load into an
    # open circuit, so this passive two-port sits exactly on mu = 1.
    mu = measure.stability_mu(*(table.complex(name)
                                for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")))
    assert mu == pytest.approx(np.ones(3), abs=1e-6)


def test_reader_complex_and_real_are_kept_apart():
    table = read_wrdata(CASES / "series_rc_sparam.dat")
    with pytest.raises(MeasurementError):
        table.real("S_2_1")
    with pytest.raises(MeasurementError):
        table.complex("frequency")
    with pytest.raises(MeasurementError):
        table.real("S_3_1")
    with pytest.raises(MeasurementError):
        table.scale("time")


# -----------------------------------------------------------------------------
# Garbled files
# -----------------------------------------------------------------------------

GOOD_HEADER = " time v(a) i(b)\n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD_HEADER,
    GOOD_HEADER + " 0.0 1.0\n",
    GOOD_HEADER + " 0.0 1.0 2.0 3.0\n",
    GOOD_HEADER + " 0.0 1.0 abc\n",
    GOOD_HEADER + " 0.0 nan 2.0\n",
    GOOD_HEADER + " 0.0 1.0 inf\n",
    " time v(a) i(b) v(a)\n 0 1 2 3\n",
    " frequency s s s\n 1 2 3 4\n",
])
def test_reader_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0]),
    ([0.0, float("inf"), 2.0], [1.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 2.0]),
])
def test_samples_reject_bad_input(time, values):
    with pytest.raises(MeasurementError):
        measure.samples(time, values)


@pytest.mark.parametrize("window", [(-1e-9, 3e-9), (2e-9, 6e-9), (3e-9, 3e-9)])
def test_window_outside_data_raises(window):
    time = carrier_time(5e-9, seed=6)
    with pytest.raises(MeasurementError):
        measure.fundamental_phasor(time, np.cos(OMEGA * time), F0, *window)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, np.cos(OMEGA * time), *window)


# -----------------------------------------------------------------------------
# Sweep peak and back-off
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [
    ([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_peak_index(values, index):
    assert measure.peak_index(values) == index


def test_backoff_interpolates_in_db():
    pout = [0, 4, 8, 10, 13, 15, 16.5, 17]
    efficiency = [1, 5, 20, 25, 31, 40, 56, 55]
    assert measure.at_backoff(pout, efficiency) == pytest.approx(27.0)
    assert measure.at_backoff(pout, pout) == pytest.approx(11.0)


def test_backoff_uses_the_rising_part():
    values = [10, 20, 30, 40, 50, 60]
    assert measure.at_backoff([2, 5, 8, 12, 11.5, 11], values) == pytest.approx(70 / 3)
    assert measure.at_backoff([2, 5, 8, 12, 4, 7], values) == pytest.approx(70 / 3)


@pytest.mark.parametrize("pout, values", [
    ([10, 12, 14], [1, 2, 3]),
    ([14, 12, 2], [1, 2, 3]),
    ([5], [1]),
    ([], []),
    ([0, 4, 8, 12], [1, 2, 3]),
    ([0, 4, float("nan"), 12], [1, 2, 3, 4]),
])
def test_backoff_without_bracket_raises(pout, values):
    with pytest.raises(MeasurementError):
        measure.at_backoff(pout, values)


# -----------------------------------------------------------------------------
# Two-port figures
# -----------------------------------------------------------------------------

def test_gain_and_return_loss():
    assert measure.gain_db(2.0)[0] == pytest.approx(20 * math.log10(2))
    assert measure.gain_db(-2.0j)[0] == pytest.approx(20 * math.log10(2))
    assert measure.return_loss_db(0.1 + 0j)[0] == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        measure.gain_db(0.0)


def test_mu_of_unilateral_amplifier_is_one_over_s22():
    assert measure.stability_mu(0.5, 0, 3.0, 0.25j)[0] == pytest.approx(4.0)
    assert measure.stability_mu(0.25j, 0, 3.0, 0.5)[0] == pytest.approx(2.0)


def test_mu_of_matched_feedback():
    assert measure.stability_mu(0, 0.5, 0.5, 0)[0] == pytest.approx(4.0)
    assert measure.stability_mu(0, 0.5, 4.0, 0)[0] == pytest.approx(0.5)
    assert measure.stability_mu(0, 4.0, 0.5, 0)[0] == pytest.approx(0.5)


def test_mu_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.stability_mu([0.1, 0.2], [0], [1, 1], [0.1, 0.1])
    with pytest.raises(MeasurementError):
        measure.stability_mu(float("nan"), 0, 1, 0.1)


# -----------------------------------------------------------------------------
# Edges, settling and averages
# -----------------------------------------------------------------------------

def test_edge_rising_and_falling():
    time = jittered_time(800e-9, 1e-9, seed=7,
                         breakpoints=[99.5e-9, 100.5e-9, 499.5e-9, 500.5e-9])
    pulse = logic_edge(time, 100e-9, falling_at=500e-9)
    assert measure.edge_time(time, pulse, "rising") == pytest.approx(100e-9, abs=1e-12)
    assert measure.edge_time(time, pulse, "falling") == pytest.approx(500e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        measure.edge_time(time, pulse, "rising", after=200e-9)
    with pytest.raises(MeasurementError):
        measure.edge_time(time, np.full(time.size, 1.8), "rising")
    with pytest.raises(MeasurementError):
        measure.edge_time(time, pulse, "up")


def test_settling_of_rising_and_falling_exponentials():
    time = jittered_time(1.5e-6, 1e-9, seed=8)
    edge, tau = 100e-9, 50e-9
    rising = exponential_settle(time, edge, 0.0, 0.6, tau)
    falling = exponential_settle(time, edge, 1.8, 0.6, tau)
    final = (1.4e-6, 1.5e-6)
    assert measure.settling_time(time, rising, edge, *final) == \
        pytest.approx(tau * math.log(100), abs=0.05e-9)
    assert measure.settling_time(time, falling, edge, *final) == \
        pytest.approx(tau * math.log(200), abs=0.05e-9)
    assert measure.settling_time(time, rising, edge, *final, band=0.05) == \
        pytest.approx(tau * math.log(20), abs=0.05e-9)


def test_settling_ignores_samples_after_the_final_window():
    time = jittered_time(1.5e-6, 1e-9, seed=9, breakpoints=[1.3e-6])
    edge, tau = 100e-9, 40e-9
    signal = exponential_settle(time, edge, 0.0, 0.5, tau)
    signal = signal + np.where(time > 1.3e-6, 0.05, 0.0)
    assert measure.settling_time(time, signal, edge, 1.2e-6, 1.3e-6) == \
        pytest.approx(tau * math.log(100), abs=0.05e-9)


def test_settling_fails_when_never_settled():
    time = jittered_time(1.5e-6, 1e-9, seed=10)
    ramp = 0.1 + 0.5 * time / 1.5e-6
    with pytest.raises(MeasurementError):
        measure.settling_time(time, ramp, 100e-9, 1.4e-6, 1.5e-6)


@pytest.mark.parametrize("reference, final", [
    (1.45e-6, (1.4e-6, 1.5e-6)),
    (-1e-9, (1.4e-6, 1.5e-6)),
    (100e-9, (1.4e-6, 1.6e-6)),
])
def test_settling_rejects_bad_windows(reference, final):
    time = jittered_time(1.5e-6, 1e-9, seed=11)
    signal = exponential_settle(time, 100e-9, 0.0, 0.6, 50e-9)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, signal, reference, *final)


def test_settling_to_zero_raises():
    time = jittered_time(1.5e-6, 1e-9, seed=12)
    signal = np.clip(1.0 - (time - 100e-9) / 10e-9, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, signal, 100e-9, 1.4e-6, 1.5e-6)


def test_window_mean_of_ramp():
    time = jittered_time(1e-6, 7e-9, seed=13)
    current = 1e-3 + 1e-3 * time / 1e-6
    assert measure.window_mean(time, current, 0.2e-6, 0.7e-6) == \
        pytest.approx(1.45e-3, rel=1e-9)
    assert measure.window_mean(time, -current, 0.2e-6, 0.7e-6) == \
        pytest.approx(-1.45e-3, rel=1e-9)


@pytest.mark.parametrize("gate, drain, source, expected", [
    ([0.5, 1.9, 0.2], [0.1, -0.3, 1.0], [0.0, 0.0, 0.0], 2.2),
    ([0.5, 0.5], [2.1, 0.3], [0.0, 0.0], 2.1),
    ([2.0, 1.0], [0.5, 1.2], [0.0, 0.0], 2.0),
    ([-1.0], [1.5], [0.0], 2.5),
    ([1.3], [1.0], [-1.2], 2.5),
    ([1.5], [3.7], [1.1], 2.6),
    ([1.5, 1.2], [2.0, 1.9], [0.3, -0.6], 2.5),
])
def test_thin_oxide_vmax(gate, drain, source, expected):
    assert measure.thin_oxide_vmax(gate, drain, source) == pytest.approx(expected)


@pytest.mark.parametrize("gate, drain, source", [
    ([1.0, 1.0], [2.0, 2.0], [0.0]),
    ([1.0], [2.0], []),
    ([1.0], [float("nan")], [0.0]),
])
def test_thin_oxide_vmax_rejects_bad_input(gate, drain, source):
    with pytest.raises(MeasurementError):
        measure.thin_oxide_vmax(gate, drain, source)


# -----------------------------------------------------------------------------
# Sweep bench
# -----------------------------------------------------------------------------

SWEEP_PIN    = [-20, -10, -4, -2, 1, 4, 8, 12]
SWEEP_POUT   = [-10, 0, 8, 10, 13, 15, 16.5, 17]
SWEEP_DE     = [1, 5, 20, 25, 31, 40, 56, 55]
SWEEP_IAUX   = [0.05, 0.05, 0.1, 0.3, 0.9, 3.0, 8.0, 12.0]
SWEEP_PHASE  = [-5, -5, -6, -8, -10, -14, -20, -25]
SWEEP_STEP   = 12e-9
SWEEP_SETTLE = 4e-9
SWEEP_STEPS  = str(len(SWEEP_PIN))
SWEEP_SHIFT  = 0.31


def sweep_columns(seed=20, main_swing=0.35, aux_swing=0.9, extra_steps=0):
    """A staircase PA whose per-step figures are the SWEEP_ lists.

    During the settle part of each step, the output, supply current and
    class-C shift keep wrong values, so a measurement that includes it will
    miss. extra_steps repeats the last step.
    """
    time = carrier_time(SWEEP_STEP * (len(SWEEP_PIN) + extra_steps), seed)
    step = np.minimum((time / SWEEP_STEP).astype(int), len(SWEEP_PIN) - 1)
    settling = time - step * SWEEP_STEP < SWEEP_SETTLE
    phase = OMEGA * time

    pin = 1e-3 * 10 ** (np.array(SWEEP_PIN) / 10)
    pout = 1e-3 * 10 ** (np.array(SWEEP_POUT) / 10)
    pdc = pout / (np.array(SWEEP_DE) / 100)
    source = np.sqrt(8 * 50 * pin)
    output = np.sqrt(2 * 50 * pout)

    ripple = -0.02 * 0.01 / 2 * math.cos(0.3)
    quiescent = (pdc - ripple) / 3.0
    out_amplitude = np.where(settling, 1.5 * output[np.maximum(step - 1, 0)], output[step])
    drain_current = np.where(settling, 2.0, 1.0) * quiescent[step]
    angle = np.radians(np.array(SWEEP_PHASE))[step]

    # The shift is SWEEP_SHIFT on the first step only, after its settle part.
    shift = np.where(step == 0, np.where(settling, 0.5, SWEEP_SHIFT), 0.25)
    ishift = 0.33 + 0.02 * step + 0.2 * np.cos(phase)
    zero = np.zeros(time.size)

    return {
        "time":   time,
        "src":    source[step] * np.cos(phase),
        "out":    out_amplitude * (np.cos(phase + angle) + 0.1 * np.cos(2 * phase)),
        "vpa":    3.0 - 0.02 * np.cos(phase + 0.3),
        "ipa":    drain_current + 0.01 * np.cos(phase),
        "iaux":   1e-3 * np.array(SWEEP_IAUX)[step] + 2e-3 * np.cos(phase),
        "ithr":   ishift + shift + 0.01 * np.cos(phase + 1.0),
        "ishift": ishift,
        "tox_main_cs_g": 0.45 + 0.3 * np.cos(phase),
        "tox_main_cs_d": 1.4 - main_swing * np.cos(phase),
        "tox_main_cs_s": zero,
        "tox_aux_cs_g":  0.2 + 0.5 * np.cos(phase),
        "tox_aux_cs_d":  1.0 - aux_swing * np.cos(phase),
        "tox_aux_cs_s":  zero,
    }


def cut(columns, stop):
    keep = columns["time"] <= stop
    return {name: values[keep] for name, values in columns.items()}


SWEEP_EXPECTED = {
    "psat_dbm":    (17.0, 0.01),
    "de_peak_pct": (56.0, 0.1),
    "de_bo_pct":   (27.0, 0.05),
    "de_ratio":    (27.0 / 56.0, 0.002),
    "pout_bo_dbm": (11.0, 0.01),
    "pin_bo_dbm":  (-1.0, 0.01),
    "iaux_bo_ma":  (0.5, 0.002),
    "gain_bo_db":  (12.0, 0.01),
    "gain_ss_db":  (10.0, 0.01),
    "gain_peak_db": (5.0, 0.01),
    "pae_peak_pct": (55.0 * (1 - 10 ** -0.5), 0.1),
    "ampm_deg":    (20.0, 0.2),
    "vmax_thin_v": (2.2, 0.005),
    "shift_v":     (SWEEP_SHIFT, 1e-3),
}


def test_sweep_end_to_end(tmp_path):
    write_wrdata(tmp_path / "sweep.dat", sweep_columns())
    figures = figures_of(run_post(tmp_path, "sweep", "--steps", SWEEP_STEPS))
    assert set(figures) == set(SWEEP_EXPECTED)
    for name, (value, tolerance) in SWEEP_EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert figures["pout_bo_dbm"] == pytest.approx(figures["psat_dbm"] - 6, abs=1e-4)

    with open(tmp_path / "sweep_table.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(SWEEP_PIN)
    for row, pin, pout, de, iaux, phase in zip(rows, SWEEP_PIN, SWEEP_POUT, SWEEP_DE,
                                               SWEEP_IAUX, SWEEP_PHASE):
        assert float(row["pin_dbm"]) == pytest.approx(pin, abs=0.01)
        assert float(row["pout_dbm"]) == pytest.approx(pout, abs=0.01)
        assert float(row["gain_db"]) == pytest.approx(pout - pin, abs=0.01)
        assert float(row["de_pct"]) == pytest.approx(de, rel=2e-3)
        assert float(row["pdc_mw"]) == pytest.approx(10 ** (pout / 10) / (de / 100),
                                                     rel=2e-3)
        assert float(row["iaux_ma"]) == pytest.approx(iaux, abs=2e-3)
        assert float(row["phase_deg"]) == pytest.approx(phase, abs=0.2)


def test_sweep_shift_keeps_its_sign():
    columns = sweep_columns(seed=24)
    columns["ithr"], columns["ishift"] = columns["ishift"], columns["ithr"]
    figures, _ = measure_sweep(Table("synthetic", columns), len(SWEEP_PIN))
    assert figures["shift_v"] == pytest.approx(-SWEEP_SHIFT, abs=1e-3)


@pytest.mark.parametrize("main_swing, aux_swing, expected", [
    (0.35, 0.9, 2.2),
    (1.0, 0.5, 2.4),
])
def test_sweep_thin_oxide_peak_in_either_device(main_swing, aux_swing, expected):
    columns = sweep_columns(seed=21, main_swing=main_swing, aux_swing=aux_swing)
    figures, _ = measure_sweep(Table("synthetic", columns), len(SWEEP_PIN))
    assert figures["vmax_thin_v"] == pytest.approx(expected, abs=0.005)


# A third device whose source is off ground: its Vgs (first) or its Vds
# (second) is the worst, and neither is its gate or drain voltage to ground.
@pytest.mark.parametrize("gate, drain, source, expected", [
    (1.3, 1.0, -1.2, 2.5),
    (1.5, 3.7, 1.1, 2.6),
])
def test_sweep_thin_oxide_counts_every_device_from_its_source(gate, drain, source, expected):
    columns = sweep_columns(seed=23)
    ripple = 0.1 * np.cos(OMEGA * columns["time"])
    columns["tox_stack_g"] = gate + ripple
    columns["tox_stack_d"] = drain + ripple
    columns["tox_stack_s"] = source + ripple
    figures, _ = measure_sweep(Table("synthetic", columns), len(SWEEP_PIN))
    assert figures["vmax_thin_v"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    (["tox_aux_cs_s"], "tox_aux_cs_s"),
    (["tox_main_cs_g", "tox_main_cs_d"], "tox_main_cs_d"),
    (["tox_main_cs_g", "tox_main_cs_d", "tox_main_cs_s",
      "tox_aux_cs_g", "tox_aux_cs_d", "tox_aux_cs_s"], "no thin-oxide device"),
    ("tox_main_cs_b", "tox_main_cs_b"),
    (["ithr"], "ithr"),
    (["ishift"], "ishift"),
])
def test_sweep_without_every_terminal_fails(tmp_path, damage, message):
    columns = sweep_columns(seed=25)
    if isinstance(damage, str):
        columns[damage] = columns["tox_main_cs_s"]
    else:
        for name in damage:
            del columns[name]
    write_wrdata(tmp_path / "sweep.dat", columns)
    result = run_post(tmp_path, "sweep", "--steps", SWEEP_STEPS)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def refused_sweep(tmp_path, seed, stop_steps, extra_steps, steps):
    """A sweep cut at stop_steps (or holding extra steps), run against a step count."""
    columns = sweep_columns(seed=seed, extra_steps=extra_steps)
    if stop_steps is not None:
        columns = cut(columns, stop_steps * SWEEP_STEP)
    write_wrdata(tmp_path / "sweep.dat", columns)
    result = run_post(tmp_path, "sweep", "--steps", str(steps))
    assert result.returncode == 1
    assert result.stdout == ""
    return columns, result


# The deck asks for 8 steps. A run cut anywhere inside the last step, data
# holding a ninth step, or a count that differs from the data all fail.
@pytest.mark.parametrize("stop_steps, extra_steps, steps, found", [
    (7.5, 0, 8, 7),
    (7.99, 0, 8, 7),
    (None, 0, 9, 8),
    (None, 0, 7, 8),
    (None, 1, 8, 9),
])
def test_sweep_refuses_a_run_of_another_length(tmp_path, stop_steps, extra_steps,
                                               steps, found):
    columns, result = refused_sweep(tmp_path, 22, stop_steps, extra_steps, steps)
    assert f"{found} whole steps" in result.stderr
    assert f"asks for {steps}" in result.stderr
    assert not (tmp_path / "sweep_table.csv").exists()

    with pytest.raises(MeasurementError, match=f"{found} whole steps"):
        measure_sweep(Table("synthetic", columns), steps)


# The refusal names the absent steps, counted from 0 as the deck's p0 to p7,
# and the time from which they are absent.
@pytest.mark.parametrize("stop_steps, extra_steps, steps, named", [
    (7.5, 0, 8, "drive step 7 of 0 to 7 (from 8.4e-08 s on) is missing"),
    (6.2, 0, 8, "drive steps 6 and 7 of 0 to 7 (from 7.2e-08 s on) are missing"),
    (3.4, 0, 8, "drive steps 3 to 7 of 0 to 7 (from 3.6e-08 s on) are missing"),
    (None, 0, 12, "drive steps 8 to 11 of 0 to 11 (from 9.6e-08 s on) are missing"),
    (None, 0, 7, "more steps than that, drive step 7 counted from 0"),
    (None, 2, 8, "more steps than that, drive steps 8 and 9 counted from 0"),
])
def test_sweep_refusal_names_the_missing_steps(tmp_path, stop_steps, extra_steps, steps,
                                               named):
    columns, result = refused_sweep(tmp_path, 26, stop_steps, extra_steps, steps)
    assert named in result.stderr
    with pytest.raises(MeasurementError, match=re.escape(named)):
        measure_sweep(Table("synthetic", columns), steps)


@pytest.mark.parametrize("steps", [[], ["--steps", "0"], ["--steps", "eight"],
                                   ["--steps", "7.5"]])
def test_sweep_needs_a_whole_step_count(tmp_path, steps):
    write_wrdata(tmp_path / "sweep.dat", sweep_columns())
    result = run_post(tmp_path, "sweep", *steps)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--steps" in result.stderr


def test_sweep_with_reversed_supply_current_fails(tmp_path):
    columns = sweep_columns()
    columns["ipa"] = -columns["ipa"]
    write_wrdata(tmp_path / "sweep.dat", columns)
    result = run_post(tmp_path, "sweep", "--steps", SWEEP_STEPS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "DC supply power" in result.stderr


@pytest.mark.parametrize("damage", ["missing_column", "nan", "empty", "no_file",
                                    "short", "no_dir"])
def test_sweep_with_bad_input_fails(tmp_path, damage):
    columns = sweep_columns()
    if damage == "missing_column":
        del columns["iaux"]
    if damage == "nan":
        columns["out"][500] = np.nan
    if damage == "short":
        keep = columns["time"] < 0.9 * SWEEP_STEP
        columns = {name: values[keep] for name, values in columns.items()}
    write_wrdata(tmp_path / "sweep.dat", columns)
    if damage == "empty":
        (tmp_path / "sweep.dat").write_text("")
    if damage == "no_file":
        (tmp_path / "sweep.dat").unlink()
    result = run_post(None if damage == "no_dir" else tmp_path, "sweep", "--steps", SWEEP_STEPS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


# -----------------------------------------------------------------------------
# Small-signal bench
# -----------------------------------------------------------------------------

BAND_FREQUENCY = [2.25e9, 2.3e9, 2.35e9, 2.4e9, 2.45e9, 2.5e9]
BAND_GAIN_DB   = [3.0, 9.0, 8.2, 8.5, 7.4, 8.0]
BAND_S11_DB    = [-5.0, -12.0, -14.0, -11.5, -13.0, -15.0]
BAND_S22       = [0.1, 0.3, 0.5, 0.4, 0.2, 0.25]
WIDE_FREQUENCY = [10e6, 1e9, 20e9]


def smallsignal_files(folder, wide_loop):
    """Unilateral in band (mu = 1/|S22|), matched with feedback over the wide span."""
    count = len(BAND_FREQUENCY)
    phase = np.exp(1j * np.linspace(0.1, 1.0, count))
    write_wrdata(folder / "band.dat", {
        "frequency": np.array(BAND_FREQUENCY),
        "S_1_1": 10 ** (np.array(BAND_S11_DB) / 20) * phase,
        "S_2_1": 10 ** (np.array(BAND_GAIN_DB) / 20) * phase.conj(),
        "S_1_2": np.zeros(count, dtype=complex),
        "S_2_2": np.array(BAND_S22) * 1j,
    })
    zero = np.zeros(len(WIDE_FREQUENCY), dtype=complex)
    write_wrdata(folder / "wide.dat", {
        "frequency": np.array(WIDE_FREQUENCY),
        "S_1_1": zero,
        "S_2_1": np.array(wide_loop) / 0.1 + 0j,
        "S_1_2": zero + 0.1,
        "S_2_2": zero,
    })


@pytest.mark.parametrize("wide_loop, mu_min", [
    ([0.2, 0.4, 0.25], 2.0),
    ([0.2, 0.8, 0.25], 1.25),
])
def test_smallsignal_end_to_end(tmp_path, wide_loop, mu_min):
    smallsignal_files(tmp_path, wide_loop)
    figures = figures_of(run_post(tmp_path, "smallsignal"))
    assert figures["gain_min_db"] == pytest.approx(7.4, abs=1e-5)
    assert figures["gain_max_db"] == pytest.approx(9.0, abs=1e-5)
    assert figures["irl_min_db"] == pytest.approx(11.5, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(mu_min, rel=1e-5)


def test_smallsignal_needs_the_whole_band(tmp_path):
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    table = read_wrdata(tmp_path / "band.dat")
    keep = table.real("frequency") < 2.45e9
    write_wrdata(tmp_path / "band.dat",
                 {name: values[keep] for name, values in table.columns.items()})
    result = run_post(tmp_path, "smallsignal")
    assert result.returncode != 0
    assert "does not cover" in result.stderr


def test_smallsignal_needs_complex_columns(tmp_path):
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    table = read_wrdata(tmp_path / "wide.dat")
    columns = dict(table.columns)
    columns["s_2_1"] = np.abs(columns["s_2_1"])
    write_wrdata(tmp_path / "wide.dat", columns)
    assert run_post(tmp_path, "smallsignal").returncode != 0
    (tmp_path / "wide.dat").unlink()
    assert run_post(tmp_path, "smallsignal").returncode != 0


# Unilateral, so mu = 1 / |S22| whatever S21 is: gain and mu are set apart.
# The band file holds its least mu, 2.0, at 2.35 GHz, where it has gain.
WORK_FREQUENCY = [10e6, 0.1e9, 0.3e9, 1e9,  4e9,  6e9,  10e9,  15e9,  20e9]
WORK_GAIN_DB   = [-60,  -30,   -15,   2.0,  5.0,  -5.0, -19.5, -20.5, -45]
WORK_MU        = [1.02, 1.1,   1.8,   1.6,  1.25, 1.7,  1.9,   1.05,  1.01]


def write_wide(folder, frequency=WORK_FREQUENCY, gain_db=WORK_GAIN_DB, mu=WORK_MU):
    zero = np.zeros(len(frequency), dtype=complex)
    write_wrdata(folder / "wide.dat", {
        "frequency": np.array(frequency),
        "S_1_1": zero + 0.3,
        "S_2_1": 10 ** (np.array(gain_db) / 20) * np.exp(0.4j),
        "S_1_2": zero,
        "S_2_2": 1j / np.array(mu),
    })


def test_smallsignal_working_margin_where_there_is_gain(tmp_path):
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    write_wide(tmp_path)
    figures = figures_of(run_post(tmp_path, "smallsignal"))
    assert figures["mu_min"] == pytest.approx(1.01, rel=1e-5)
    assert figures["mu_work_min"] == pytest.approx(1.25, rel=1e-5)
    assert figures["mu_work_freq_ghz"] == pytest.approx(4.0, rel=1e-6)


# Each case puts a dip in the gain region (counted) or outside it (ignored):
# -19.5 dB counts and -20.5 dB does not, which a floor of -10 or -40 dB, or
# one read as 10 log |S21|, would get wrong.
@pytest.mark.parametrize("where, gain_db, dip, expected, at_ghz", [
    (10e9,  -19.5, 1.15, 1.15, 10.0),
    (15e9,  -20.5, 1.15, 1.25, 4.0),
    (0.3e9, -15.0, 1.2,  1.2,  0.3),
    (0.1e9, -30.0, 1.0,  1.25, 4.0),
    (20e9,  -45.0, 0.9,  1.25, 4.0),
])
def test_smallsignal_working_margin_follows_the_gain_floor(tmp_path, where, gain_db, dip,
                                                           expected, at_ghz):
    index = WORK_FREQUENCY.index(where)
    gain, mu = list(WORK_GAIN_DB), list(WORK_MU)
    gain[index], mu[index] = gain_db, dip
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    write_wide(tmp_path, gain_db=gain, mu=mu)
    figures = figures_of(run_post(tmp_path, "smallsignal"))
    assert figures["mu_work_min"] == pytest.approx(expected, rel=1e-5)
    assert figures["mu_work_freq_ghz"] == pytest.approx(at_ghz, rel=1e-6)
    assert figures["mu_min"] == pytest.approx(min(mu + [2.0]), rel=1e-5)


@pytest.mark.parametrize("low_dip, high_dip, expected, where", [
    (1.3, 1.4, 1.3, 1.0),
    (1.4, 1.3, 1.3, 6.0),
])
def test_smallsignal_working_margin_takes_the_deeper_dip(tmp_path, low_dip, high_dip,
                                                         expected, where):
    mu = list(WORK_MU)
    mu[WORK_FREQUENCY.index(1e9)] = low_dip
    mu[WORK_FREQUENCY.index(4e9)] = 1.9
    mu[WORK_FREQUENCY.index(6e9)] = high_dip
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    write_wide(tmp_path, mu=mu)
    figures = figures_of(run_post(tmp_path, "smallsignal"))
    assert figures["mu_work_min"] == pytest.approx(expected, rel=1e-5)
    assert figures["mu_work_freq_ghz"] == pytest.approx(where, rel=1e-6)


def test_smallsignal_working_margin_from_the_band_file(tmp_path):
    mu = [3.0 if gain > -20 else value for gain, value in zip(WORK_GAIN_DB, WORK_MU)]
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    write_wide(tmp_path, mu=mu)
    figures = figures_of(run_post(tmp_path, "smallsignal"))
    assert figures["mu_work_min"] == pytest.approx(2.0, rel=1e-5)
    assert figures["mu_work_freq_ghz"] == pytest.approx(2.35, rel=1e-6)


def test_smallsignal_without_gain_anywhere_fails(tmp_path):
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    band = read_wrdata(tmp_path / "band.dat")
    columns = dict(band.columns)
    columns["s_2_1"] = columns["s_2_1"] * 10 ** (-30 / 20)
    write_wrdata(tmp_path / "band.dat", columns)
    write_wide(tmp_path, gain_db=[min(gain, -20.5) for gain in WORK_GAIN_DB])
    result = run_post(tmp_path, "smallsignal")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "above -20 dB at no frequency" in result.stderr


def test_smallsignal_sweep_short_of_the_wide_span_fails(tmp_path):
    keep = [index for index, frequency in enumerate(WORK_FREQUENCY) if frequency < 16e9]
    smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    write_wide(tmp_path, [WORK_FREQUENCY[index] for index in keep],
               [WORK_GAIN_DB[index] for index in keep], [WORK_MU[index] for index in keep])
    result = run_post(tmp_path, "smallsignal")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover" in result.stderr


# -----------------------------------------------------------------------------
# Wake bench
# -----------------------------------------------------------------------------

WAKE_EDGE = 100e-9


def wake_columns(tau_main, tau_aux, tau_vcas=30e-9, tau_vcas_aux=50e-9, seed=30):
    time = jittered_time(1.5e-6, 1e-9, seed,
                         breakpoints=[WAKE_EDGE - 0.5e-9, WAKE_EDGE + 0.5e-9])
    enabled = exponential_settle(time, WAKE_EDGE, 0.0, 1.0, 20e-9)
    return {
        "time":    time,
        "wake":    logic_edge(time, WAKE_EDGE),
        "vg_main": exponential_settle(time, WAKE_EDGE, 0.0, 0.55, tau_main),
        "vg_aux":  exponential_settle(time, WAKE_EDGE, 0.0, 0.35, tau_aux),
        "vcas":    exponential_settle(time, WAKE_EDGE, 0.0, 1.2, tau_vcas),
        "vcas_aux": exponential_settle(time, WAKE_EDGE, 0.0, 1.5, tau_vcas_aux),
        "ipa":     5e-3 * enabled,
        "ibias":   0.6e-3 * enabled,
        "margin_bias_m10": 0.25 - 0.1 * enabled,
        "margin_bias_m25": 0.30 - 0.12 * enabled,
        "margin_reference_m7": 0.6 * np.ones(time.size),
        "i_threshold": 40e-6 * enabled,
        "i_return":    70e-6 * enabled,
        "i_sink":      68e-6 * enabled,
        "i_reference": 10e-6 * enabled,
        "i_keeper":    0.05e-6 * np.ones(time.size),
    }


def overshooting_settle(time, start, final, tau, peak):
    """Rise to final * (1 + peak) at the edge, then decay to final."""
    after = time >= start
    shape = np.where(after, final * (1 + peak * np.exp(-(time - start) / tau)), 0.0)
    return shape


@pytest.mark.parametrize("tau_main, tau_aux", [(40e-9, 70e-9), (70e-9, 40e-9)])
def test_wake_end_to_end(tmp_path, tau_main, tau_aux):
    write_wrdata(tmp_path / "wake.dat", wake_columns(tau_main, tau_aux))
    figures = figures_of(run_post(tmp_path, "wake"))
    scale = 1e9 * math.log(100)
    assert figures["settle_ns"] == pytest.approx(70e-9 * scale, abs=0.05)
    assert figures["settle_main_ns"] == pytest.approx(tau_main * scale, abs=0.05)
    assert figures["settle_aux_ns"] == pytest.approx(tau_aux * scale, abs=0.05)
    assert figures["settle_vcas_ns"] == pytest.approx(30e-9 * scale, abs=0.05)
    assert figures["settle_vcas_aux_ns"] == pytest.approx(50e-9 * scale, abs=0.05)
    assert figures["settle_cas_ns"] == pytest.approx(50e-9 * scale, abs=0.05)
    assert figures["iq_ma"] == pytest.approx(5.6, rel=1e-6)
    assert figures["ipa_ma"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ibias_ma"] == pytest.approx(0.6, rel=1e-6)
    assert figures["saturation_margin_mv"] == pytest.approx(150.0, rel=1e-3)
    assert figures["replica_error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["startup_branch_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["cascode_overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("peak", [0.05, 0.2])
def test_wake_overshoot_is_the_excursion_past_final(tmp_path, peak):
    columns = wake_columns(40e-9, 70e-9)
    columns["vcas_aux"] = overshooting_settle(columns["time"], WAKE_EDGE, 1.4, 60e-9, peak)
    write_wrdata(tmp_path / "wake.dat", columns)
    figures = figures_of(run_post(tmp_path, "wake"))
    assert figures["vcas_aux_overshoot_pct"] == pytest.approx(100 * peak, rel=0.02)
    assert figures["cascode_overshoot_pct"] == figures["vcas_aux_overshoot_pct"]
    assert figures["vcas_overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_wake_without_margin_columns_fails(tmp_path):
    columns = wake_columns(40e-9, 70e-9)
    for name in [name for name in columns if name.startswith("margin_")]:
        del columns[name]
    write_wrdata(tmp_path / "wake.dat", columns)
    result = run_post(tmp_path, "wake")
    assert result.returncode != 0
    assert "margin_" in result.stderr


@pytest.mark.parametrize("tau_vcas, tau_vcas_aux", [(90e-9, 50e-9), (50e-9, 90e-9)])
def test_wake_cascode_settling_takes_the_later_line(tmp_path, tau_vcas, tau_vcas_aux):
    write_wrdata(tmp_path / "wake.dat", wake_columns(40e-9, 70e-9, tau_vcas, tau_vcas_aux))
    figures = figures_of(run_post(tmp_path, "wake"))
    scale = 1e9 * math.log(100)
    assert figures["settle_cas_ns"] == pytest.approx(90e-9 * scale, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(70e-9 * scale, abs=0.05)


def test_wake_band_option(tmp_path):
    write_wrdata(tmp_path / "wake.dat", wake_columns(40e-9, 70e-9))
    figures = figures_of(run_post(tmp_path, "wake", "--band", "0.05"))
    assert figures["settle_ns"] == pytest.approx(70 * math.log(20), abs=0.05)


@pytest.mark.parametrize("damage", ["no_edge", "falling_edge", "reversed_current",
                                    "still_moving", "final_too_long"])
def test_wake_with_bad_input_fails(tmp_path, damage):
    columns = wake_columns(40e-9, 70e-9)
    time = columns["time"]
    arguments = ["wake"]
    if damage == "no_edge":
        columns["wake"] = np.zeros(time.size)
    if damage == "falling_edge":
        columns["wake"] = 1.8 - columns["wake"]
    if damage == "reversed_current":
        columns["ipa"] = -columns["ipa"]
    if damage == "still_moving":
        columns["vg_aux"] = exponential_settle(time, WAKE_EDGE, 0.0, 0.35, 2e-6)
    if damage == "final_too_long":
        arguments += ["--final", "2e-6"]
    write_wrdata(tmp_path / "wake.dat", columns)
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Burst bench
# -----------------------------------------------------------------------------

BURST_WAKE  = 50e-9
BURST_READY = 1300e-9
BURST_START = 1400e-9
BURST_STOP  = 1430e-9


def burst_columns(tau_main=40e-9, tau_aux=80e-9, tau_vcas=30e-9, tau_vcas_aux=60e-9,
                  seed=40):
    slow = jittered_time(BURST_START, 1e-9, seed,
                         breakpoints=[BURST_WAKE - 0.5e-9, BURST_WAKE + 0.5e-9,
                                      BURST_READY - 0.5e-9, BURST_READY + 0.5e-9])
    fast = BURST_START + carrier_time(BURST_STOP + 5e-9 - BURST_START, seed + 1)
    time = np.unique(np.concatenate((slow, fast)))
    phase = OMEGA * time
    rf = 1.0 - np.exp(-np.clip(time - BURST_START, 0.0, None) / 1e-9)
    ripple = 0.05 * rf * np.cos(phase)
    return {
        "time":    time,
        "wake":    logic_edge(time, BURST_WAKE),
        "ready":   logic_edge(time, BURST_READY),
        "vg_main": exponential_settle(time, BURST_WAKE, 0.0, 0.55, tau_main) + ripple,
        "vg_aux":  exponential_settle(time, BURST_WAKE, 0.0, 0.35, tau_aux) + ripple,
        "vcas":    exponential_settle(time, BURST_WAKE, 0.0, 1.8, tau_vcas) + ripple,
        "vcas_aux": exponential_settle(time, BURST_WAKE, 0.0, 1.4, tau_vcas_aux) + ripple,
        "src":     0.8 * rf * np.cos(phase),
        "out":     2.0 * rf * np.cos(phase + 0.7) + 0.3 * rf * np.cos(2 * phase),
    }


def burst_arguments():
    return ["burst", "--burst-start", repr(BURST_START), "--burst-stop", repr(BURST_STOP)]


@pytest.mark.parametrize("tau_main, tau_aux", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_burst_end_to_end(tmp_path, tau_main, tau_aux):
    write_wrdata(tmp_path / "burst.dat", burst_columns(tau_main, tau_aux))
    figures = figures_of(run_post(tmp_path, *burst_arguments()))
    settle = 80 * math.log(100)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(40), abs=0.01)
    assert figures["ready_ns"] == pytest.approx(1250.0, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(settle, abs=0.05)
    assert figures["ready_slack_ns"] == pytest.approx(1250.0 - settle, abs=0.05)
    assert figures["settle_all_ns"] == pytest.approx(settle, abs=0.05)
    assert figures["ready_slack_all_ns"] == pytest.approx(1250.0 - settle, abs=0.05)


# Each of the four lines in turn is the slowest, at 100 ns; the gate-only
# figures stay with the later gate.
@pytest.mark.parametrize("slowest", ["vg_main", "vg_aux", "vcas", "vcas_aux"])
def test_burst_settling_of_every_line(tmp_path, slowest):
    taus = {"vg_main": 40e-9, "vg_aux": 70e-9, "vcas": 30e-9, "vcas_aux": 60e-9}
    taus[slowest] = 100e-9
    names = {"vg_main": "tau_main", "vg_aux": "tau_aux", "vcas": "tau_vcas",
             "vcas_aux": "tau_vcas_aux"}
    write_wrdata(tmp_path / "burst.dat",
                 burst_columns(**{names[line]: tau for line, tau in taus.items()}))
    figures = figures_of(run_post(tmp_path, *burst_arguments()))
    scale = 1e9 * math.log(100)
    gates = max(taus["vg_main"], taus["vg_aux"]) * scale
    assert figures["settle_all_ns"] == pytest.approx(100e-9 * scale, abs=0.1)
    assert figures["ready_slack_all_ns"] == pytest.approx(1250.0 - 100e-9 * scale, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(gates, abs=0.1)
    assert figures["ready_slack_ns"] == pytest.approx(1250.0 - gates, abs=0.1)


@pytest.mark.parametrize("damage", ["no_ready", "ready_before_wake", "no_start",
                                    "stop_after_data", "missing_out", "missing_vcas",
                                    "missing_vcas_aux", "vcas_still_moving"])
def test_burst_with_bad_input_fails(tmp_path, damage):
    columns = burst_columns()
    arguments = burst_arguments()
    if damage == "no_ready":
        columns["ready"] = np.zeros(columns["time"].size)
    if damage == "ready_before_wake":
        columns["ready"] = logic_edge(columns["time"], 20e-9)
    if damage == "no_start":
        arguments = ["burst", "--burst-stop", repr(BURST_STOP)]
    if damage == "stop_after_data":
        arguments[-1] = "1500e-9"
    if damage == "missing_out":
        del columns["out"]
    if damage.startswith("missing_vcas"):
        del columns[damage[len("missing_"):]]
    if damage == "vcas_still_moving":
        columns["vcas"] = exponential_settle(columns["time"], BURST_WAKE, 0.0, 1.8, 2e-6)
    write_wrdata(tmp_path / "burst.dat", columns)
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Sub-PA paths
# -----------------------------------------------------------------------------

PATH_STEP   = 12e-9
PATH_DRIVE  = [0.0, 4.0, 7.0, 10.0]
PATH_MAIN   = [(10.0, 70.0), (12.0, 72.0), (13.0, 74.0), (13.5, 75.0)]
PATH_AUX    = [(-20.0, 10.0), (0.0, 40.0), (8.0, 60.0), (14.0, 65.0)]


def path_columns(main=PATH_MAIN, aux=PATH_AUX, seed=30):
    """Two paths on one staircase, each step giving (Pout dBm, phase deg)."""
    time = carrier_time(PATH_STEP * len(PATH_DRIVE), seed)
    step = np.minimum((time / PATH_STEP).astype(int), len(PATH_DRIVE) - 1)
    phase = OMEGA * time
    columns = {"time": time, "vpa": np.full_like(time, 3.0)}
    for name, points, drop in (("main", main, 0.3), ("aux", aux, 0.1)):
        power = 1e-3 * 10 ** (np.array([point[0] for point in points]) / 10)
        angle = np.radians([point[1] for point in points])
        columns[f"src_{name}"] = np.cos(phase)
        columns[f"out_{name}"] = np.sqrt(100 * power)[step] * np.cos(phase + angle[step])
        columns[f"{name}_d"] = 3.0 - drop + (1.0 + step) * np.cos(phase)
        columns[f"{name}_id"] = np.full_like(time, -0.01)
        columns[f"{name}_g"] = 0.5 + 0.5 * np.cos(phase)
        columns[f"{name}_m"] = 0.8 - 0.2 * np.cos(phase)
    return columns


def test_path_figures():
    from model.post import measure_path
    below_top = [PATH_DRIVE[-1] - drive for drive in PATH_DRIVE]
    figures = measure_path(Table("synthetic", path_columns()), drive_step_db=below_top)
    assert figures["main_psat_dbm"] == pytest.approx(13.5, abs=0.01)
    assert figures["aux_psat_dbm"] == pytest.approx(14.0, abs=0.01)
    assert figures["main_swing_v"] == pytest.approx(4.0, abs=0.01)
    assert figures["aux_choke_drop_v"] == pytest.approx(0.1, abs=0.005)
    assert figures["main_choke_drop_v"] == pytest.approx(0.3, abs=0.005)
    assert figures["aux_phase_pk_deg"] == pytest.approx(65.0, abs=0.3)
    # 4 dB below the top the aux is 12 dB under the main, so only the top
    # two steps count: 14 and 10 degrees apart.
    assert figures["phase_spread_deg"] == pytest.approx(14.0, abs=0.3)


def test_path_spread_takes_the_worse_step_in_either_order():
    from model.post import measure_path
    below_top = [PATH_DRIVE[-1] - drive for drive in PATH_DRIVE]
    swapped = PATH_AUX[:2] + [(8.0, 64.0), (14.0, 55.0)]
    figures = measure_path(Table("synthetic", path_columns(aux=swapped)),
                           drive_step_db=below_top)
    assert figures["phase_spread_deg"] == pytest.approx(20.0, abs=0.3)


def test_path_without_aux_power_fails():
    from model.post import measure_path
    below_top = [PATH_DRIVE[-1] - drive for drive in PATH_DRIVE]
    silent = [(power - 40.0, phase) for power, phase in PATH_AUX]
    with pytest.raises(MeasurementError):
        measure_path(Table("synthetic", path_columns(aux=silent)), drive_step_db=below_top)


# The same refusal as the sweep's: the drive list sets the step count.
@pytest.mark.parametrize("stop_steps, drive, found", [
    (3.5, PATH_DRIVE, 3),
    (3.99, PATH_DRIVE, 3),
    (None, PATH_DRIVE + [12.0], 4),
    (None, PATH_DRIVE[1:], 4),
])
def test_path_refuses_a_run_of_another_length(tmp_path, stop_steps, drive, found):
    columns = path_columns()
    if stop_steps is not None:
        columns = cut(columns, stop_steps * PATH_STEP)
    write_wrdata(tmp_path / "path.dat", columns)
    result = run_post(tmp_path, "path", "--drive", *[f"{value:g}" for value in drive])
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{found} whole steps" in result.stderr
    assert f"asks for {len(drive)}" in result.stderr


def test_path_end_to_end_and_missing_column(tmp_path):
    columns = path_columns()
    write_wrdata(tmp_path / "path.dat", columns)
    drive = [f"{value:g}" for value in PATH_DRIVE]
    figures = figures_of(run_post(tmp_path, "path", "--drive", *drive))
    assert figures["phase_spread_deg"] == pytest.approx(14.0, abs=0.3)

    del columns["aux_d"]
    write_wrdata(tmp_path / "path.dat", columns)
    assert run_post(tmp_path, "path", "--drive", *drive).returncode != 0
    assert run_post(tmp_path, "path", "--drive", *drive[:-1]).returncode != 0


# -----------------------------------------------------------------------------
# Path bench: back-off drive and Kp
# -----------------------------------------------------------------------------

BACKOFF_STEP  = 12e-9
BACKOFF_DRIVE = [0.0, 6.0, 9.0, 12.0]
BACKOFF_THROUGH = 0.68
BACKOFF_COUPLED = 0.23

# The main is 1 dB short of its top power on the third step, where the aux is
# off, and the aux is sized so that the hybrid sum is exactly 6 dB higher at
# the top step than there.
BACKOFF_MAIN = [0.8, 0.9, 1.0, 10 ** 0.05]
BACKOFF_AUX = [1e-4, 1e-4, 1e-4,
            (10 ** 0.3 - 10 ** 0.05) * math.sqrt(BACKOFF_THROUGH / BACKOFF_COUPLED)]


def backoff_columns(aux_phase_deg=0.0, seed=60):
    time = carrier_time(BACKOFF_STEP * len(BACKOFF_DRIVE), seed)
    step = np.minimum((time / BACKOFF_STEP).astype(int), len(BACKOFF_DRIVE) - 1)
    phase = OMEGA * time
    source = 0.2 * 10 ** ((np.array(BACKOFF_DRIVE) - BACKOFF_DRIVE[0]) / 20)
    aux_angle = np.where(step == len(BACKOFF_DRIVE) - 1, np.radians(aux_phase_deg), 0.0)
    gate_main = np.array([0.1, 0.3, 0.6, 1.0])[step]
    gate_aux = np.array([0.2, 0.4, 0.6, 1.2])[step]
    return {
        "time":     time,
        "src_main": source[step] * np.cos(phase),
        "out_main": np.array(BACKOFF_MAIN)[step] * np.cos(phase + 0.4),
        "main_d":   3.0 + 2.0 * np.cos(phase),
        "main_id":  -(0.02 + 0.03 * np.cos(phase)),
        "main_g":   0.8 + gate_main * np.sin(phase),
        "main_m":   0.7 + 0.1 * np.sin(phase),
        "src_aux":  source[step] * np.cos(phase),
        "out_aux":  np.array(BACKOFF_AUX)[step] * np.cos(phase + 0.4 + aux_angle),
        "aux_d":    3.1 + 1.5 * np.cos(phase),
        "aux_id":   -(np.array([0.0, 0.0, 0.5e-3, 30e-3])[step] + 0.06 * np.cos(phase)),
        "aux_g":    0.3 + gate_aux * np.sin(phase),
        "aux_m":    0.9 - 0.5 * np.sin(phase),
        "vpa":      3.3 + 0.0 * phase,
    }


def run_backoff_post(folder):
    return run_post(folder, "path", "--drive", *map(str, BACKOFF_DRIVE),
                    "--through", str(BACKOFF_THROUGH), "--coupled", str(BACKOFF_COUPLED))


def test_path_back_off_and_kp(tmp_path):
    write_wrdata(tmp_path / "path.dat", backoff_columns())
    figures = figures_of(run_backoff_post(tmp_path))
    assert figures["main_gain_ss_db"] == pytest.approx(10 * math.log10(64), abs=0.01)
    assert figures["main_delta_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["kp_needed"] == pytest.approx(
        BACKOFF_THROUGH / BACKOFF_COUPLED * (2 * 10 ** -0.05 - 1) ** 2, rel=1e-3)
    assert figures["kp_top"] == pytest.approx((BACKOFF_AUX[-1] / BACKOFF_MAIN[-1]) ** 2, rel=1e-3)
    assert figures["main_gate_pk_v"] == pytest.approx(1.8, abs=0.01)
    assert figures["aux_vgd_pk_v"] == pytest.approx(0.6 + 1.7, abs=0.01)
    assert figures["aux_idc_bo_ma"] == pytest.approx(0.5, abs=0.01)
    assert figures["aux_i1_ma"] == pytest.approx(60.0, rel=1e-3)
    assert figures["main_i1_ma"] == pytest.approx(30.0, rel=1e-3)
    assert figures["phase_spread_deg"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("angle", [10.0, -25.0])
def test_path_sum_keeps_the_phase_error(tmp_path, angle):
    write_wrdata(tmp_path / "path.dat", backoff_columns(angle))
    figures = figures_of(run_backoff_post(tmp_path))
    main, aux = BACKOFF_MAIN[-1], BACKOFF_AUX[-1]
    power = (BACKOFF_THROUGH * main ** 2 + BACKOFF_COUPLED * aux ** 2
             + 2 * math.sqrt(BACKOFF_THROUGH * BACKOFF_COUPLED) * main * aux
             * math.cos(math.radians(angle))) / (2 * 50)
    assert figures["pout_top_dbm"] == pytest.approx(10 * math.log10(power / 1e-3), abs=0.01)
    assert figures["phase_spread_deg"] == pytest.approx(abs(angle), abs=0.05)


@pytest.mark.parametrize("damage", ["no_current", "shares", "drive_count"])
def test_path_with_bad_input_fails(tmp_path, damage):
    columns = backoff_columns()
    arguments = ["path", "--drive", *map(str, BACKOFF_DRIVE)]
    if damage == "no_current":
        del columns["aux_id"]
    if damage == "shares":
        arguments += ["--through", "0.8", "--coupled", "0.3"]
    if damage == "drive_count":
        arguments = ["path", "--drive", *map(str, BACKOFF_DRIVE[1:])]
    write_wrdata(tmp_path / "path.dat", columns)
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Files that are not text
# -----------------------------------------------------------------------------

BINARY = {
    "nul":       b" time v(a)\n 0.0 1.0\n\x00\x00\x00\x00 1.0 2.0\n",
    "not_utf8":  b" time v(a)\n 0.0 1.0\n 1.0 \xff\xfe\n",
    "raw":       bytes(range(256)) * 4,
}

READERS = {
    "sweep":       (["sweep", "--steps", SWEEP_STEPS], ["sweep.dat"]),
    "smallsignal": (["smallsignal"], ["band.dat", "wide.dat"]),
    "wake":        (["wake"], ["wake.dat"]),
    "burst":       (burst_arguments(), ["burst.dat"]),
    "path":        (["path", "--drive", *map(str, PATH_DRIVE)], ["path.dat"]),
}


@pytest.mark.parametrize("content", sorted(BINARY))
@pytest.mark.parametrize("bench", sorted(READERS))
def test_reader_refuses_binary_input(tmp_path, bench, content):
    arguments, names = READERS[bench]
    if bench == "smallsignal":
        smallsignal_files(tmp_path, [0.2, 0.4, 0.25])
    for name in names:
        (tmp_path / name).write_bytes(BINARY[content])
    result = run_post(tmp_path, *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert f"{names[0]}: not a text file" in result.stderr


def test_read_text_names_the_offset(tmp_path):
    from model.post import read_text
    path = tmp_path / "table.dat"
    path.write_bytes(b"time\n0.0\n\x001\n")
    with pytest.raises(MeasurementError, match="NUL byte at offset 9"):
        read_text(path)
    path.write_bytes(b"time\n\xe9\n")
    with pytest.raises(MeasurementError, match="byte 0xe9 at offset 5"):
        read_text(path)
    path.write_bytes("time \u00b5s\n".encode())
    assert read_text(path) == "time \u00b5s\n"



# -----------------------------------------------------------------------------
# Step counts in the configuration
# -----------------------------------------------------------------------------

def drive_params(deck):
    """Values of the p0, p1, ... drive parameters of a staircase deck."""
    text = (ROOT / "benches" / deck).read_text()
    found = {int(index): float(value)
             for index, value in re.findall(r"\bp(\d+)\s*=\s*(-?[\d.]+)", text)}
    assert sorted(found) == list(range(len(found)))
    return [found[index] for index in range(len(found))]


def test_configured_counts_match_the_decks():
    from model.post import CONFIG, post_options
    from model.sweep import sweep_options
    assert sweep_options(CONFIG).steps == len(drive_params("sweep.sp"))
    assert post_options(CONFIG, "path").drive == drive_params("path.sp")


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "sweep"\ndeck = "benches/sweep.sp"\n', "does not run model.post"),
    ('[[bench]]\nname = "sweep"\npost = "python3 -m model.post path --drive 1"\n',
     "measures path"),
    ('[[bench]]\nname = "sweep"\npost = "python3 -m model.post sweep --steps 0"\n',
     "cannot read"),
    ('[[bench]]\nname = "wake"\npost = "python3 -m model.post wake"\n', "0 benches"),
    ('[[bench]]\nname = "sweep"\npost = "python3 -m model.post sweep --steps \'16"\n',
     "bench's step"),
    ('[[bench]\n', "cannot read"),
])
def test_post_options_of_a_bad_configuration_fail(tmp_path, text, message):
    from model.post import post_options
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        post_options(config, "sweep")
    config.write_bytes(b"\xff\xfe")
    with pytest.raises(MeasurementError, match="not a text file"):
        post_options(config, "sweep")
