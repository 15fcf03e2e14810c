# ============================================================================
# test_load.py   load bench measurement on known resistors
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
