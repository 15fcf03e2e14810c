# ============================================================================
# test_load.py   load and stage_gain bench measurements on known networks
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

DECK = Path(__file__).resolve().parents[1] / "benches" / "load.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")

# Stage one sees 120 ohm a side to ground. Stage two sees 150 ohm a side to
# ground with 600 ohm across, so 200 ohm differential and 100 ohm a side.
KNOWN_LOADS = """
R1P   l1_outp 0 120
R1N   l1_outn 0 120
R2P   rf_outp 0 150
R2N   rf_outn 0 150
R2PN  rf_outp rf_outn 600
"""


def known_load_deck():
    """The load bench's drive and measurement around known resistors."""
    lines = DECK.read_text().splitlines()
    drive = [line for line in lines if line.split()[:1] in (["I1p"], ["I1n"], ["I2p"], ["I2n"])]
    if len(drive) != 4:
        raise AssertionError(f"expected four test current sources in {DECK}, found {len(drive)}")
    start = lines.index(".control")
    end = lines.index(".endc")
    control = lines[start:end + 1]
    return "\n".join([lines[0], *drive, KNOWN_LOADS, *control, ".end", ""])


FIGURES = ("zdd1_8g", "zdd1_14g", "zdd1_20g", "zdd1_max", "r1_side_14g",
           "zdd2_8g", "zdd2_14g", "zdd2_20g", "zdd2_max", "r2_side_14g", "x2_side_14g")


def read_figures(stdout):
    """Every figure of the load bench from its printout, finite, or an error."""
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"load bench printed no {', '.join(missing)}")
    return figures


def run_deck(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the load bench cannot be checked")
    deck = tmp_path / "known_load.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout)


def test_load_bench_reads_known_resistors(tmp_path):
    figures = run_deck(tmp_path, known_load_deck())
    expected = {
        "zdd1_8g": 240.0, "zdd1_14g": 240.0, "zdd1_20g": 240.0, "zdd1_max": 240.0,
        "r1_side_14g": 120.0,
        "zdd2_8g": 200.0, "zdd2_14g": 200.0, "zdd2_20g": 200.0, "zdd2_max": 200.0,
        "r2_side_14g": 100.0, "x2_side_14g": 0.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_load_bench_reads_unequal_sides(tmp_path):
    # the n side of stage two through 75 ohm: 225 ohm across 600 ohm
    text = known_load_deck().replace("R2N   rf_outn 0 150", "R2N   rf_outn 0 75")
    figures = run_deck(tmp_path, text)
    assert figures["zdd2_14g"] == pytest.approx(163.636, abs=0.01)
    assert figures["r2_side_14g"] == pytest.approx(81.818, abs=0.01)


def test_load_bench_keeps_the_sign_of_a_capacitive_load(tmp_path):
    # 100 fF across stage two: 200 ohm in parallel with -j113.68 ohm at 14 GHz
    # gives 48.84 - j85.92 ohm differential
    text = known_load_deck().replace("R2PN  rf_outp rf_outn 600",
                                     "R2PN  rf_outp rf_outn 600\nC2PN  rf_outp rf_outn 100f")
    figures = run_deck(tmp_path, text)
    assert figures["r2_side_14g"] == pytest.approx(24.42, abs=0.02)
    assert figures["x2_side_14g"] == pytest.approx(-42.96, abs=0.02)


def test_a_missing_figure_fails():
    printout = "\n".join(f"{name} = 1.0" for name in FIGURES if name != "r2_side_14g")
    with pytest.raises(ValueError, match="r2_side_14g"):
        read_figures(printout)


# ----------------------------------------------------------------------------
# stage_gain bench
# ----------------------------------------------------------------------------

STAGE_DECK = Path(__file__).resolve().parents[1] / "benches" / "stage_gain.sp"
STAGE_FIGURES = ("gain_8g_db", "gain_14g_db", "gain_20g_db", "gain_min_db", "gain_max_db",
                 "s11_max_db", "gain_ripple_db", "mu_dd_min", "nf_max_db", "nf_14g_db")

# each side a 50 ohm tee of 6.02 dB (k = 2), then 200 fF to ground at the output
STAGE_NETWORK = """
R1P  rf_inp  mp 16.6667
R2P  mp      0  66.6667
R3P  mp  rf_outp 16.6667
C4P  rf_outp 0  200f
R1N  rf_inn  mn 16.6667
R2N  mn      0  66.6667
R3N  mn  rf_outn 16.6667
C4N  rf_outn 0  200f
"""


def stage_deck():
    """The stage_gain bench's ports and measurement around a known network."""
    lines = STAGE_DECK.read_text().splitlines()
    ports = [line for line in lines
             if line.split()[:1] and line.split()[0] in
             ("Vin", "Ein1", "Ein2", "Rp1", "Rp2", "Vout", "Eout3", "Eout4",
              "Rp3", "Rp4", "Cb3", "Cb4")]
    if len(ports) != 12:
        raise AssertionError(f"expected twelve port lines in {STAGE_DECK}, found {len(ports)}")
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    return "\n".join([lines[0], *ports, STAGE_NETWORK, *control, ".end", ""])


def run_stage_deck(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the stage_gain bench cannot be checked")
    deck = tmp_path / "known_stage.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in STAGE_FIGURES if name not in figures]
    assert not missing, f"stage_gain printed no {', '.join(missing)}"
    return figures


def reference_side():
    # one side of the network against 50 ohm, which is Sdd against 100 ohm
    frequency = skrf.Frequency(1, 60, 119, "GHz")
    media = skrf.media.DefinedGammaZ0(frequency, z0=50)
    tee = (media.resistor(16.6667) ** media.shunt_resistor(66.6667)
           ** media.resistor(16.6667) ** media.shunt_capacitor(200e-15))
    return frequency.f, tee.s


def test_stage_gain_bench_on_a_known_network(tmp_path):
    figures = run_stage_deck(tmp_path, stage_deck())
    f, s = reference_side()
    gain = 20 * np.log10(np.abs(s[:, 1, 0]))
    band = (f >= 8e9) & (f <= 20e9)
    s11 = 20 * np.log10(np.abs(s[:, 0, 0]))
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    mu = (1 - np.abs(s[:, 0, 0]) ** 2) / (np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0]))
                                           + np.abs(s[:, 0, 1] * s[:, 1, 0]))
    assert figures["gain_14g_db"] == pytest.approx(gain[f == 14e9][0], abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(gain[band].min(), abs=0.01)
    assert figures["gain_ripple_db"] == pytest.approx(gain[band].max() - gain[band].min(), abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(s11[band].max(), abs=0.05)
    assert figures["mu_dd_min"] == pytest.approx(mu.min(), rel=1e-3)


def test_stage_gain_noise_figure_of_a_matched_attenuator(tmp_path):
    # without the capacitors the tee is a matched 6.02 dB pad, whose noise
    # figure at 300.15 K against 290 K is 1 + (4 - 1) * 300.15 / 290, 6.133 dB
    text = stage_deck().replace("C4P  rf_outp 0  200f", "").replace("C4N  rf_outn 0  200f", "")
    figures = run_stage_deck(tmp_path, text)
    assert figures["nf_14g_db"] == pytest.approx(6.133, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(6.133, abs=0.01)
    # 1 / |S12 S21| = 4, less 0.6% at 1 GHz where the 1 nF output block shows
    assert figures["mu_dd_min"] == pytest.approx(4.0, abs=0.03)
