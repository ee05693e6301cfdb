# =============================================================================
# measure.py : RF and bias measurements on simulated waveforms
# =============================================================================

import math

import numpy as np

MIN_POINTS_PER_PERIOD = 64


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {number}")
    return number


def positive_number(value, name):
    number = finite_number(value, name)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def samples(time, values, name="signal"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasurementError(f"{name}: time and values must be one-dimensional")
    if time.size < 2:
        raise MeasurementError(f"{name}: fewer than two samples")
    if values.size != time.size:
        raise MeasurementError(
            f"{name}: {values.size} values against {time.size} time points")
    if not np.all(np.isfinite(time)):
        raise MeasurementError(f"{name}: time is not finite")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: values are not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{name}: time does not increase")
    return time, values


def check_window(time, start, stop, tolerance, name="window"):
    if not start < stop:
        raise MeasurementError(f"{name} [{start:.6g}, {stop:.6g}] is empty")
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasurementError(
            f"{name} [{start:.6g}, {stop:.6g}] s lies outside the data "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s")


# -----------------------------------------------------------------------------
# Whole carrier cycles
# -----------------------------------------------------------------------------

def whole_cycles(f0, t_start, t_stop):
    """Largest whole number of carrier periods that ends at t_stop."""
    f0 = positive_number(f0, "f0")
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")

    # The small offset keeps an exact whole span from rounding down a cycle.
    count = math.floor((t_stop - t_start) * f0 + 1e-6)
    if count < 1:
        raise MeasurementError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s holds no whole period "
            f"at {f0:.6g} Hz")
    return t_stop - count / f0, t_stop, count


def resample_cycles(time, values, f0, t_start, t_stop,
                    points_per_period=MIN_POINTS_PER_PERIOD):
    """Uniform samples over the whole cycles, last point excluded."""
    time, values = samples(time, values)
    if int(points_per_period) < MIN_POINTS_PER_PERIOD:
        raise MeasurementError(
            f"at least {MIN_POINTS_PER_PERIOD} points a period are needed")
    start, stop, count = whole_cycles(f0, t_start, t_stop)
    check_window(time, start, stop, 1e-3 / float(f0))

    points = count * int(points_per_period)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


# -----------------------------------------------------------------------------
# Fundamental and DC
# -----------------------------------------------------------------------------

def fundamental_phasor(time, values, f0, t_start, t_stop,
                       points_per_period=MIN_POINTS_PER_PERIOD):
    """Complex amplitude V1 of v(t) = Re(V1 exp(j 2 pi f0 t)) + ..."""
    grid, uniform = resample_cycles(time, values, f0, t_start, t_stop,
                                    points_per_period)
    rotation = np.exp(-2j * np.pi * float(f0) * grid)
    return complex(2.0 * np.mean(uniform * rotation))


def fundamental_power(phasor, resistance):
    resistance = positive_number(resistance, "resistance")
    magnitude = abs(complex(phasor))
    if not math.isfinite(magnitude):
        raise MeasurementError("phasor is not finite")
    return magnitude ** 2 / (2.0 * resistance)


def cycle_mean(time, values, f0, t_start, t_stop,
               points_per_period=MIN_POINTS_PER_PERIOD):
    _, uniform = resample_cycles(time, values, f0, t_start, t_stop,
                                 points_per_period)
    return float(np.mean(uniform))


def dc_power(time, voltage, current, f0, t_start, t_stop,
             points_per_period=MIN_POINTS_PER_PERIOD):
    _, volts = resample_cycles(time, voltage, f0, t_start, t_stop,
                               points_per_period)
    _, amps = resample_cycles(time, current, f0, t_start, t_stop,
                              points_per_period)
    return float(np.mean(volts * amps))


def drain_efficiency_pct(pout, pdc):
    pout = finite_number(pout, "output power")
    pdc = finite_number(pdc, "DC power")
    if pdc <= 0:
        raise MeasurementError(
            f"DC supply power is {pdc:.6g} W; the supply current sign may be "
            "reversed")
    return 100.0 * pout / pdc


def available_power(vs_amplitude, rs):
    """Power available from a source of open-circuit amplitude Vs behind Rs."""
    vs_amplitude = finite_number(vs_amplitude, "source amplitude")
    rs = positive_number(rs, "source resistance")
    return vs_amplitude ** 2 / (8.0 * rs)


def dbm(power):
    power = finite_number(power, "power")
    if power <= 0:
        raise MeasurementError(f"power {power:.6g} W has no value in dBm")
    return 10.0 * math.log10(power / 1e-3)


# -----------------------------------------------------------------------------
# Sweep peak and back-off
# -----------------------------------------------------------------------------

def finite_vector(values, name):
    vector = np.asarray(values)
    if vector.ndim != 1 or vector.size == 0:
        raise MeasurementError(f"{name} is empty or not a vector")
    if not np.all(np.isfinite(vector)):
        raise MeasurementError(f"{name} is not finite")
    return vector


def peak_index(values):
    vector = finite_vector(values, "values")
    return int(np.argmax(vector))


def backoff_bracket(pout_dbm, backoff_db=6.0):
    """Index i of the two points i and i + 1 that bracket Ppeak - backoff
    below the peak, and the fraction of the way from i to i + 1 in Pout (dB).

    The bracket nearest the peak is taken, searching down from it, so a
    ripple far below the back-off point cannot capture the result.
    """
    pout_dbm = finite_vector(pout_dbm, "Pout").astype(float)
    backoff_db = positive_number(backoff_db, "back-off")

    peak = int(np.argmax(pout_dbm))
    target = pout_dbm[peak] - backoff_db
    for index in range(peak - 1, -1, -1):
        low, high = pout_dbm[index], pout_dbm[index + 1]
        if low <= target <= high and low < high:
            return index, float((target - low) / (high - low))
    raise MeasurementError(
        f"no two points below the peak of {pout_dbm[peak]:.3f} dBm bracket "
        f"{target:.3f} dBm")


def at_backoff(pout_dbm, values, backoff_db=6.0):
    """Value at Pout = Ppeak - backoff, linear in Pout (dB), below the peak."""
    pout_dbm = finite_vector(pout_dbm, "Pout").astype(float)
    values = finite_vector(values, "values").astype(float)
    if values.size != pout_dbm.size:
        raise MeasurementError(
            f"{values.size} values against {pout_dbm.size} power points")
    index, fraction = backoff_bracket(pout_dbm, backoff_db)
    return float(values[index] + fraction * (values[index + 1] - values[index]))


# -----------------------------------------------------------------------------
# Two-port figures
# -----------------------------------------------------------------------------

def complex_vector(values, name):
    vector = np.atleast_1d(np.asarray(values, dtype=complex))
    if vector.ndim != 1 or vector.size == 0:
        raise MeasurementError(f"{name} is empty or not a vector")
    if not np.all(np.isfinite(vector)):
        raise MeasurementError(f"{name} is not finite")
    return vector


def magnitude_db(values, name):
    magnitude = np.abs(complex_vector(values, name))
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{name} has a zero magnitude")
    return 20.0 * np.log10(magnitude)


def gain_db(s21):
    return magnitude_db(s21, "S21")


def return_loss_db(s11):
    return -magnitude_db(s11, "S11")


def stability_mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor mu, above 1 when unconditionally stable."""
    s11 = complex_vector(s11, "S11")
    s12 = complex_vector(s12, "S12")
    s21 = complex_vector(s21, "S21")
    s22 = complex_vector(s22, "S22")
    if not s11.size == s12.size == s21.size == s22.size:
        raise MeasurementError("S-parameter vectors differ in length")

    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator <= 0):
        raise MeasurementError("stability factor is undefined (zero denominator)")
    return (1.0 - np.abs(s11) ** 2) / denominator


# -----------------------------------------------------------------------------
# Edges, settling and averages
# -----------------------------------------------------------------------------

def edge_time(time, signal, edge="rising", after=None, level=None):
    """First crossing of the 50% level (midway between the signal's extremes)."""
    time, signal = samples(time, signal, "edge signal")
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be rising or falling, not {edge!r}")
    if level is None:
        if np.max(signal) <= np.min(signal):
            raise MeasurementError("edge signal never changes")
        level = 0.5 * (np.max(signal) + np.min(signal))
    level = finite_number(level, "edge level")
    after = time[0] if after is None else finite_number(after, "edge search start")

    if edge == "rising":
        crossing = (signal[:-1] < level) & (signal[1:] >= level)
    else:
        crossing = (signal[:-1] > level) & (signal[1:] <= level)
    crossing &= time[1:] >= after
    for index in np.flatnonzero(crossing):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        if instant >= after:
            return float(instant)
    raise MeasurementError(f"no {edge} edge after {after:.6g} s")


def window_mean(time, values, t_start, t_stop):
    """Time average of a piecewise-linear signal over [t_start, t_stop]."""
    time, values = samples(time, values)
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")
    check_window(time, t_start, t_stop, 1e-9 * (t_stop - t_start))

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    trace = np.interp(points, time, values)
    area = np.sum(np.diff(points) * (trace[1:] + trace[:-1]) / 2)
    return float(area / (t_stop - t_start))


def settling_time(time, signal, reference, final_start, final_stop, band=0.01):
    """Time from the reference edge until the signal stays within the band.

    The final value is the mean over [final_start, final_stop], and only
    samples from the edge to final_stop are judged, so a later disturbance
    (an RF burst) does not count.
    """
    time, signal = samples(time, signal, "settling signal")
    reference = finite_number(reference, "reference edge")
    band = finite_number(band, "band")
    if not 0 < band < 1:
        raise MeasurementError(f"band {band} must lie between 0 and 1")
    if not time[0] <= reference < final_start:
        raise MeasurementError(
            f"reference edge at {reference:.6g} s must lie in the data and "
            f"before the final window at {final_start:.6g} s")

    final = window_mean(time, signal, final_start, final_stop)
    limit = band * abs(final)
    if limit <= 0:
        raise MeasurementError("final value is zero, so a relative band is undefined")

    judged = np.flatnonzero((time >= reference) & (time <= final_stop))
    if judged.size == 0:
        raise MeasurementError("no samples between the edge and the final window")
    error = np.abs(signal[judged] - final)
    outside = np.flatnonzero(error > limit)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == judged.size - 1:
        raise MeasurementError(
            f"signal is still outside the {100 * band:g}% band of "
            f"{final:.6g} at {time[judged[last]]:.6g} s")

    before, after = judged[last], judged[last + 1]
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    instant = time[before] + fraction * (time[after] - time[before])
    return float(instant - reference)


def thin_oxide_vmax(gate, drain, source):
    """Largest |Vgs|, |Vgd| or |Vds| of one device over every sample."""
    gate = finite_vector(gate, "gate voltage").astype(float)
    drain = finite_vector(drain, "drain voltage").astype(float)
    source = finite_vector(source, "source voltage").astype(float)
    if not gate.size == drain.size == source.size:
        raise MeasurementError("gate, drain and source voltages differ in length")
    return float(max(np.max(np.abs(gate - source)), np.max(np.abs(gate - drain)),
                     np.max(np.abs(drain - source))))
