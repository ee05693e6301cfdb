# =============================================================================
# test_model_answers.py : model figures against hand-computed answers
# =============================================================================

import math

import numpy as np
import pytest

from model import evm
from model.bench import measure_evm, shares, signal_figures, through_model, write_deck
from model.records import corner_record
from model.unbalanced_model import (
    InputHybrid, OutputHybrid, SubPaTable, UnbalancedModel, dbm_to_watt, power_wave,
    wave_power, watt_to_dbm)

SPLIT_DB = 10 * math.log10(2)
QUADRATURE = 1 / math.sqrt(2)


# -----------------------------------------------------------------------------
# Hand-built amplifier
# -----------------------------------------------------------------------------

# Equal sub-PAs behind lossless 3 dB hybrids: each takes half the drive and
# the output holds all of their power, so Pout = G(Pin - 3.01 dB) Pin and the
# output phase is the sub-PA's own less 90 degrees. The tables sit on the
# sweep's points less 3.01 dB, so the model reads them without interpolating.
SWEEP_PIN   = [0.0, 4.0, 8.0, 10.0, 12.0, 14.0]
SWEEP_POUT  = [10.0, 14.0, 17.5, 19.0, 20.0, 20.5]
SWEEP_DE    = [5.0, 12.0, 25.0, 35.0, 45.0, 50.0]
SWEEP_PHASE = [0.0, 0.0, 2.0, 5.0, 10.0, 20.0]
VDD         = 3.0


def compressing_model(idle=0.0):
    pin = np.array(SWEEP_PIN)
    pout = np.array(SWEEP_POUT)
    gain = 10 ** ((pout - pin) / 20) * np.exp(1j * np.radians(SWEEP_PHASE))
    pdc = dbm_to_watt(pout) / (np.array(SWEEP_DE) / 100)
    idc = (pdc / VDD - idle) / 2
    table = {"pin_dbm": pin - SPLIT_DB, "gain": gain, "idc": idc}
    return UnbalancedModel(InputHybrid.ideal(QUADRATURE), SubPaTable("main", **table),
                           SubPaTable("aux", **table), OutputHybrid.ideal(QUADRATURE),
                           VDD, idle)


def test_hand_built_model_gives_its_own_sweep():
    rows = compressing_model(idle=2e-4).sweep(SWEEP_PIN)
    assert np.allclose(rows["pout_dbm"], SWEEP_POUT, atol=1e-9)
    assert np.allclose(rows["de_pct"], SWEEP_DE, atol=1e-9)
    assert not rows["beyond"].any()


# -----------------------------------------------------------------------------
# Back-off point
# -----------------------------------------------------------------------------

# The peak is 20.5 dBm, so 6 dB of back-off is 14.5 dBm of output, a seventh
# of the way from the 14 dBm step to the 17.5 dBm step:
#   DE   = 12 + (25 - 12) / 7      = 13.857143 %
#   gain = 10 + (9.5 - 10) / 7     = 9.928571 dB
# Read on the drive axis, 6 dB below the top drive of 14 dBm is the 8 dBm
# step (25 %), and 3 dB of output back-off is the 17.5 dBm step (25 %).
def test_back_off_is_six_db_of_output_power():
    figures, _ = compressing_model().figures(np.array(SWEEP_PIN))
    assert figures["psat_dbm"] == pytest.approx(20.5, abs=1e-9)
    assert figures["de_peak_pct"] == pytest.approx(50.0, abs=1e-9)
    assert figures["de_bo_pct"] == pytest.approx(12 + 13 / 7, abs=1e-6)
    assert figures["de_ratio"] == pytest.approx((12 + 13 / 7) / 50, abs=1e-8)
    assert figures["gain_bo_db"] == pytest.approx(10 - 0.5 / 7, abs=1e-6)
    assert figures["gain_ss_db"] == pytest.approx(10.0, abs=1e-9)


# -----------------------------------------------------------------------------
# AM-PM
# -----------------------------------------------------------------------------

# The output leads the input by the sub-PA's phase less the hybrids' 90
# degrees, and a phase that rises with drive rises in the sweep.
def test_am_pm_keeps_its_sign():
    figures, rows = compressing_model().figures(np.array(SWEEP_PIN))
    assert np.allclose(rows["phase_deg"], np.array(SWEEP_PHASE) - 90.0, atol=1e-9)
    assert figures["ampm_deg"] == pytest.approx(20.0, abs=1e-9)

    model = UnbalancedModel(InputHybrid(1.0, 0.0), SubPaTable("main", [0.0, 10.0],
                                                              [1.0, 1j], [0.0, 0.0]),
                            SubPaTable("aux", [0.0, 10.0], [1.0, 1.0], [0.0, 0.0]),
                            OutputHybrid(1.0, 0.0, 0.0, 1.0), VDD, 1e-3)
    assert model.sweep([10.0])["phase_deg"][0] == pytest.approx(90.0, abs=1e-9)


# -----------------------------------------------------------------------------
# Hybrid shares
# -----------------------------------------------------------------------------

def test_path_deck_drives_each_path_with_its_own_share(tmp_path):
    hybrid = InputHybrid(0.5 + 0.0j, -0.8j)
    assert shares(hybrid) == pytest.approx({"share_main": 0.25, "share_aux": 0.64})

    template = tmp_path / "path.sp"
    template.write_text("path\n.param share_main = 1\n.param share_aux = 1\n.end\n")
    deck = write_deck(template, tmp_path, "deck", "h", "n", shares(hybrid))
    assert ".param share_main = 0.25" in deck.read_text().splitlines()
    assert ".param share_aux = 0.64" in deck.read_text().splitlines()


# Coupling 0.5 sends a quarter of the drive to the main (10 dB) and three
# quarters to the aux (4 dB), and the output takes sqrt(0.75) of the main's
# wave and 0.5 of the aux's:
#   Pout / Pin = (0.5 sqrt(0.75) (sqrt(10) + sqrt(10^0.4)))^2 = 4.22543
def test_unequal_sub_pas_behind_unequal_hybrids():
    model = UnbalancedModel(InputHybrid.ideal(0.5),
                            SubPaTable("main", [-40.0, 40.0], [10 ** 0.5] * 2, [0.0, 0.0]),
                            SubPaTable("aux", [-40.0, 40.0], [10 ** 0.2] * 2, [0.0, 0.0]),
                            OutputHybrid.ideal(0.5), VDD, 1e-3)
    ratio = (0.5 * math.sqrt(0.75) * (math.sqrt(10) + math.sqrt(10 ** 0.4))) ** 2
    assert ratio == pytest.approx(4.22543, abs=1e-5)
    assert model.sweep([0.0])["gain_db"][0] == pytest.approx(10 * math.log10(ratio), abs=1e-9)
    state = model.envelope(np.array([power_wave(1e-3)]))
    assert state["p_main"][0] == pytest.approx(10 * 0.25e-3)
    assert state["p_aux"][0] == pytest.approx(10 ** 0.4 * 0.75e-3)


# -----------------------------------------------------------------------------
# Modulated signal
# -----------------------------------------------------------------------------

# Half the samples deliver 1 mW from 4 mW of supply, half 4 mW from 8 mW. The
# mean efficiency is the ratio of the mean powers, 5 / 12 = 41.667 %, not the
# mean of the two efficiencies, 37.5 %.
def test_mean_efficiency_is_the_ratio_of_mean_powers():
    wave = evm.ofdm_qam256(3, 2)
    low = np.arange(wave.size) % 2 == 0
    state = {"out":    wave,
             "p_out":  np.where(low, 1e-3, 4e-3),
             "pdc":    np.where(low, 4e-3, 8e-3),
             "beyond": low & (np.arange(wave.size) < 64)}
    figures = signal_figures(wave, state)
    assert figures["evm_de_pct"] == pytest.approx(100 * 5 / 12, abs=1e-9)
    assert figures["evm_pout_dbm"] == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert figures["evm_beyond_pct"] == pytest.approx(100 * 32 / 512, abs=1e-9)
    assert figures["evm_pct"] == pytest.approx(0.0, abs=1e-9)


def linear_model(gain_db=12.0, idc=10e-3):
    """3 dB hybrids and equal linear sub-PAs: 12 dB of gain, 60 mW of supply."""
    table = {"pin_dbm": [-80.0, 50.0], "gain": [10 ** (gain_db / 20)] * 2, "idc": [idc] * 2}
    return UnbalancedModel(InputHybrid.ideal(QUADRATURE), SubPaTable("main", **table),
                           SubPaTable("aux", **table), OutputHybrid.ideal(QUADRATURE),
                           VDD, 0.0)


def test_test_signals_have_unit_mean_power():
    signal = evm.ofdm_qam256(7, 8)
    assert np.mean(np.abs(signal) ** 2) == pytest.approx(1.0, abs=1e-12)
    shaped = evm.clip_and_filter(signal, 7.2, 8)
    assert np.mean(np.abs(shaped) ** 2) == pytest.approx(1.0, abs=1e-12)


# A unit-power signal through 12 dB of gain gives a mean output of 0 dBm from
# a mean available drive of -12 dBm, which is the level reported.
def test_drive_level_gives_the_mean_output():
    signal = evm.clip_and_filter(evm.ofdm_qam256(8, 8), 7.2, 8)
    level, wave, state = through_model(linear_model(), signal, 0.0)
    assert level == pytest.approx(-12.0, abs=1e-6)
    assert watt_to_dbm(np.mean(wave_power(wave))) == pytest.approx(-12.0, abs=1e-6)
    assert watt_to_dbm(np.mean(state["p_out"])) == pytest.approx(0.0, abs=1e-6)


# The EVM signal is set 7.2 dB below the peak it is given: 20 dBm of peak
# gives 12.8 dBm of mean output (19.055 mW) from 0.8 dBm of drive, against
# 3 V times 20 mA of supply, so the mean efficiency is 31.758 %.
def test_evm_signal_sits_its_papr_below_the_peak():
    figures = measure_evm(linear_model(), 20.0)
    assert figures["evm_pout_dbm"] == pytest.approx(12.8, abs=1e-6)
    assert figures["evm_pin_dbm"] == pytest.approx(0.8, abs=1e-6)
    assert figures["evm_de_pct"] == pytest.approx(100 * 10 ** 1.28 / 60, abs=1e-4)
    assert figures["evm_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["evm_beyond_pct"] == 0.0


# The records' model tops out at +12 dBm of drive, 24 dBm out, and each row
# sits its back-off below that.
def test_records_rows_sit_their_back_off_below_the_peak():
    signal = evm.clip_and_filter(evm.ofdm_qam256(9, 4), 7.2, 8)
    psat, rows = corner_record(linear_model(), signal)
    assert psat == pytest.approx(24.0, abs=1e-9)
    for row in rows:
        assert row["evm_pout_dbm"] == pytest.approx(24.0 - row["backoff_db"], abs=1e-6)
        assert row["evm_de_pct"] == pytest.approx(
            100 * 10 ** ((24.0 - row["backoff_db"]) / 10) / 60, rel=1e-6)
