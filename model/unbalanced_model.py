# =============================================================================
# unbalanced_model.py : behavioural model of the unbalanced PA
# =============================================================================
"""Equation numbers are those of "Unbalanced Power Amplifier: An Architecture
for Broadband Back-Off Efficiency Enhancement", section II.

Every port is referred to Z0. A wave is the peak voltage travelling on a Z0
line, so it carries |a|^2 / (2 Z0) watts, and a source of open-circuit
amplitude Vs behind Z0 launches a = Vs / 2.
"""

import json
import math
from dataclasses import dataclass

import numpy as np

from model.measure import MeasurementError, at_backoff, peak_index
from model.post import read_text

Z0                 = 50.0
PARAMETERS_VERSION = 1

# The idle current is the supply current less both drain currents at the
# lowest drive, a difference of two nearly equal figures that can come out a
# little below zero. It is kept as measured down to this bound.
IDLE_TOLERANCE     = 1e-6


class ModelError(MeasurementError):
    pass


def wave_power(wave):
    return np.abs(wave) ** 2 / (2.0 * Z0)


def power_wave(power):
    return np.sqrt(2.0 * Z0 * np.asarray(power, dtype=float))


def dbm_to_watt(level_dbm):
    return 1e-3 * 10.0 ** (np.asarray(level_dbm, dtype=float) / 10.0)


def watt_to_dbm(power):
    power = np.asarray(power, dtype=float)
    if np.any(power <= 0):
        raise ModelError("a power of zero or less has no value in dBm")
    return 10.0 * np.log10(power / 1e-3)


def check_coupling(coupling):
    coupling = float(coupling)
    if not 0.0 < coupling < 1.0:
        raise ModelError(f"coupling coefficient {coupling} must lie between 0 and 1")
    return coupling


def check_idle(current, source="parameters"):
    current = float(current)
    if not math.isfinite(current):
        raise ModelError(f"{source}: idle current {current} is not finite")
    if current < -IDLE_TOLERANCE:
        raise ModelError(
            f"{source}: idle current {current:.6g} A is below -{IDLE_TOLERANCE:g} A, "
            "more than a measurement's rounding; the supply current's sign may be reversed")
    return current


# -----------------------------------------------------------------------------
# Coupler equations
# -----------------------------------------------------------------------------

def coupler_matrix(coupling):
    """Scattering matrix of an ideal directional coupler, (1)."""
    a = check_coupling(coupling)
    b = math.sqrt(1.0 - a * a)
    return np.array([[0,        a,       -1j * b, 0      ],
                     [a,        0,        0,      -1j * b],
                     [-1j * b,  0,        0,       a     ],
                     [0,       -1j * b,   a,       0     ]], dtype=complex)


def output_power(coupling, p_main, p_aux):
    """Power into the load from sub-PAs in quadrature, (4)."""
    c = check_coupling(coupling)
    return ((1 - c * c) * p_main + c * c * p_aux
            + 2 * c * math.sqrt(1 - c * c) * np.sqrt(p_main * p_aux))


def isolated_power(coupling, p_main, p_aux):
    """Power into the isolated port, (7)."""
    c = check_coupling(coupling)
    return (c * c * p_main + (1 - c * c) * p_aux
            - 2 * c * math.sqrt(1 - c * c) * np.sqrt(p_main * p_aux))


def combiner_efficiency(coupling, power_ratio):
    """Pout over the power of both sub-PAs, at Po,a / Po,m = power_ratio, (17)."""
    c = check_coupling(coupling)
    return (math.sqrt(1 - c * c) + c * np.sqrt(power_ratio)) ** 2 / (1 + power_ratio)


def backoff_db(coupling, kp):
    """Output power back-off of the efficiency peak, (15)."""
    c = check_coupling(coupling)
    return 20.0 * math.log10(1.0 + math.sqrt(kp) * c / math.sqrt(1 - c * c))


def input_split(coupling, pin):
    """Input power delivered to the main and aux sub-PAs, (20) and (21)."""
    c = check_coupling(coupling)
    return c * c * pin, (1 - c * c) * pin


# -----------------------------------------------------------------------------
# Hybrids
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class InputHybrid:
    """Waves at the main and aux inputs for a unit wave at the PA input."""
    to_main: complex
    to_aux:  complex

    @classmethod
    def ideal(cls, coupling):
        """(18) and (19): the main takes the coupled port."""
        c = check_coupling(coupling)
        return cls(complex(c), -1j * math.sqrt(1 - c * c))

    def split(self, wave):
        return self.to_main * wave, self.to_aux * wave


@dataclass(frozen=True)
class OutputHybrid:
    """Waves at the output and the isolated port for unit sub-PA waves."""
    main_to_out: complex
    aux_to_out:  complex
    main_to_iso: complex
    aux_to_iso:  complex

    @classmethod
    def ideal(cls, coupling):
        """(3) and (6): the main enters the through port."""
        c = check_coupling(coupling)
        b = math.sqrt(1 - c * c)
        return cls(-1j * b, complex(c), complex(c), -1j * b)

    def combine(self, main, aux):
        return (self.main_to_out * main + self.aux_to_out * aux,
                self.main_to_iso * main + self.aux_to_iso * aux)


# -----------------------------------------------------------------------------
# Sub-PA tables
# -----------------------------------------------------------------------------

class SubPaTable:
    """AM-AM, AM-PM and drain current of one sub-PA path against the power
    available at its input.

    Gain and phase are interpolated in dB and degrees. Below the first point
    the gain is that of the first point. Above the last point the output wave
    holds its last value, the hard saturation of Fig. 3, so a drive beyond the
    table is counted by the caller.
    """

    def __init__(self, name, pin_dbm, gain, idc):
        self.name = name
        self.pin_dbm = self._vector(pin_dbm, "pin_dbm", float)
        gain = self._vector(gain, "gain", complex)
        self.idc = self._vector(idc, "idc", float)
        if not (self.pin_dbm.size == gain.size == self.idc.size):
            raise ModelError(f"{name}: table columns differ in length")
        if self.pin_dbm.size < 2:
            raise ModelError(f"{name}: a table needs at least two drive points")
        if np.any(np.diff(self.pin_dbm) <= 0):
            raise ModelError(f"{name}: input power does not rise from row to row")
        if np.any(np.abs(gain) == 0):
            raise ModelError(f"{name}: a gain of zero has no phase")
        if np.any(self.idc < 0):
            raise ModelError(f"{name}: negative drain current")
        self.gain_db = 20.0 * np.log10(np.abs(gain))
        self.phase = np.unwrap(np.angle(gain))

    def _vector(self, values, column, kind):
        try:
            vector = np.asarray(values, dtype=kind)
        except (TypeError, ValueError):
            raise ModelError(f"{self.name}: column {column} is not numeric") from None
        if vector.ndim != 1 or not np.all(np.isfinite(vector)):
            raise ModelError(f"{self.name}: column {column} is not a finite vector")
        return vector

    @property
    def top_dbm(self):
        return float(self.pin_dbm[-1])

    def respond(self, wave):
        """Output wave and drain current for input waves of any shape."""
        wave = np.asarray(wave, dtype=complex)
        magnitude = np.abs(wave)
        level = np.full(magnitude.shape, -np.inf)
        driven = magnitude > 0
        level[driven] = 10.0 * np.log10(wave_power(magnitude[driven]) / 1e-3)
        held = np.clip(level, self.pin_dbm[0], self.pin_dbm[-1])

        gain = 10.0 ** (np.interp(held, self.pin_dbm, self.gain_db) / 20.0)
        phase = np.interp(held, self.pin_dbm, self.phase)
        scale = np.where(level > self.pin_dbm[-1],
                         power_wave(dbm_to_watt(self.pin_dbm[-1])) / np.where(driven, magnitude, 1.0),
                         1.0)
        output = wave * gain * scale * np.exp(1j * phase)
        return output, np.interp(held, self.pin_dbm, self.idc)

    def to_dict(self):
        gain = 10.0 ** (self.gain_db / 20.0) * np.exp(1j * self.phase)
        return {"pin_dbm":   self.pin_dbm.tolist(),
                "gain_db":   self.gain_db.tolist(),
                "phase_deg": np.degrees(np.angle(gain)).tolist(),
                "idc_ma":    (1e3 * self.idc).tolist()}

    @classmethod
    def from_dict(cls, name, table):
        try:
            pin = table["pin_dbm"]
            gain_db = np.asarray(table["gain_db"], dtype=float)
            phase = np.radians(np.asarray(table["phase_deg"], dtype=float))
            idc = 1e-3 * np.asarray(table["idc_ma"], dtype=float)
        except KeyError as missing:
            raise ModelError(f"{name}: table has no column {missing}") from None
        except (TypeError, ValueError):
            raise ModelError(f"{name}: table holds a value that is not a number") from None
        if gain_db.shape != phase.shape:
            raise ModelError(f"{name}: table columns differ in length")
        return cls(name, pin, 10.0 ** (gain_db / 20.0) * np.exp(1j * phase), idc)


# -----------------------------------------------------------------------------
# Whole amplifier
# -----------------------------------------------------------------------------

@dataclass
class UnbalancedModel:
    input_hybrid:  InputHybrid
    main:          SubPaTable
    aux:           SubPaTable
    output_hybrid: OutputHybrid
    vdd:           float
    idle_current:  float

    def envelope(self, wave):
        """Every quantity of the amplifier for input waves of any shape."""
        wave = np.asarray(wave, dtype=complex)
        main_in, aux_in = self.input_hybrid.split(wave)
        main_out, main_idc = self.main.respond(main_in)
        aux_out, aux_idc = self.aux.respond(aux_in)
        out, iso = self.output_hybrid.combine(main_out, aux_out)
        idc = main_idc + aux_idc + self.idle_current
        return {
            "out":    out,
            "p_in":   wave_power(wave),
            "p_main": wave_power(main_out),
            "p_aux":  wave_power(aux_out),
            "p_out":  wave_power(out),
            "p_iso":  wave_power(iso),
            "pdc":    self.vdd * idc,
            "beyond": (wave_power(main_in) > dbm_to_watt(self.main.top_dbm) * (1 + 1e-9))
                      | (wave_power(aux_in) > dbm_to_watt(self.aux.top_dbm) * (1 + 1e-9)),
        }

    def sweep(self, pin_dbm):
        """Rows of the drive sweep at each available input power."""
        wave = power_wave(dbm_to_watt(pin_dbm)).astype(complex)
        state = self.envelope(wave)
        pout_dbm = watt_to_dbm(state["p_out"])
        return {
            "pin_dbm":   np.asarray(pin_dbm, dtype=float),
            "pout_dbm":  pout_dbm,
            "gain_db":   pout_dbm - np.asarray(pin_dbm, dtype=float),
            "de_pct":    100.0 * state["p_out"] / state["pdc"],
            "phase_deg": np.degrees(np.angle(state["out"] / wave)),
            "pdc_mw":    1e3 * state["pdc"],
            "piso_mw":   1e3 * state["p_iso"],
            "beyond":    state["beyond"],
        }

    def figures(self, pin_dbm, backoff=6.0):
        rows = self.sweep(pin_dbm)
        pout, efficiency = rows["pout_dbm"], rows["de_pct"]
        de_bo = at_backoff(pout, efficiency, backoff)
        de_peak = float(efficiency[peak_index(efficiency)])
        return {
            "psat_dbm":    float(pout[peak_index(pout)]),
            "de_bo_pct":   de_bo,
            "de_peak_pct": de_peak,
            "de_ratio":    de_bo / de_peak,
            "gain_ss_db":  float(rows["gain_db"][np.argmin(rows["pin_dbm"])]),
            "gain_bo_db":  at_backoff(pout, rows["gain_db"], backoff),
            "ampm_deg":    float(np.ptp(np.unwrap(np.radians(rows["phase_deg"]))) * 180 / math.pi),
        }, rows

    # -------------------------------------------------------------------------
    # Parameters file
    # -------------------------------------------------------------------------

    def to_dict(self):
        return {
            "version":       PARAMETERS_VERSION,
            "vdd":           self.vdd,
            "idle_current":  self.idle_current,
            "input_hybrid":  {key: [value.real, value.imag]
                              for key, value in vars(self.input_hybrid).items()},
            "output_hybrid": {key: [value.real, value.imag]
                              for key, value in vars(self.output_hybrid).items()},
            "main":          self.main.to_dict(),
            "aux":           self.aux.to_dict(),
        }

    def save(self, path):
        try:
            with open(path, "w") as handle:
                json.dump(self.to_dict(), handle, indent=1)
        except OSError as error:
            raise ModelError(f"cannot write {path}: {error.strerror}") from None

    @classmethod
    def load(cls, path):
        text = read_text(path, ModelError)
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not a parameters file ({error.msg})") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        def hybrid(kind, key):
            try:
                fields = data[key]
                return kind(**{name: complex(*fields[name])
                               for name in kind.__dataclass_fields__})
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"{source}: {key} is missing or garbled ({error})") from None

        if not isinstance(data, dict) or data.get("version") != PARAMETERS_VERSION:
            raise ModelError(f"{source}: not a version {PARAMETERS_VERSION} parameters file")
        try:
            vdd = float(data["vdd"])
            idle = float(data["idle_current"])
            main, aux = data["main"], data["aux"]
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{source}: {error} is missing or garbled") from None
        if not (math.isfinite(vdd) and vdd > 0):
            raise ModelError(f"{source}: supply {vdd} V out of range")
        check_idle(idle, source)
        return cls(hybrid(InputHybrid, "input_hybrid"),
                   SubPaTable.from_dict("main", main),
                   SubPaTable.from_dict("aux", aux),
                   hybrid(OutputHybrid, "output_hybrid"), vdd, idle)
