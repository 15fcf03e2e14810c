# ============================================================================
# test_testmode.py   detector readings, settling and VCE of the test mode
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from licwave import figures, post, transient
from licwave.spdata import BenchDataError

CASES = Path(__file__).parent / "cases" / "testmode"


# ----------------------------------------------------------------------------
# Cuts and the lowest reading
# ----------------------------------------------------------------------------

def test_rising_reading_cut_and_lowest_in_both_orders():
    zero = np.full(4, 0.5)
    reading = np.array([0.004, 0.010, 0.020, 0.050])
    result = figures.detector_figures(zero, zero + reading, rising=True)
    assert result["det_low_mv"] == pytest.approx(4.0)
    assert result["det_cut_min_pct"] == pytest.approx(50.0)
    swapped = np.array([0.004, 0.010, 0.040, 0.050])
    result = figures.detector_figures(zero, zero + swapped, rising=True)
    assert result["det_cut_min_pct"] == pytest.approx(20.0)


def test_rising_reading_refuses_a_fall():
    zero = np.full(3, 0.5)
    with pytest.raises(ValueError):
        figures.detector_figures(zero, zero - np.array([0.01, 0.02, 0.04]), rising=True)


def test_detector_figures_refuse_nan_and_unpaired_rows():
    zero = np.full(3, 0.5)
    with pytest.raises(ValueError):
        figures.detector_figures(zero, np.array([0.51, np.nan, 0.54]), rising=True)
    with pytest.raises(ValueError):
        figures.detector_figures(zero, np.array([0.51, 0.52]), rising=True)


# ----------------------------------------------------------------------------
# Settling and VCE
# ----------------------------------------------------------------------------

def test_settling_gives_each_move_with_its_sign():
    moves = figures.settling_figures({"zero": ([1.0, 1.1], [0.9999, 1.1]),
                                      "tone": ([1.2, 1.3], [1.2, 1.3002])})
    assert moves["zero_move_uv_code0"] == pytest.approx(100.0)
    assert moves["zero_move_uv_code1"] == pytest.approx(0.0, abs=1e-6)
    assert moves["tone_move_uv_code1"] == pytest.approx(-200.0)
    assert len(moves) == 4


def test_settling_refuses_inf_and_unequal_windows():
    with pytest.raises(ValueError):
        figures.settling_figures({"zero": ([1.0], [np.inf])})
    with pytest.raises(ValueError):
        figures.settling_figures({"zero": ([1.0, 1.1], [1.0, 1.1]), "tone": ([1.2], [1.2])})
    with pytest.raises(ValueError):
        figures.settling_figures({})


def test_greatest_vce_in_both_orders():
    assert figures.greatest_vce([1.2, 1.45, 0.9], ["a", "b", "c"]) == (pytest.approx(1.45), "b")
    assert figures.greatest_vce([0.9, 1.45, 1.2], ["c", "b", "a"]) == (pytest.approx(1.45), "b")


def test_greatest_vce_refuses_a_missing_device_and_nan():
    with pytest.raises(ValueError):
        figures.greatest_vce([1.2, 1.3], ["a", "b", "c"])
    with pytest.raises(ValueError):
        figures.greatest_vce([1.2, np.nan], ["a", "b"])


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def _folder(tmp_path, readings=True, vce=True, tone_moves=None):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    if readings:
        # readings 3, 6, 12, ... mV above the mean of the zero values around the
        # tone, which drift up 0.2 mV within each code; code 2's first zero still moves
        zero = 0.4 + 0.001 * np.arange(8)
        after = zero + 0.0002
        tone = zero + 0.0001 + 0.003 * 2.0 ** np.arange(8)
        zero_early = zero.copy()
        zero_early[2] -= 50e-6
        # tone_moves gives a code's rise over the last nanosecond, in percent of its reading
        tone_early = tone.copy()
        for code, share in (tone_moves or {}).items():
            tone_early[code] -= share / 100 * 0.003 * 2.0 ** code
        columns = [zero, tone, after, zero_early, tone_early, after]
        rows = [" ".join(f"{zero[k]} {column[k]}" for column in columns) for k in range(8)]
        (tmp_path / "readings.txt").write_text("\n".join(rows) + "\n")
    if vce:
        (tmp_path / "hbt_vce.txt").write_text("0 1.31\n1 0.82\n")
    return tmp_path


def test_testmode_folder(tmp_path):
    result = post.testmode(_folder(tmp_path))
    assert result["det_low_mv"] == pytest.approx(3.0)
    assert result["det_cut_min_pct"] == pytest.approx(50.0)
    assert result["zero_move_uv_code2"] == pytest.approx(50.0)
    assert result["tone_move_uv_code7"] == pytest.approx(0.0, abs=1e-6)
    assert result["baseline_drift_uv_code5"] == pytest.approx(200.0)
    assert result["vce_max_v"] == pytest.approx(1.31)
    assert result["reading_move_max_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("moves", [{7: 3.0, 2: -2.0}, {7: -2.0, 2: 3.0}, {7: 2.0, 2: -3.0}])
def test_greatest_reading_move_in_both_orders_and_signs(tmp_path, moves):
    result = post.testmode(_folder(tmp_path, tone_moves=moves))
    assert result["reading_move_max_pct"] == pytest.approx(3.0, abs=1e-6)
    assert result["reading_move_pct_code7"] == pytest.approx(moves[7], abs=1e-6)
    assert result["reading_move_pct_code2"] == pytest.approx(moves[2], abs=1e-6)
    assert result["reading_move_pct_code4"] == pytest.approx(0.0, abs=1e-6)


def test_reading_move_of_a_code_7_reading_still_rising():
    # 7.9 mV over the last nanosecond of a 254.8 mV reading: 3.1 %
    shares = transient.reading_moves([0.5, 0.5], [0.502, 0.7548], [0.502, 0.7469])
    assert shares[1] == pytest.approx(3.100, abs=0.001)
    assert shares[0] == 0


def test_reading_move_refuses_a_code_without_a_reading_and_nan():
    with pytest.raises(ValueError):
        transient.reading_moves([0.5, 0.5], [0.5, 0.7], [0.5, 0.69])
    with pytest.raises(ValueError):
        transient.reading_moves([0.5, 0.5], [0.51, np.nan], [0.51, 0.69])
    with pytest.raises(ValueError):
        transient.reading_moves([0.5], [0.51, 0.7], [0.51, 0.69])
    with pytest.raises(ValueError):
        transient.greatest_move([])


@pytest.mark.parametrize("missing", ["readings", "vce"])
def test_testmode_fails_on_missing_files(tmp_path, missing):
    with pytest.raises(BenchDataError):
        post.testmode(_folder(tmp_path, **{missing: False}))


def test_testmode_fails_on_a_short_table(tmp_path):
    folder = _folder(tmp_path)
    lines = (folder / "readings.txt").read_text().splitlines()
    (folder / "readings.txt").write_text("\n".join(lines[:7]) + "\n")
    with pytest.raises(BenchDataError):
        post.testmode(folder)


def test_testmode_fails_when_a_device_has_no_vce(tmp_path):
    folder = _folder(tmp_path)
    (folder / "hbt_vce.txt").write_text("0 1.31\n")
    with pytest.raises(ValueError):
        post.testmode(folder)


def test_second_pass_saves_every_hbt_and_drops_the_first_pass(tmp_path):
    folder = _folder(tmp_path)
    post.hbt_scripts(folder)
    text = (folder / "pass.sp").read_text()
    assert "hbt_scripts" not in text and "source pass.sp" not in text
    assert "\nquit\n" not in text
    assert "save v(xdut.ea)" in text and "save v(out)" in text and "save v(vdd)" in text
    assert "let hbt_vce[0] = vecmax(v(vdd)-v(xdut.ea))" in text
    assert "let hbt_vce[1] = vecmax(v(out)-0)" in text
    assert text.index("setplot tran1") < text.index("let hbt_vce[1]") < text.index(".endc")


def test_second_pass_needs_a_control_block(tmp_path):
    folder = _folder(tmp_path)
    (folder / "run.sp").write_text("* no control\n.include cells.spice\nXdut vdd out 0 pair\n.end\n")
    with pytest.raises(BenchDataError):
        post.hbt_scripts(folder)
