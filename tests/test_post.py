# ============================================================================
# test_post.py   bench post-processing from written run folders
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from licwave import figures, post
from licwave.spdata import BenchDataError

GRID = skrf.Frequency(1, 60, 119, "GHz")
MEDIA = skrf.media.DefinedGammaZ0(GRID, z0=50)
NOISE_GRID = np.linspace(8e9, 20e9, 13)

# single-ended ports to (d1, d2, c1, c2), the usual mixed-mode definition
MIXING = np.array([[1, -1, 0, 0],
                   [0, 0, 1, -1],
                   [1, 1, 0, 0],
                   [0, 0, 1, 1]]) / np.sqrt(2)


def single_ended(sdd, scc=None):
    """Four-port (f, 4, 4) with the given differential and common-mode two-ports."""
    sdd = np.asarray(sdd, complex)
    scc = flat(0.2, 0.1, 0.2, 0.1) if scc is None else np.asarray(scc, complex)
    smm = np.zeros((sdd.shape[0], 4, 4), complex)
    smm[:, :2, :2], smm[:, 2:, 2:] = sdd, scc
    return MIXING.T @ smm @ MIXING


def pair(path):
    """Four-port (inp, inn, outp, outn) from one two-port on each line."""
    s4 = np.zeros((len(path.f), 4, 4), complex)
    for a, b in ((0, 2), (1, 3)):
        s4[:, a, a], s4[:, a, b] = path.s[:, 0, 0], path.s[:, 0, 1]
        s4[:, b, a], s4[:, b, b] = path.s[:, 1, 0], path.s[:, 1, 1]
    return s4


def write_sparam_run(folder, s4_by_code, noise=1.2655e-9):
    """Files as the sparam deck writes them: wrdata triples of s_1_1 ... s_4_4."""
    for code, s4 in s4_by_code.items():
        rows = []
        for index, f in enumerate(GRID.f):
            words = []
            for i in range(4):
                for j in range(4):
                    value = s4[index, i, j]
                    words += [f"{f:.8e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
            rows.append(" ".join(words))
        (folder / f"sp_code{code}.txt").write_text("\n".join(rows) + "\n")
    noise = np.broadcast_to(noise, NOISE_GRID.shape)
    (folder / "noise.txt").write_text("".join(f"{f:.8e} {n:.8e}\n" for f, n in zip(NOISE_GRID, noise)))


def flat(sdd21, sdd11=0.1, sdd12=0.01, sdd22=0.1):
    sdd = np.zeros((len(GRID.f), 2, 2), complex)
    sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1] = sdd11, sdd12, sdd21, sdd22
    return sdd


def run_post(bench, folder, capsys):
    code = post.main([bench, str(folder)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, captured.err


# ----------------------------------------------------------------------------
# S-parameters and noise
# ----------------------------------------------------------------------------

def test_attenuator_pair_gives_its_loss(tmp_path, capsys):
    # 6.02 dB on each line, with 10 fF across each output to give S11 a value
    path = MEDIA.attenuator(0.5, db=False) ** MEDIA.shunt_capacitor(10e-15)
    write_sparam_run(tmp_path, {code: pair(path) for code in range(8)})
    code, values, _ = run_post("sparam", tmp_path, capsys)
    assert code == 0
    assert values["gain_min_db"] == pytest.approx(-6.02, abs=0.01)
    assert values["gain_ripple_db"] == pytest.approx(0.0, abs=0.01)
    # 0.25 of the capacitor's 0.0314 at 20 GHz
    assert values["s11_max_db"] == pytest.approx(-42.1, abs=0.1)
    assert values["nf_max_db"] == pytest.approx(3.01, abs=0.005)
    assert values["nf_14g_db"] == pytest.approx(3.01, abs=0.005)
    assert values["phase_spread_deg"] == pytest.approx(0.0, abs=1e-6)
    # k of a 6.02 dB attenuator, (1 + 1/16) / (2/4), which the shunt capacitor keeps
    assert values["k_dd_min"] == pytest.approx(2.125, abs=1e-3)
    assert values["k_cc_min"] == pytest.approx(2.125, abs=1e-3)
    # mu at 60 GHz, where the capacitor gives S22 = -j0.1885 / (2 + j0.1885)
    assert values["mu_dd_min"] == pytest.approx(2.9766, abs=1e-3)


def test_forward_and_reverse_gain_are_not_swapped(tmp_path):
    # 10 dB forward and -30 dB back
    s4 = single_ended(flat(3.1623, sdd12=0.031623))
    write_sparam_run(tmp_path, {code: s4 for code in range(8)})
    result = post.sparam(tmp_path)
    assert result["gain_min_db"] == pytest.approx(10.0, abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_gain_minimum_and_ripple_in_both_orders(tmp_path, rising):
    gain_db = np.interp(GRID.f, [8e9, 20e9], [10.0, 13.0] if rising else [13.0, 10.0])
    s4 = single_ended(flat(10 ** (gain_db / 20)))
    write_sparam_run(tmp_path, {code: s4 for code in range(8)})
    result = post.sparam(tmp_path)
    assert result["gain_min_db"] == pytest.approx(10.0, abs=1e-6)
    assert result["gain_ripple_db"] == pytest.approx(3.0, abs=1e-6)


# Two-ports as S21, S11, S12, S22. TYPED_CASE is the review's complex case
# (mu 1.3105, k 1.8325). HAND_CASE, worked by hand: delta 0.05, k 1.25625 and
# mu 0.75 / 0.675 = 1.1111, both under TYPED_CASE's.
TYPED_CASE = (2.5 * np.exp(1j * np.radians(80)), 0.6 * np.exp(-1j * np.radians(120)),
              0.05 * np.exp(1j * np.radians(40)), 0.5 * np.exp(-1j * np.radians(60)))
HAND_CASE = (2.0, 0.5, 0.1, 0.5)


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_match_and_stability_over_the_codes(tmp_path, worst):
    s4_by_code = {code: single_ended(flat(2.0, sdd11=0.1)) for code in range(8)}
    # mu 1.3105 and k 1.8325 at one code, with S11 at -4.44 dB
    s4_by_code[worst] = single_ended(flat(*TYPED_CASE))
    write_sparam_run(tmp_path, s4_by_code)
    result = post.sparam(tmp_path)
    assert result["s11_max_db"] == pytest.approx(-4.437, abs=1e-3)
    assert result["mu_dd_min"] == pytest.approx(1.3105, abs=1e-4)
    assert result["k_dd_min"] == pytest.approx(1.8325, abs=1e-4)
    # the gain figure is the top code's alone
    assert result["gain_min_db"] == pytest.approx(7.96 if worst == 7 else 6.02, abs=0.01)


def test_common_mode_is_read_apart(tmp_path):
    scc = flat(*TYPED_CASE)
    s4 = single_ended(flat(0.5, sdd11=0.05, sdd12=0.05, sdd22=0.05), scc)
    write_sparam_run(tmp_path, {code: s4 for code in range(8)})
    result = post.sparam(tmp_path)
    assert result["mu_cc_min"] == pytest.approx(1.3105, abs=1e-4)
    assert result["k_cc_min"] == pytest.approx(1.8325, abs=1e-4)
    assert result["gain_min_db"] == pytest.approx(-6.02, abs=0.01)


def common_mode_with(points):
    """Benign Scc with the given (frequency index, case) pairs placed in it."""
    scc = flat(0.2, 0.1, 0.2, 0.1)
    for index, (s21, s11, s12, s22) in points:
        scc[index] = [[s11, s12], [s21, s22]]
    return scc


@pytest.mark.parametrize("hand_at", [(2, 0), (5, -1), (2, -1), (5, 0)])
def test_common_mode_worst_over_codes_and_frequency(tmp_path, hand_at):
    hand_code, hand_index = hand_at
    typed_code, typed_index = 7 - hand_code, -1 - hand_index
    sdd = single_ended(flat(2.0))
    s4_by_code = {code: sdd for code in range(8)}
    s4_by_code[hand_code] = single_ended(flat(2.0), common_mode_with([(hand_index, HAND_CASE)]))
    s4_by_code[typed_code] = single_ended(flat(2.0), common_mode_with([(typed_index, TYPED_CASE)]))
    write_sparam_run(tmp_path, s4_by_code)
    result = post.sparam(tmp_path)
    assert result["k_cc_min"] == pytest.approx(1.25625, abs=1e-4)
    assert result["mu_cc_min"] == pytest.approx(1.1111, abs=1e-4)


@pytest.mark.parametrize("index", [0, -1])
def test_common_mode_worst_at_either_band_edge(tmp_path, index):
    s4_by_code = {code: single_ended(flat(2.0)) for code in range(8)}
    s4_by_code[3] = single_ended(flat(2.0), common_mode_with([(index, TYPED_CASE)]))
    write_sparam_run(tmp_path, s4_by_code)
    result = post.sparam(tmp_path)
    assert result["k_cc_min"] == pytest.approx(1.8325, abs=1e-4)
    assert result["mu_cc_min"] == pytest.approx(1.3105, abs=1e-4)


def test_noise_figure_worst_pick_in_both_orders(tmp_path):
    for noise in (np.linspace(1.2655e-9, 2.1919e-9, 13), np.linspace(2.1919e-9, 1.2655e-9, 13)):
        write_sparam_run(tmp_path, {code: single_ended(flat(2.0)) for code in range(8)}, noise)
        assert post.sparam(tmp_path)["nf_max_db"] == pytest.approx(6.02, abs=0.005)


def test_sparam_needs_every_code_and_nothing_else(tmp_path):
    write_sparam_run(tmp_path, {code: single_ended(flat(2.0)) for code in range(8)})
    (tmp_path / "sp_code3.txt").unlink()
    with pytest.raises(BenchDataError, match="sp_code3"):
        post.sparam(tmp_path)
    write_sparam_run(tmp_path, {code: single_ended(flat(2.0)) for code in range(9)})
    with pytest.raises(BenchDataError, match="sp_code8"):
        post.sparam(tmp_path)


def test_sparam_refuses_a_missing_noise_file(tmp_path):
    write_sparam_run(tmp_path, {code: single_ended(flat(2.0)) for code in range(8)})
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(BenchDataError, match="noise"):
        post.sparam(tmp_path)


def test_sparam_refuses_a_short_row(tmp_path):
    write_sparam_run(tmp_path, {code: single_ended(flat(2.0)) for code in range(8)})
    path = tmp_path / "sp_code5.txt"
    lines = path.read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError):
        post.sparam(tmp_path)


def test_a_perfect_match_is_not_printed_as_minus_infinity(tmp_path, capsys):
    write_sparam_run(tmp_path, {code: pair(MEDIA.attenuator(0.5, db=False)) for code in range(8)})
    with np.errstate(divide="ignore"):
        code, values, err = run_post("sparam", tmp_path, capsys)
    assert code == 1
    assert values == {}
    assert "s11_max_db" in err


# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

def write_codes_run(folder, gains_db):
    for code, gain_db in enumerate(gains_db):
        gain = 10 ** (gain_db / 20) * np.exp(0.3j * code)
        (folder / f"gain_code{code}.txt").write_text(f"1.4e10 {gain.real:.10e} {gain.imag:.10e}\n")


def test_codes_print_each_gain_and_the_steps(tmp_path, capsys):
    write_codes_run(tmp_path, [-1.0, 1.5, 3.6, 6.2, 8.4, 10.9, 13.1, 15.8])
    code, values, _ = run_post("codes", tmp_path, capsys)
    assert code == 0
    assert values["gain_code0_db"] == pytest.approx(-1.0, abs=1e-4)
    assert values["gain_code7_db"] == pytest.approx(15.8, abs=1e-4)
    assert values["step_min_db"] == pytest.approx(2.1, abs=1e-4)
    assert values["step_max_db"] == pytest.approx(2.7, abs=1e-4)
    assert values["range_db"] == pytest.approx(16.8, abs=1e-4)


def test_codes_need_exactly_eight_files(tmp_path, capsys):
    write_codes_run(tmp_path, [0, 2, 4, 6, 8, 10, 12, 14])
    (tmp_path / "gain_code8.txt").write_text("1.4e10 1 0\n")
    code, values, err = run_post("codes", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "gain_code8" in err


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

PERIOD = 1 / 14e9


def write_tone(path, out_peak, emf_peak):
    time = np.arange(0, 2e-9 - 0.5e-12, 1e-12) + 1.4e-9
    out = out_peak * np.sin(2 * np.pi * time / PERIOD + 0.7)
    emf = emf_peak * np.sin(2 * np.pi * time / PERIOD)
    path.write_text("".join(f"{t:.6e} {o:.8e} {t:.6e} {e:.8e}\n" for t, o, e in zip(time, out, emf)))


def write_p1db_run(folder, levels=post.P1DB_LEVELS, gain_db=20.0, limit=0.4):
    for level in levels:
        emf = np.sqrt(0.8 * 10 ** (level / 10))
        # matched input: half the EMF across the input, then the gain and a limiter
        swing = emf / 2 * 10 ** (gain_db / 20)
        write_tone(folder / f"tone_{level}.txt", limit * np.tanh(swing / limit), emf)


def test_compression_of_a_limiter(tmp_path, capsys):
    write_p1db_run(tmp_path)
    code, values, _ = run_post("p1db", tmp_path, capsys)
    assert code == 0
    # tanh(x)/x is -1 dB at x = 0.6125, and 0.4 tanh(0.6125) V peak into 100 ohm is -6.23 dBm
    assert values["op1db_dbm"] == pytest.approx(-6.23, abs=0.1)


def test_compression_needs_the_lowest_level(tmp_path, capsys):
    write_p1db_run(tmp_path)
    (tmp_path / "tone_-45.txt").unlink()
    code, values, err = run_post("p1db", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "tone_-45" in err


def test_compression_refuses_a_level_the_deck_does_not_sweep(tmp_path):
    write_p1db_run(tmp_path, post.P1DB_LEVELS + (-21,))
    with pytest.raises(BenchDataError, match="tone_-21"):
        post.p1db(tmp_path)


def test_compression_refuses_a_drive_off_its_name(tmp_path):
    write_p1db_run(tmp_path)
    write_tone(tmp_path / "tone_-31.txt", 0.1, np.sqrt(0.8 * 10 ** (-29 / 10)))
    with pytest.raises(BenchDataError, match="tone_-31"):
        post.p1db(tmp_path)


def test_limiter_answer_is_the_hand_value():
    x = brentq(lambda u: np.tanh(u) / u - 10 ** (-1 / 20), 0.1, 2.0)
    assert x == pytest.approx(0.6125, abs=1e-3)
    assert figures.dbm_of_differential_peak(0.4 * np.tanh(x)) == pytest.approx(-6.23, abs=0.01)


# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------

def write_channel(path, top_gain_db, low_gain_db, tone=True, output=True, early_top_db=None):
    """The deck's stimulus with a known gain, the top code's gain being
    early_top_db before 5.4 ns where given."""
    time = np.arange(0, 14e-9 + 1e-15, 2.5e-12)
    emf_peak = np.sqrt(0.8 * 1e-4) if tone else 0.0
    gate = ((time > 2.1e-9) & (time < 6e-9)) | (time > 9.1e-9)
    emf = emf_peak * np.sin(2 * np.pi * 14e9 * time) * gate
    gain = np.where(time < 6.05e-9, 10 ** (top_gain_db / 20), 10 ** (low_gain_db / 20))
    if early_top_db is not None:
        gain = np.where(time < 5.4e-9, 10 ** (early_top_db / 20), gain)
    # EMF to matched input is half, and the output follows the input
    out = gain * emf / 2 * output
    path.write_text("".join(f"{t:.6e} {o:.8e} {t:.6e} {e:.8e}\n" for t, o, e in zip(time, out, emf)))


def write_bias(path, shifts=None):
    """Six bias nodes at 1.2 V, node k moved by shifts[k] percent from 5 ns on."""
    time = np.arange(0, 14e-9 + 1e-15, 1e-11)
    columns = []
    for node in range(6):
        share = (shifts or {}).get(node, 0.0) / 100
        columns.append(np.where(time >= 5e-9, 1.2 * (1 + share), 1.2))
    path.write_text("".join(" ".join(f"{t:.6e} {c[k]:.8e}" for c in columns) + "\n"
                            for k, t in enumerate(time)))


def test_channel_gains_of_a_known_record(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0)
    write_bias(tmp_path / "bias.txt")
    code, values, _ = run_post("channel", tmp_path, capsys)
    assert code == 0
    assert values["gain_top_db"] == pytest.approx(21.5, abs=0.01)
    assert values["gain_range_db"] == pytest.approx(17.5, abs=0.01)
    assert values["gain_move_top_db"] == pytest.approx(0.0, abs=0.01)
    assert values["gain_move_low_db"] == pytest.approx(0.0, abs=0.01)
    assert values["bias_shift_max_pct"] == pytest.approx(0.0, abs=1e-6)


def test_channel_shows_a_top_gain_still_rising(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0, early_top_db=21.0)
    write_bias(tmp_path / "bias.txt")
    code, values, _ = run_post("channel", tmp_path, capsys)
    assert code == 0
    assert values["gain_top_db"] == pytest.approx(21.5, abs=0.01)
    assert values["gain_move_top_db"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("shifts", [{1: -2.0, 4: 0.5}, {1: 0.5, 4: -2.0}])
def test_channel_bias_shift_is_the_worst_node_in_both_orders(tmp_path, capsys, shifts):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0)
    write_bias(tmp_path / "bias.txt", shifts)
    code, values, _ = run_post("channel", tmp_path, capsys)
    assert code == 0
    assert values["bias_shift_max_pct"] == pytest.approx(2.0, abs=1e-4)


def test_channel_bias_from_zero_fails(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0)
    (tmp_path / "bias.txt").write_text("".join(" ".join([f"{t:.6e} 0"] * 6) + "\n"
                                               for t in np.arange(0, 14e-9, 1e-10)))
    code, values, err = run_post("channel", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "starts at zero" in err


def test_channel_refuses_a_missing_bias_file(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0)
    code, values, err = run_post("channel", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "bias.txt" in err


def test_channel_without_a_tone_fails(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0, tone=False)
    write_bias(tmp_path / "bias.txt")
    code, values, err = run_post("channel", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "no tone" in err


def test_channel_without_an_output_fails(tmp_path, capsys):
    write_channel(tmp_path / "channel.txt", 21.5, 4.0, output=False)
    write_bias(tmp_path / "bias.txt")
    code, values, err = run_post("channel", tmp_path, capsys)
    assert (code, values) == (1, {})


def test_channel_refuses_a_missing_file(tmp_path, capsys):
    code, values, err = run_post("channel", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "channel.txt" in err


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def test_dc_needs_all_thirty_two_points(tmp_path, capsys):
    for hot in (0, 1):
        for det in (0, 1):
            for code in range(8):
                (tmp_path / f"op_hot{hot}_det{det}_code{code}.raw").write_text("")
    (tmp_path / "op_hot1_det0_code4.raw").unlink()
    code, values, err = run_post("dc", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "op_hot1_det0_code4.raw" in err
    (tmp_path / "op_hot1_det0_code4.raw").write_text("")
    (tmp_path / "op_hot2_det0_code4.raw").write_text("")
    code, values, err = run_post("dc", tmp_path, capsys)
    assert (code, values) == (1, {})
    assert "op_hot2_det0_code4.raw" in err


HBTS = [("xrf.tail", "t_c", "t_b", "0"),
        ("xrf.inp", "i_c", "i_b", "t_c"),
        ("xrf.other", "o_c", "o_b", "o_e")]


def volts(tail_c, input_c, input_b, other_c, segments, vcas2=2.0):
    found = {"t_c": tail_c, "t_b": 0.8, "i_c": input_c, "i_b": input_b,
             "o_c": other_c, "o_b": 1.0, "o_e": 0.3, "xrf.vcas2": vcas2}
    for k in range(7):
        found[f"xrf.sl{k}"] = segments[k]
        found[f"xrf.sd{k}"] = segments[k]
    return found


def test_operating_figures_pick_the_worst_in_both_orders():
    on = [2.0] * 7
    first = (3, volts(tail_c=0.50, input_c=1.10, input_b=1.30, other_c=1.40, segments=on))
    second = (5, volts(tail_c=0.35, input_c=1.60, input_b=1.20, other_c=1.20, segments=[2.0, 2.0, 2.03, 2.0, 2.0, 2.0, 2.0]))
    for points in ([first, second], [second, first]):
        result = figures.operating_figures(points, HBTS, ["xrf.tail"], ["xrf.inp"])
        # greatest VCE: 1.40 - 0.30 = 1.10 against 1.60 - 0.35 = 1.25
        assert result["vce_max_v"] == pytest.approx(1.25)
        assert result["tail_vce_min_v"] == pytest.approx(0.35)
        # base above collector at the first point, 1.30 - 1.10
        assert result["input_vbc_max_v"] == pytest.approx(0.20)
        assert result["onlevel_spread_mv"] == pytest.approx(30.0)


def test_operating_figures_read_the_line_each_segment_is_on():
    # below the code the segment reads its sl line, above it its sd line
    point = volts(0.5, 1.2, 1.0, 1.2, [2.0] * 7)
    point["xrf.sd1"] = 1.9
    point["xrf.sl5"] = 1.95
    for code, spread in ((3, 0.0), (6, 50.0), (1, 100.0)):
        result = figures.operating_figures([(code, point)], HBTS, ["xrf.tail"], ["xrf.inp"])
        assert result["onlevel_spread_mv"] == pytest.approx(spread)


def test_operating_figures_refuse_a_missing_device_or_node():
    point = volts(0.5, 1.2, 1.0, 1.2, [2.0] * 7)
    with pytest.raises(ValueError):
        figures.operating_figures([(3, point)], HBTS, ["xrf.absent"], ["xrf.inp"])
    del point["i_b"]
    with pytest.raises(BenchDataError):
        figures.operating_figures([(3, point)], HBTS, ["xrf.tail"], ["xrf.inp"])


# ----------------------------------------------------------------------------
# The sparam deck itself, on attenuators
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]


def test_sparam_deck_on_an_attenuator_pair(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "benches" / "sparam.sp").read_text()
    include = ".include $ROOT/spice/licwave.spice"
    assert include in deck
    deck = deck.replace(include, f".include {ROOT / 'tests' / 'cases' / 'attenuator_pair.spice'}\n"
                                 ".param vdd=2.5 vdd_logic=1.2 iref=100e-6\n.temp 16.85")
    deck = deck.replace("$ROOT", str(ROOT))
    (tmp_path / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], check=True, capture_output=True, cwd=tmp_path, timeout=120)

    # each line as the deck sees it: the attenuator, 40 fF to ground, 1 nF to the port
    path = MEDIA.attenuator(0.5, db=False) ** MEDIA.shunt_capacitor(40e-15) ** MEDIA.capacitor(1e-9)
    in_band = (GRID.f >= 8e9) & (GRID.f <= 20e9)
    gain_db = 20 * np.log10(abs(path.s[:, 1, 0]))[in_band]
    code, values, err = run_post("sparam", tmp_path, capsys)
    assert code == 0, err
    assert values["gain_min_db"] == pytest.approx(gain_db.min(), abs=0.01)
    assert values["gain_ripple_db"] == pytest.approx(gain_db.max() - gain_db.min(), abs=0.01)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(abs(path.s[:, 0, 0]))[in_band].max(), abs=0.05)
    assert values["k_dd_min"] == pytest.approx(path.stability.min(), rel=1e-3)
    # a passive network at 290 K with a noiseless load: the noise figure is the 6.02 dB loss
    assert values["nf_max_db"] == pytest.approx(6.02, abs=0.02)
    assert values["nf_14g_db"] == pytest.approx(6.02, abs=0.02)


def test_tails_and_inputs_found_by_their_tail_nodes():
    schematic = [("xrf.xcore.xlna.xq5", "xrf.xcore.xlna.etail", "vtail1", "xrf.xcore.xlna.edeg"),
                 ("xrf.xcore.xlna.xq1", "xrf.xcore.xlna.c1p", "bp", "xrf.xcore.xlna.etail"),
                 ("xrf.xcore.xlna.xq2", "xrf.xcore.xlna.c1n", "bn", "xrf.xcore.xlna.etail"),
                 ("xrf.xcore.xvga.xqt", "xrf.xcore.xvga.etail", "vtail2", "xrf.xcore.xvga.edeg"),
                 ("xrf.xcore.xvga.xqtb", "xrf.xcore.xvga.etail", "vtail2", "xrf.xcore.xvga.edegb"),
                 ("xrf.xcore.xvga.xqip", "xrf.xcore.xvga.ep", "g2p", "xrf.xcore.xvga.etail"),
                 ("xrf.xcore.xvga.xqin", "xrf.xcore.xvga.en", "g2n", "xrf.xcore.xvga.etail"),
                 ("xrf.xcore.xvga.xqf", "xrf.rf_outp", "xrf.vcas2", "xrf.xcore.xvga.ep")]
    extracted = [(path.replace("xcore.xlna.", "xcore.xlna_").replace("xcore.xvga.", "xcore.xvga_"),
                  *(node.replace("xcore.xlna.", "xcore.xlna_").replace("xcore.xvga.", "xcore.xvga_")
                    for node in nodes)) for path, *nodes in schematic]
    for hbts in (schematic, extracted, list(reversed(extracted))):
        tails, inputs = post.tails_and_inputs(hbts)
        assert sorted(p.rsplit(".", 1)[-1].split("_")[-1] for p in tails) == ["xq5", "xqt", "xqtb"]
        assert sorted(p.rsplit(".", 1)[-1].split("_")[-1] for p in inputs) == ["xq1", "xq2", "xqin", "xqip"]


def test_a_stage_without_its_tail_fails():
    hbts = [("xrf.xcore.xlna.xq1", "c1p", "bp", "xrf.xcore.xlna.etail")]
    with pytest.raises(post.BenchDataError):
        post.tails_and_inputs(hbts)
