# ============================================================================
# test_powerup.py   power-up settling, VCE and the detector loop bench
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from licwave import post, transient
from licwave.spdata import BenchDataError

CASES = Path(__file__).parent / "cases" / "powerup"
NODES = len(post.POWERUP_NODES)


# ----------------------------------------------------------------------------
# Settling against the operating point
# ----------------------------------------------------------------------------

def test_settle_is_the_last_exit_from_the_band():
    time = np.arange(0, 1500e-9, 1e-9)
    # off until 400 ns, 1.3 V until 700 ns, then at the operating point
    value = np.where(time < 400e-9, 0.0, np.where(time < 700e-9, 1.3, 1.2))
    assert transient.settle_to(time, value, 1.2) == pytest.approx(700e-9)


def test_settle_band_is_one_percent_of_the_final_value():
    time = np.arange(0, 100e-9, 1e-9)
    # 1.5 % low until 50 ns, then 0.5 % low
    value = np.where(time < 20e-9, 0.0, np.where(time < 50e-9, 0.985, 0.995))
    assert transient.settle_to(time, value, 1.0) == pytest.approx(50e-9)
    assert transient.settle_to(time, value, 1.0, band=0.02) == pytest.approx(20e-9)


def test_settle_against_the_operating_point_not_the_record_end():
    time = np.arange(0, 100e-9, 1e-9)
    # flat at 1.15 V from 30 ns, which the operating point puts 4 % low
    value = np.where(time < 30e-9, 0.0, 1.15)
    with pytest.raises(ValueError, match="ends outside"):
        transient.settle_to(time, value, 1.2)
    assert transient.settle_to(time, value, 1.15) == pytest.approx(30e-9)


def test_settle_refuses_bad_records():
    time = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(ValueError, match="starts inside"):
        transient.settle_to(time, np.full(10, 1.2), 1.2)
    with pytest.raises(ValueError):
        transient.settle_to(time, np.full(10, np.nan), 1.2)
    with pytest.raises(ValueError):
        transient.settle_to(time, np.zeros(10), 0.0)
    with pytest.raises(ValueError):
        transient.settle_to(time[::-1], np.zeros(10), 1.2)


# ----------------------------------------------------------------------------
# Power-up folder
# ----------------------------------------------------------------------------

def _folder(tmp_path, settled_at=None, op=True, vce="1.21\n1.05\n1.48\n"):
    """Every node at zero until its settling time (default 900 ns + 10 ns a
    node), then at its operating point 0.5 V + 0.1 V a node."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    settled_at = settled_at or [900e-9 + 10e-9 * k for k in range(NODES)]
    final = 0.5 + 0.1 * np.arange(NODES)
    time = np.arange(0, 1500e-9, 1e-9)
    rows = []
    for t in time:
        rows.append(" ".join(f"{t:.6e} {final[k] if t >= settled_at[k] else 0.0:.6e}" for k in range(NODES)))
    (tmp_path / "powerup.txt").write_text("\n".join(rows) + "\n")
    if op:
        (tmp_path / "op.txt").write_text("".join(f"{k} {v}\n" for k, v in enumerate(final)))
    if vce is not None:
        (tmp_path / "hbt_vce.txt").write_text("".join(f"{k} {line}\n" for k, line in enumerate(vce.split())))
    return tmp_path


def test_powerup_folder(tmp_path):
    result = post.powerup(_folder(tmp_path))
    assert result["settle_ns_iref"] == pytest.approx(900.0)
    assert result["settle_ns_vmf"] == pytest.approx(980.0)
    assert result["settle_ns_det_out"] == pytest.approx(1000.0)
    assert result["settle_ns_max"] == pytest.approx(1000.0)
    # the detector's own HBT holds the run's greatest VCE
    assert result["vce_max_v"] == pytest.approx(1.48)
    assert result["det_vce_max_v"] == pytest.approx(1.48)


@pytest.mark.parametrize("late, early", [(1, 4), (4, 1)])
def test_powerup_latest_node_in_both_orders(tmp_path, late, early):
    settled_at = [500e-9] * NODES
    settled_at[late] = 1300e-9
    settled_at[early] = 800e-9
    result = post.powerup(_folder(tmp_path, settled_at))
    assert result["settle_ns_max"] == pytest.approx(1300.0)


@pytest.mark.parametrize("vce, whole, detector", [("1.21 1.05 0.98", 1.21, 0.98),
                                                  ("0.98 1.05 1.21", 1.21, 1.21)])
def test_powerup_vce_whole_and_detector_in_both_orders(tmp_path, vce, whole, detector):
    result = post.powerup(_folder(tmp_path, vce=vce))
    assert result["vce_max_v"] == pytest.approx(whole)
    assert result["det_vce_max_v"] == pytest.approx(detector)


def test_powerup_fails_without_the_operating_point(tmp_path):
    with pytest.raises(BenchDataError, match="op.txt"):
        post.powerup(_folder(tmp_path, op=False))


def test_powerup_fails_without_the_second_pass(tmp_path):
    with pytest.raises(BenchDataError, match="hbt_vce.txt"):
        post.powerup(_folder(tmp_path, vce=None))


def test_powerup_fails_on_a_short_operating_point(tmp_path):
    folder = _folder(tmp_path)
    lines = (folder / "op.txt").read_text().splitlines()
    (folder / "op.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchDataError, match="values for"):
        post.powerup(folder)


def test_powerup_fails_on_a_node_still_moving(tmp_path):
    settled_at = [900e-9] * NODES
    settled_at[2] = 2000e-9
    with pytest.raises(BenchDataError, match="vcas1"):
        post.powerup(_folder(tmp_path, settled_at))


def test_powerup_fails_on_a_garbled_row(tmp_path):
    folder = _folder(tmp_path)
    with open(folder / "powerup.txt", "a") as table:
        table.write("1.5e-06 0.5 garbled\n")
    with pytest.raises(BenchDataError):
        post.powerup(folder)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(1, 11, 401)


def poles(gain, count, pole_hz=1e6):
    return gain / (1 + 1j * FREQUENCY / pole_hz) ** count


def test_one_pole_loop():
    # |T| = 1 at sqrt(99) MHz, phase -atan(sqrt(99)) = -84.26 deg
    result = transient.loop_margins(FREQUENCY, poles(10, 1))
    assert result["loop_gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert result["crossing_hz"] == pytest.approx(9.95e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(95.74, abs=0.3)
    assert "gain_margin_db" not in result


def test_two_pole_loop():
    # |T| = 10 / (1 + x^2) = 1 at x = 3, phase -2 atan 3 = -143.13 deg
    result = transient.loop_margins(FREQUENCY, poles(10, 2))
    assert result["crossing_hz"] == pytest.approx(3e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(36.87, abs=0.3)


def test_three_pole_gain_margin():
    # phase -180 deg at x = sqrt(3), where |T| = 10 / 8
    result = transient.loop_margins(FREQUENCY, poles(10, 3))
    assert result["gain_margin_db"] == pytest.approx(-1.94, abs=0.05)
    assert result["phase_margin_deg"] < 0


def test_loop_below_0_db_has_no_phase_margin():
    result = transient.loop_margins(FREQUENCY, poles(0.5, 2))
    assert result["loop_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert result["peak_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert result["peak_phase_margin_deg"] == pytest.approx(180.0, abs=0.01)
    assert "phase_margin_deg" not in result and "crossing_hz" not in result


def test_loop_with_positive_feedback_at_rest_fails():
    with pytest.raises(ValueError, match="negative feedback"):
        transient.loop_margins(FREQUENCY, -poles(10, 1))


def test_loop_refuses_nan_and_a_falling_grid():
    loop = poles(10, 1)
    loop[5] = np.nan
    with pytest.raises(ValueError):
        transient.loop_margins(FREQUENCY, loop)
    with pytest.raises(ValueError):
        transient.loop_margins(FREQUENCY[::-1], poles(10, 1))


def _loop_file(folder, loop):
    (folder / "loop.txt").write_text("".join(f"{f:.8e} {v.real:.10e} {v.imag:.10e}\n"
                                             for f, v in zip(FREQUENCY, loop)))
    return folder


def test_det_loop_folder(tmp_path):
    result = post.det_loop(_loop_file(tmp_path, poles(10, 2)))
    assert result["phase_margin_deg"] == pytest.approx(36.87, abs=0.3)


def test_det_loop_below_0_db_says_so(tmp_path, capsys):
    result = post.det_loop(_loop_file(tmp_path, poles(0.5, 1)))
    assert "phase_margin_deg" not in result
    assert "never reaches 0 dB" in capsys.readouterr().err


def test_det_loop_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(BenchDataError):
        post.det_loop(tmp_path)
    (tmp_path / "loop.txt").write_text("1e3 0.5\n")
    with pytest.raises(BenchDataError):
        post.det_loop(tmp_path)


# ----------------------------------------------------------------------------
# Loop break
# ----------------------------------------------------------------------------

def test_open_loop_moves_the_gate_inside_its_cell_only():
    text = (CASES / "cells.spice").read_text()
    opened = post.open_loop(text, "power_detector", "xm7")
    lines = opened.splitlines()
    assert "XM7 e loop_gate vss vss sg13_hv_nmos w=4e-06 l=5e-07 ng=1 m=4" in lines
    assert "XMS n7 n7 vss vss sg13_hv_nmos w=4e-06 l=5e-07 ng=1 m=1" in lines
    end = lines.index(".ends power_detector")
    assert lines[end - 3:end] == ["Lloop_break n7 loop_gate 1e9", "Cloop_drive loop_gate loop_drive 1",
                                  "Vloop_drive loop_drive vss dc 0 ac 1"]
    assert opened.count("loop_gate") == 3


def test_open_loop_needs_its_device_once():
    text = (CASES / "cells.spice").read_text()
    with pytest.raises(BenchDataError, match="no xm8"):
        post.open_loop(text, "power_detector", "xm8")
    with pytest.raises(BenchDataError, match="no xm7"):
        post.open_loop(text, "rf", "xm7")
    doubled = text.replace("XMS n7 n7", "XM7 n7 n7")
    with pytest.raises(BenchDataError, match="twice"):
        post.open_loop(doubled, "power_detector", "xm7")


def test_loop_scripts_write_the_open_deck(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    post.loop_scripts(tmp_path)
    deck = (tmp_path / "open.sp").read_text().splitlines()
    assert ".include open_cells.spice" in deck and ".include cells.spice" not in deck
    assert "quit" not in deck and not any("hbt_scripts" in line for line in deck)
    assert "loop_gate" in (tmp_path / "open_cells.spice").read_text()


def test_loop_scripts_need_the_cells(tmp_path):
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    with pytest.raises(BenchDataError, match="cells.spice"):
        post.loop_scripts(tmp_path)
