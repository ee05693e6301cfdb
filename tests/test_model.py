# =============================================================================
# test_model.py : coupler equations, sub-PA tables and EVM
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import evm
from model.bench import hybrids_from, path_tables, printed_value, write_deck
from model.measure import MeasurementError
from model.post import Table
from model.unbalanced_model import (
    IDLE_TOLERANCE, Z0, InputHybrid, ModelError, OutputHybrid, SubPaTable,
    UnbalancedModel, backoff_db, check_idle, combiner_efficiency, coupler_matrix,
    dbm_to_watt, input_split, isolated_power, output_power, power_wave, wave_power)

F0 = 2.4e9


# -----------------------------------------------------------------------------
# Coupler equations
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("coupling", [0.3, 1 / math.sqrt(2), 0.9])
def test_coupler_matrix_is_lossless_and_reciprocal(coupling):
    matrix = coupler_matrix(coupling)
    assert np.allclose(matrix @ matrix.conj().T, np.eye(4))
    assert np.allclose(matrix, matrix.T)
    assert matrix[0, 1] == pytest.approx(coupling)
    assert matrix[0, 2] == pytest.approx(-1j * math.sqrt(1 - coupling ** 2))
    assert matrix[0, 3] == 0


def test_backoff_of_the_papers_examples():
    # a 3 dB coupler needs Kp = 1 and a -4.8 dB coupler Kp = 2 for 6 dB
    assert backoff_db(1 / math.sqrt(2), 1) == pytest.approx(6.0206, abs=1e-4)
    assert backoff_db(1 / math.sqrt(3), 2) == pytest.approx(6.0206, abs=1e-4)
    assert backoff_db(1 / math.sqrt(3), 1) < 6.0 < backoff_db(1 / math.sqrt(3), 3)


def test_combiner_efficiency_at_back_off_and_at_its_peak():
    coupling = 10 ** (-8 / 20)
    assert combiner_efficiency(coupling, 0.0) == pytest.approx(1 - coupling ** 2)
    best = coupling ** 2 / (1 - coupling ** 2)
    assert combiner_efficiency(coupling, best) == pytest.approx(1.0)
    assert combiner_efficiency(coupling, 2 * best) < 1.0
    assert combiner_efficiency(coupling, 0.5 * best) < 1.0

    # the peak sits at -OPBO - 20 log(1 - Co^2), -4.5 dB for 6 dB and -8 dB
    kp = (2 - 1) ** 2 * (1 - coupling ** 2) / coupling ** 2
    assert backoff_db(coupling, kp) == pytest.approx(20 * math.log10(2))
    p_main = 1.0
    peak = output_power(coupling, p_main, kp * p_main)
    at_best = output_power(coupling, p_main, best * p_main)
    expected = -20 * math.log10(2) - 20 * math.log10(1 - coupling ** 2)
    assert 10 * math.log10(at_best / peak) == pytest.approx(expected)
    assert expected == pytest.approx(-4.5, abs=0.03)


def test_output_and_isolated_power_conserve_power():
    generator = np.random.default_rng(3)
    p_main, p_aux = generator.uniform(0, 2, 50), generator.uniform(0, 2, 50)
    for coupling in (0.2, 0.5, 0.8):
        total = output_power(coupling, p_main, p_aux) + isolated_power(coupling, p_main, p_aux)
        assert np.allclose(total, p_main + p_aux)
        assert np.all(isolated_power(coupling, p_main, p_aux) >= -1e-12)


def test_input_split_sends_the_coupled_share_to_the_main():
    main, aux = input_split(0.49, 2.0)
    assert main == pytest.approx(2.0 * 0.49 ** 2)
    assert aux == pytest.approx(2.0 * (1 - 0.49 ** 2))


def test_ideal_hybrids_follow_equations_three_to_seven():
    coupling = 0.48
    v_main, v_aux = 3.0, -1j * 2.0
    out, iso = OutputHybrid.ideal(coupling).combine(v_main, v_aux)
    b = math.sqrt(1 - coupling ** 2)
    assert out == pytest.approx(-1j * b * v_main + coupling * v_aux)
    assert iso == pytest.approx(coupling * v_main - 1j * b * v_aux)
    p_main, p_aux = wave_power(v_main), wave_power(abs(v_aux))
    assert wave_power(out) == pytest.approx(output_power(coupling, p_main, p_aux))
    assert wave_power(iso) == pytest.approx(isolated_power(coupling, p_main, p_aux))

    main, aux = InputHybrid.ideal(coupling).split(1.0)
    assert main == pytest.approx(coupling)
    assert aux == pytest.approx(-1j * b)


@pytest.mark.parametrize("coupling", [0.0, 1.0, -0.2, 1.3])
def test_coupling_outside_zero_to_one_fails(coupling):
    with pytest.raises(ModelError):
        coupler_matrix(coupling)


# -----------------------------------------------------------------------------
# Sub-PA tables and the whole model
# -----------------------------------------------------------------------------

def linear_table(name, gain_db, phase_deg, pin=(-30.0, 0.0, 10.0), idc=(1e-3, 2e-3, 5e-3)):
    gain = 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    return SubPaTable(name, pin, [gain] * len(pin), idc)


def ideal_model(coupling=0.5, main_gain=10.0, aux_gain=10.0):
    return UnbalancedModel(InputHybrid.ideal(coupling), linear_table("main", main_gain, 30),
                           linear_table("aux", aux_gain, 30), OutputHybrid.ideal(coupling),
                           vdd=3.0, idle_current=1e-4)


def test_table_interpolates_gain_phase_and_current():
    table = SubPaTable("main", [0.0, 10.0], [10.0, 10.0j], [1e-3, 3e-3])
    wave = power_wave(dbm_to_watt(5.0))
    output, idc = table.respond(np.array([wave]))
    assert abs(output[0] / wave) == pytest.approx(10.0)
    assert math.degrees(np.angle(output[0] / wave)) == pytest.approx(45.0)
    assert idc[0] == pytest.approx(2e-3)


def test_table_holds_gain_below_and_output_above_its_range():
    table = SubPaTable("aux", [0.0, 10.0], [10.0, 5.0], [1e-3, 3e-3])
    low = power_wave(dbm_to_watt(-20.0))
    output, idc = table.respond(np.array([low]))
    assert abs(output[0] / low) == pytest.approx(10.0)
    assert idc[0] == pytest.approx(1e-3)

    top = power_wave(dbm_to_watt(10.0))
    high = power_wave(dbm_to_watt(16.0))
    output, idc = table.respond(np.array([high, 0.0]))
    assert abs(output[0]) == pytest.approx(5.0 * top)
    assert output[1] == 0
    assert idc[0] == pytest.approx(3e-3)


def test_model_on_ideal_hybrids_conserves_power_and_adds_in_phase():
    model = ideal_model()
    wave = power_wave(dbm_to_watt(np.linspace(-20, 0, 9)))
    state = model.envelope(wave)
    assert np.allclose(state["p_out"] + state["p_iso"], state["p_main"] + state["p_aux"])

    # equal linear sub-PAs behind equal hybrids add up to 4 C^2 (1 - C^2) of
    # their power at the output, and all of it for a 3 dB pair
    assert np.allclose(state["p_out"], 4 * 0.25 * 0.75 * 10 * state["p_in"])
    state = ideal_model(1 / math.sqrt(2)).envelope(wave)
    assert np.allclose(state["p_iso"], 0, atol=1e-15)
    assert np.allclose(state["p_out"], 10 * state["p_in"])


def test_model_figures_of_linear_sub_pas():
    model = ideal_model()
    pin = np.linspace(-30, 0, 31)
    rows = model.sweep(pin)
    assert np.allclose(rows["gain_db"], 10.0 + 10 * math.log10(4 * 0.25 * 0.75))
    pdc = 3.0 * (np.interp(pin - 10 * math.log10(1 / 0.25), [-30, 0, 10], [1e-3, 2e-3, 5e-3])
                 + np.interp(pin - 10 * math.log10(1 / 0.75), [-30, 0, 10], [1e-3, 2e-3, 5e-3])
                 + 1e-4)
    assert np.allclose(rows["pdc_mw"], 1e3 * pdc)


def test_lossy_hybrid_keeps_output_and_isolated_below_the_sub_pas():
    output = OutputHybrid(0.8 * -1j, 0.45, 0.45, 0.8 * -1j)
    model = UnbalancedModel(InputHybrid.ideal(0.5), linear_table("main", 10, 0),
                            linear_table("aux", 6, 45), output, 3.0, 0.0)
    state = model.envelope(power_wave(dbm_to_watt(np.linspace(-20, 0, 5))))
    assert np.all(state["p_out"] + state["p_iso"] < state["p_main"] + state["p_aux"])


@pytest.mark.parametrize("pin, gain, idc", [
    ([0.0, 0.0], [1.0, 1.0], [0.0, 0.0]),
    ([5.0, 0.0], [1.0, 1.0], [0.0, 0.0]),
    ([0.0], [1.0], [0.0]),
    ([0.0, 1.0], [1.0, 0.0], [0.0, 0.0]),
    ([0.0, 1.0], [1.0, 1.0], [0.0, -1e-3]),
    ([0.0, float("nan")], [1.0, 1.0], [0.0, 0.0]),
    ([0.0, 1.0], [1.0, 1.0], [0.0]),
])
def test_bad_table_fails(pin, gain, idc):
    with pytest.raises(ModelError):
        SubPaTable("main", pin, gain, idc)


def test_parameters_round_trip(tmp_path):
    model = ideal_model(main_gain=12.0)
    model.save(tmp_path / "model_parameters.json")
    again = UnbalancedModel.load(tmp_path / "model_parameters.json")
    pin = np.linspace(-25, 5, 7)
    assert np.allclose(again.sweep(pin)["pout_dbm"], model.sweep(pin)["pout_dbm"])
    assert np.allclose(again.sweep(pin)["phase_deg"], model.sweep(pin)["phase_deg"])


@pytest.mark.parametrize("idle", [2.5e-4, 0.0, -9.7e-8, -1.5e-7, -IDLE_TOLERANCE])
def test_idle_current_is_kept_as_measured(tmp_path, idle):
    model = ideal_model()
    model.idle_current = idle
    path = tmp_path / "model_parameters.json"
    model.save(path)
    again = UnbalancedModel.load(path)
    assert again.idle_current == idle
    pin = np.linspace(-25, 5, 7)
    assert np.allclose(again.sweep(pin)["pdc_mw"], model.sweep(pin)["pdc_mw"], rtol=0, atol=1e-12)

    # both sub-PAs below their tables draw 1 mA each
    assert again.sweep([-40.0])["pdc_mw"][0] == pytest.approx(
        1e3 * 3.0 * (1e-3 + 1e-3 + idle), rel=1e-12)


@pytest.mark.parametrize("idle", [-1.01e-6, -2e-5, -3e-3, float("nan"), float("inf")])
def test_idle_current_beyond_the_tolerance_fails(tmp_path, idle):
    model = ideal_model()
    model.idle_current = idle
    path = tmp_path / "model_parameters.json"
    model.save(path)
    with pytest.raises(ModelError, match=rf"{path.name}: idle current"):
        UnbalancedModel.load(path)
    with pytest.raises(ModelError, match="idle current"):
        check_idle(idle)


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        UnbalancedModel.load(tmp_path / "absent.json")


@pytest.mark.parametrize("content, message", [
    (b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR", "a NUL byte at offset 8"),
    (b'{"version": 1, "vdd": 3.0\xff\xfe}', "byte 0xff at offset 25 is not UTF-8"),
    (bytes(range(256)), "a NUL byte at offset 0"),
])
def test_parameters_file_that_is_not_text_fails(tmp_path, content, message):
    path = tmp_path / "model_parameters.json"
    path.write_bytes(content)
    with pytest.raises(ModelError) as failure:
        UnbalancedModel.load(path)
    assert str(failure.value).startswith(f"{path}: not a text file")
    assert message in str(failure.value)


def test_parameters_folder_fails_with_its_name(tmp_path):
    with pytest.raises(ModelError, match=f"cannot read {tmp_path}"):
        UnbalancedModel.load(tmp_path)


@pytest.mark.parametrize("damage", ["not json", "drop main", "drop column",
                                    "text in column", "old version", "bad hybrid"])
def test_garbled_parameters_file_fails(tmp_path, damage):
    path = tmp_path / "model_parameters.json"
    ideal_model().save(path)
    data = json.loads(path.read_text())
    if damage == "not json":
        path.write_text(path.read_text()[:-40])
    else:
        if damage == "drop main":
            del data["main"]
        elif damage == "drop column":
            del data["aux"]["gain_db"]
        elif damage == "text in column":
            data["main"]["idc_ma"][1] = "two"
        elif damage == "old version":
            data["version"] = 0
        elif damage == "bad hybrid":
            data["output_hybrid"]["aux_to_out"] = [0.5, 0.1, 0.2]
        path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        UnbalancedModel.load(path)


# -----------------------------------------------------------------------------
# EVM
# -----------------------------------------------------------------------------

def test_linear_model_gives_zero_evm():
    signal = evm.ofdm_qam256(1, 8)
    assert evm.evm_pct(signal, 3.0 * signal) == pytest.approx(0.0, abs=1e-9)


def test_phase_rotation_is_removed():
    signal = evm.ofdm_qam256(2, 8)
    rotated = 0.7 * np.exp(1j * 1.1) * signal
    assert evm.evm_pct(signal, rotated) == pytest.approx(0.0, abs=1e-9)
    assert evm.complex_gain(signal, rotated) == pytest.approx(0.7 * np.exp(1j * 1.1))


def test_known_compression_gives_its_evm():
    # amplitudes 1 and 2 in equal numbers, the larger compressed to 1.6:
    # g = (1 + 2 * 1.6) / (1 + 4) = 0.84, errors 0.16 and -0.08,
    # EVM = sqrt((0.16^2 + 0.08^2) / (0.84^2 * 5)) = 9.5238 %
    reference = np.tile([1.0, 2.0, 1.0j, -2.0j], 50)
    measured = np.where(np.abs(reference) > 1.5, 0.8 * reference, reference)
    assert evm.evm_pct(reference, measured) == pytest.approx(9.5238, abs=1e-3)

    # the error is the same rotated and in the other order of samples
    assert evm.evm_pct(1j * reference[::-1], 1j * measured[::-1]) == pytest.approx(9.5238, abs=1e-3)


def test_evm_scales_with_the_error():
    signal = evm.ofdm_qam256(4, 8)
    error = 0.05 * evm.ofdm_qam256(5, 8)
    single = evm.evm_pct(signal, signal + error)
    assert single == pytest.approx(5.0, rel=0.05)
    assert evm.evm_pct(signal, signal + 2 * error) == pytest.approx(2 * single, rel=0.05)


@pytest.mark.parametrize("reference, measured", [
    (np.zeros(8), np.ones(8)),
    (np.ones(8), np.ones(7)),
    (np.ones(8), np.zeros(8)),
    (np.array([]), np.array([])),
    (np.ones(8), np.array([1, 1, 1, np.nan, 1, 1, 1, 1])),
])
def test_evm_of_unusable_signals_fails(reference, measured):
    with pytest.raises(MeasurementError):
        evm.evm_pct(reference, measured)


def test_papr_of_known_signals():
    assert evm.papr_db(np.exp(1j * np.linspace(0, 6, 100))) == pytest.approx(0.0, abs=1e-12)
    pulse = np.ones(100, dtype=complex)
    pulse[10] = 3.0
    assert evm.papr_db(pulse) == pytest.approx(10 * math.log10(9 / (108 / 100)))
    with pytest.raises(MeasurementError):
        evm.papr_db(np.zeros(10))


def test_test_signal_is_256_qam_on_52_bins():
    signal = evm.ofdm_qam256(9, 4)
    symbols = evm.demodulate(signal)
    assert symbols.size == 4 * 52
    levels = np.concatenate((symbols.real, symbols.imag)) / np.min(np.abs(symbols.real))
    assert np.allclose(levels, np.round(levels), atol=1e-6)
    assert set(np.round(levels).astype(int)) == set(range(-15, 16, 2))
    spectrum = np.fft.fft(signal.reshape(4, -1), axis=1)
    assert np.allclose(spectrum[:, ~evm.used_mask(spectrum.shape[1])], 0, atol=1e-9)


def test_clipping_reaches_the_target_and_stays_in_band():
    signal = evm.ofdm_qam256(11, 32)
    shaped = evm.clip_and_filter(signal, 7.2, 32)
    assert evm.papr_db(signal) > 8.5
    assert evm.papr_db(shaped) == pytest.approx(7.2, abs=0.1)
    spectrum = np.fft.fft(shaped.reshape(32, -1), axis=1)
    assert np.allclose(spectrum[:, ~evm.used_mask(spectrum.shape[1])], 0, atol=1e-9)


def test_partial_ofdm_symbol_fails():
    with pytest.raises(MeasurementError):
        evm.demodulate(np.ones(100))


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------

def test_deck_gets_header_cells_params_and_top_level(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("title line\n.include ../spice/unbalanced_pa.spice\n"
                        ".param share_main = 0.24\n.param share_aux  = 0.67\n.end\n")
    deck = write_deck(template, tmp_path, "deck", "/h.spice", "/n.spice",
                      {"share_main": 0.2594, "share_aux": 0.6648})
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".param share_main = 0.2594" in lines
    assert ".param share_aux  = 0.6648" in lines
    assert any(line.endswith("spice/unbalanced_pa.spice") and line.startswith(".include /")
               for line in lines)


def test_deck_param_missing_or_repeated_fails(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("title\n.param share_main = 1\n.param share_main = 2\n.end\n")
    with pytest.raises(MeasurementError, match="2 times"):
        write_deck(template, tmp_path, "deck", "h", "n", {"share_main": 0.3})
    with pytest.raises(MeasurementError, match="0 times"):
        write_deck(template, tmp_path, "deck", "h", "n", {"share_aux": 0.3})


def test_printed_value_is_read_or_fails():
    text = "r_iso = 4.6425710471e+01\nother = 1\n"
    assert printed_value(text, "r_iso", "log") == pytest.approx(46.425710471)
    with pytest.raises(MeasurementError):
        printed_value(text, "r_missing", "log")
    with pytest.raises(MeasurementError):
        printed_value("r_iso = x\n", "r_iso", "log")


def test_hybrid_waves_refer_the_isolated_port_to_z0():
    names = ("split_main", "split_aux", "main_out", "aux_out", "main_iso", "aux_iso")
    values = {"frequency": np.array([F0])}
    values.update({name: np.array([complex(index + 1, -index)])
                   for index, name in enumerate(names)})
    table = Table("hybrids", values)
    split, combine = hybrids_from(table, 25.0)
    assert split.to_main == 1 and split.to_aux == 2 - 1j
    assert combine.main_to_out == 3 - 2j and combine.aux_to_out == 4 - 3j
    assert combine.main_to_iso == pytest.approx((5 - 4j) * math.sqrt(2))
    with pytest.raises(MeasurementError):
        hybrids_from(table, 0.0)


def test_path_tables_recover_gain_phase_and_current():
    step = 12e-9
    time = np.linspace(0, 3 * step, 3 * 12 * 2400 + 1)
    index = np.minimum((time / step).astype(int), 2)
    amplitude = np.array([0.1, 0.4, 1.0])[index]
    columns = {"time": time, "vpa": np.full(time.size, 3.0)}
    truth = {"main": (4.0, 30.0, [1e-3, 2e-3, 4e-3]), "aux": (2.5, -60.0, [0.0, 1e-3, 9e-3])}
    for name, (gain, phase, idc) in truth.items():
        carrier = 2 * math.pi * F0 * time
        columns[f"src_{name}"] = amplitude * np.sin(carrier)
        columns[f"out_{name}"] = gain * amplitude / 2 * np.sin(carrier + math.radians(phase))
        columns[f"{name}_id"] = -np.array(idc)[index]
        columns[f"{name}_d"] = 1.5 - amplitude * np.sin(carrier)
        columns[f"{name}_g"] = 0.4 + amplitude * np.sin(carrier)
        columns[f"{name}_m"] = columns[f"{name}_d"] - 0.5
    columns["ipa"] = 2e-4 - columns["main_id"] - columns["aux_id"]
    tables, overhead = path_tables(Table("path", columns), 3)
    for name, (gain, phase, idc) in truth.items():
        table = tables[name]
        assert np.allclose(10 ** (table.gain_db / 20), gain, rtol=1e-3)
        assert np.allclose(np.degrees(table.phase), phase, atol=0.1)
        assert np.allclose(table.idc, idc, atol=1e-7)
        expected = 10 * np.log10(np.array([0.1, 0.4, 1.0]) ** 2 / (8 * Z0) / 1e-3)
        assert np.allclose(table.pin_dbm, expected, atol=1e-3)
    assert np.allclose(overhead, 2e-4, atol=1e-8)


@pytest.mark.parametrize("stop, steps", [(2.5 * 12e-9, 3), (None, 2), (None, 4)])
def test_path_tables_refuse_a_run_of_another_length(stop, steps):
    step = 12e-9
    time = np.linspace(0, 3 * step, 3 * 12 * 2400 + 1)
    carrier = np.sin(2 * math.pi * F0 * time)
    columns = {"time": time, "vpa": np.full(time.size, 3.0), "ipa": np.full(time.size, 0.01)}
    for name in ("main", "aux"):
        columns.update({f"src_{name}": carrier, f"out_{name}": carrier,
                        f"{name}_id": np.full(time.size, -1e-3), f"{name}_d": 1.5 - carrier,
                        f"{name}_g": 0.4 + carrier, f"{name}_m": 1.0 - carrier})
    if stop is not None:
        keep = time <= stop
        columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(MeasurementError, match=f"asks for {steps}"):
        path_tables(Table("path", columns), steps)

