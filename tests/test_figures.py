# ============================================================================
# test_figures.py   bench figures on signals with known answers
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from licwave import figures, post
from licwave.spdata import BenchDataError, read_complex, read_table


# ----------------------------------------------------------------------------
# Gain steps
# ----------------------------------------------------------------------------

def test_steps_pick_the_least_and_greatest_in_both_orders():
    rising = {0: 0.0, 1: 1.6, 2: 4.5, 3: 6.8}
    assert figures.step_figures(rising) == pytest.approx(
        {"step_min_db": 1.6, "step_max_db": 2.9, "range_db": 6.8})
    swapped = {0: 0.0, 1: 2.9, 2: 4.5, 3: 6.8}
    assert figures.step_figures(swapped) == pytest.approx(
        {"step_min_db": 1.6, "step_max_db": 2.9, "range_db": 6.8})


def test_a_falling_gain_gives_negative_steps():
    result = figures.step_figures({0: 10.0, 1: 8.0, 2: 5.0})
    assert result["step_max_db"] == pytest.approx(-2.0)
    assert result["range_db"] == pytest.approx(-5.0)


def test_steps_refuse_a_missing_code():
    with pytest.raises(ValueError):
        figures.step_figures({0: 0.0, 2: 4.0})


# ----------------------------------------------------------------------------
# Tones and compression
# ----------------------------------------------------------------------------

def test_tone_amplitude_of_a_known_sine():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = 0.3 * np.sin(2 * np.pi * 14e9 * time + 0.4) + 0.7 + 0.05 * np.sin(2 * np.pi * 28e9 * time)
    assert figures.tone_amplitude(time, value, 14e9, 8) == pytest.approx(0.3, rel=1e-3)
    assert figures.tone_amplitude(time, value, 28e9, 8) == pytest.approx(0.05, rel=1e-2)


def test_tone_amplitude_refuses_a_short_record():
    time = np.arange(0, 0.2e-9, 1e-12)
    with pytest.raises(ValueError):
        figures.tone_amplitude(time, np.sin(time), 14e9, 8)


def test_dbm_of_a_known_swing():
    # 1 V peak across 100 ohm is 5 mW
    assert figures.dbm_of_differential_peak(1.0) == pytest.approx(10 * np.log10(5))


def test_compression_point_of_a_tanh_stage():
    pin = np.concatenate(([-70.0], np.arange(-40, -10, 0.5)))
    gain_db = 20.0
    swing = np.sqrt(2 * 100 * 1e-3 * 10 ** ((pin + gain_db) / 10))
    limit = 0.2
    out = limit * np.tanh(swing / limit)
    pout = figures.dbm_of_differential_peak(out)
    # an amplitude-only limiter compresses 1 dB where tanh(x)/x is 10^(-1/20)
    x = brentq(lambda u: np.tanh(u) / u - 10 ** (-1 / 20), 0.1, 2.0)
    expected = figures.dbm_of_differential_peak(limit * np.tanh(x))
    assert figures.compression_point(pin, pout) == pytest.approx(expected, abs=0.1)
    assert figures.compression_point(pin[::-1], pout[::-1]) == pytest.approx(expected, abs=0.1)


def test_compression_point_refuses_a_linear_sweep():
    pin = np.arange(-40, -20, 1.0)
    with pytest.raises(ValueError):
        figures.compression_point(pin, pin + 20)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def test_detector_cut_and_lowest_reading():
    zero = np.full(4, 1.5)
    reading = np.array([0.004, 0.010, 0.020, 0.050])
    result = figures.detector_figures(zero, zero - reading)
    assert result["det_low_mv"] == pytest.approx(4.0)
    assert result["det_cut_min_pct"] == pytest.approx(50.0)
    swapped = np.array([0.004, 0.010, 0.040, 0.050])
    assert figures.detector_figures(zero, zero - swapped)["det_cut_min_pct"] == pytest.approx(20.0)


def test_detector_reading_is_a_fall():
    zero = np.full(3, 1.5)
    rising = zero + np.array([0.01, 0.02, 0.04])
    with pytest.raises(ValueError):
        figures.detector_figures(zero, rising)


# ----------------------------------------------------------------------------
# Phase spread
# ----------------------------------------------------------------------------

def test_phase_spread_across_the_branch_cut():
    gains = np.exp(1j * np.radians([178.0, -179.0, 176.0]))
    assert figures.rf.phase_spread_deg(gains) == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        read_table(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("1.4e10 0.5 0.1\n1.4e10 nonsense 0.2\n")
    with pytest.raises(BenchDataError):
        read_complex(path, 1)


def test_short_row_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("1.4e10 0.5 0.1\n1.5e10 0.5\n")
    with pytest.raises(BenchDataError):
        read_complex(path, 1)


def test_post_fails_without_its_files(tmp_path, capsys):
    assert post.main(["codes", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_codes_post_prints_steps(tmp_path, capsys):
    for code in range(8):
        gain = 10 ** ((2.4 * code - 5) / 20) * np.exp(1j * 0.1 * code)
        (tmp_path / f"gain_code{code}.txt").write_text(f"1.4e10 {gain.real} {gain.imag}\n")
    assert post.main(["codes", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "step_min_db = 2.4" in out
    assert "range_db = 16.8" in out
