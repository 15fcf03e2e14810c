# ============================================================================
# test_asdrawn.py   drawn unit count and the as-drawn netlist
# ============================================================================

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from layout.asdrawn import schematic_units, split

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "licwave_core.gds"
ASDRAWN = ROOT / "build" / "asdrawn" / "licwave_core.spice"

# gain-stage array: 13 rows of 14 columns at 7.1 um, these columns on the p side
PITCH_X = 7.1
P_COLUMNS = {0, 2, 5, 7, 9, 10, 12}
UNITS_A_SIDE = 91

SCHEMATIC = """
.subckt top a b e vss
Xs a b e vss stage
XQ9 a b e2 vss npn13G2 Nx=5
.ends top
.subckt stage c b e vss
XQ[2] c b e vss npn13G2 Nx=1
XQ[1] c b e vss npn13G2 Nx=1
XQ[0] c b e vss npn13G2 Nx=1
XQT t b x vss npn13G2 Nx=5
.ends stage
"""


def test_gain_stage_array_draws_91_units_a_side():
    assert GDS.is_file(), f"{GDS} is missing; make layout builds it"
    layout = db.Layout()
    layout.read(str(GDS))
    stage = layout.cell("vga_stage")
    assert stage is not None, "no vga_stage cell in the core's GDS"
    columns = Counter(round(inst.dcplx_trans.disp.x / PITCH_X)
                      for inst in stage.each_inst() if inst.cell.name == "npn13G2_nx1")
    assert sorted(columns) == list(range(14))
    p_side = sum(count for col, count in columns.items() if col in P_COLUMNS)
    n_side = sum(count for col, count in columns.items() if col not in P_COLUMNS)
    assert (p_side, n_side) == (UNITS_A_SIDE, UNITS_A_SIDE)


def test_asdrawn_netlist_keeps_every_unit():
    assert ASDRAWN.is_file(), f"{ASDRAWN} is missing; make asdrawn builds it"
    lines = [line.split() for line in ASDRAWN.read_text().splitlines()]
    units = Counter(words[3] for words in lines
                    if len(words) > 5 and words[-2] == "npn13g2" and words[-1] == "nx=1")
    assert units["xvga_ep"] == UNITS_A_SIDE
    assert units["xvga_en"] == UNITS_A_SIDE
    assert not any(words[-2] == "npn13g2" and words[3] in ("xvga_ep", "xvga_en") and words[-1] != "nx=1"
                   for words in lines if len(words) > 5)


@pytest.fixture
def units(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(SCHEMATIC)
    return schematic_units([path], "top")


def test_schematic_units_flatten_with_instance_prefix(units):
    assert units[("a", "b", "e")] == [1, 1, 1]
    assert units[("a", "b", "e2")] == [5]
    assert units[("xs_t", "b", "xs_x")] == [5]


def test_merged_group_splits_into_its_units(units):
    lines, splits = split("X4 a b e vss npn13g2 nx=3\n", units)
    assert splits == 1
    assert lines == [f"X4u{k} a b e vss npn13g2 nx=1" for k in range(3)]


def test_drawn_device_stays_whole(units):
    text = "X5 a b e2 vss npn13g2 nx=5\nX6 xs_t b emitter__ vss npn13g2 nx=5\n"
    lines, splits = split(text, units)
    assert splits == 0
    assert lines == text.splitlines()


def test_group_unlike_the_schematic_fails(units):
    with pytest.raises(SystemExit, match="X7 nx=2"):
        split("X7 a b e vss npn13g2 nx=2\n", units)
    with pytest.raises(SystemExit, match="X8 nx=3"):
        split("X8 q r s vss npn13g2 nx=3\n", units)
