# ============================================================================
# post.py   figures from the files that a bench run wrote
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .spdata import BenchDataError, read_complex, read_real, read_table

CODES = range(8)
TOP_CODE = 7
TONE = 14e9
SOURCE_OHM = 100.0


def four_port(folder, code):
    """S-parameters from four runs, one port driven by a unit EMF in each.

    With z0 on every port, S_ij = 2 V_i - delta_ij for the run that drives j.
    """
    frequency, columns = None, []
    for drive in range(1, 5):
        f, volts = read_complex(folder / f"ports_code{code}_drive{drive}.txt", 4)
        if frequency is not None and not np.allclose(f, frequency):
            raise BenchDataError(f"code {code}, drive {drive} was swept on another grid")
        frequency = f
        columns.append(2 * volts)
    s4 = np.stack(columns, axis=2)
    s4 -= np.eye(4)[None, :, :]
    return frequency, s4


def sparam(folder):
    s4_by_code = {}
    frequency = None
    for code in CODES:
        f, s4 = four_port(folder, code)
        if frequency is not None and not np.allclose(f, frequency):
            raise BenchDataError(f"code {code} was swept on another grid")
        frequency = f
        s4_by_code[code] = s4
    nf_frequency, noise = read_real(folder / "noise.txt", 1)
    return figures.sparam_figures(frequency, s4_by_code, nf_frequency, noise[:, 0], TOP_CODE)


def codes(folder):
    gains = {}
    for code in CODES:
        f, values = read_complex(folder / f"gain_code{code}.txt", 1)
        gains[code] = float(figures.rf.db20(figures.rf.at(f, values[:, 0], TONE)))
    return figures.step_figures(gains)


def _tone_pair(time, values, periods):
    """Tone amplitudes of the output and the source EMF columns."""
    out = figures.tone_amplitude(time, values[:, 0], TONE, periods)
    emf = figures.tone_amplitude(time, values[:, 1], TONE, periods)
    return out, emf


def p1db(folder):
    pin, pout = [], []
    files = sorted(folder.glob("tone_*.txt"), key=lambda p: int(p.stem.split("_")[1]))
    if len(files) < 4:
        raise BenchDataError("fewer than four drive levels in the compression sweep")
    for path in files:
        out, emf = _tone_pair(*read_real(path, 2), 8)
        # available power of a 100 ohm differential source of EMF amplitude emf
        pin.append(10 * np.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3))
        pout.append(figures.dbm_of_differential_peak(out))
    return {"op1db_dbm": figures.compression_point(pin, pout)}


def testmode(folder):
    table = read_table(folder / "readings.txt", 12)
    if table.shape[0] != len(CODES):
        raise BenchDataError("readings.txt must hold one row a code")
    # wrdata pairs every vector with the plot's first one, so values sit in odd columns
    zero, tone, after, zero_early, tone_early, after_early = (table[:, c] for c in range(1, 12, 2))
    if np.any(np.abs(table) > 5):
        raise BenchDataError("a det_out reading lies outside the supplies: a measure failed")
    # the zero-input value is read before and after the tone, so a linear drift cancels
    baseline = 0.5 * (zero + after)
    result = figures.detector_figures(baseline, tone, rising=True)
    result.update(figures.settling_figures({
        "zero": (zero, zero_early), "tone": (tone, tone_early), "after": (after, after_early)}))
    for code in CODES:
        result[f"baseline_drift_uv_code{code}"] = 1e6 * (after[code] - zero[code])
    result["vce_max_v"] = run_vce_max(folder)
    return result


# ----------------------------------------------------------------------------
# Greatest collector-emitter voltage over a transient
# ----------------------------------------------------------------------------

def _run_hbts(folder):
    from .netlist import hbt_terminals

    hbts = hbt_terminals([folder / "run.sp", folder / "cells.spice"])
    if not hbts:
        raise BenchDataError("no HBT in the netlist that ran")
    return hbts


def _node(name):
    return "0" if name in ("0", "gnd") else name


def hbt_scripts(folder):
    """Second-pass deck that saves every HBT's collector and emitter and writes
    each one's greatest VCE over the run, one row an HBT in netlist order.

    The pass is the deck that ran with its first-pass lines (those naming
    hbt_scripts, pass.sp or quit) taken out.
    """
    hbts = _run_hbts(folder)
    nodes = sorted({_node(n) for _, c, _, e in hbts for n in (c, e)} - {"0"})
    save = [f"save v({node})" for node in nodes]
    vce = ["setplot tran1", "let hbt_vce = vector(%d)" % len(hbts)]
    for index, (_, c, _, e) in enumerate(hbts):
        collector = "0" if _node(c) == "0" else f"v({c})"
        emitter = "0" if _node(e) == "0" else f"v({e})"
        vce.append(f"let hbt_vce[{index}] = vecmax({collector}-{emitter})")
    vce += ["setplot new", "let vce_max = tran1.hbt_vce", "wrdata hbt_vce.txt vce_max"]
    lines, opened, closed = [], False, False
    for line in (folder / "run.sp").read_text().splitlines():
        word = line.strip().lower()
        if "hbt_scripts" in word or "pass.sp" in word or word == "quit":
            continue
        if word.startswith(".endc") and opened and not closed:
            lines += vce
            closed = True
        lines.append(line)
        if word.startswith(".control") and not opened:
            lines += save
            opened = True
    if not (opened and closed):
        raise BenchDataError("run.sp holds no control block")
    (folder / "pass.sp").write_text("\n".join(lines) + "\n")
    return {}


def run_vce_max(folder):
    hbts = _run_hbts(folder)
    _, values = read_real(folder / "hbt_vce.txt", 1)
    value, name = figures.greatest_vce(values[:, 0], [path for path, *_ in hbts])
    print(f"testmode: greatest VCE {value:.4f} V at {name}", file=sys.stderr)
    return value


# each window ends just before the code pins change, or at the end of the run
CHANNEL_WINDOWS = {TOP_CODE: 30.0e-9, 0: 38.0e-9}


def channel(folder):
    time, values = read_real(folder / "channel.txt", 2)
    gains = {}
    for code, end in CHANNEL_WINDOWS.items():
        keep = time <= end * (1 + 1e-9)
        out, emf = _tone_pair(time[keep], values[keep], 8)
        # the 100 ohm load and the 100 ohm source: 6 dB between EMF and matched input
        gains[code] = 20 * np.log10(2 * out / emf)
    return {"gain_top_db": gains[TOP_CODE], "gain_range_db": gains[TOP_CODE] - gains[0]}


TAILS = ("xrf.xcore.xlna.xq5", "xrf.xcore.xvga.xqt")
INPUTS = ("xrf.xcore.xlna.xq1", "xrf.xcore.xlna.xq2", "xrf.xcore.xvga.xqip", "xrf.xcore.xvga.xqin")


def dc(folder):
    from .netlist import hbt_terminals, read_ascii_raw

    hbts = hbt_terminals([folder / "run.sp", folder / "cells.spice"])
    raws = sorted(folder.glob("op_*_code*.raw"))
    if len(raws) < 2 * len(CODES):
        raise BenchDataError(f"{len(raws)} operating points where {2 * len(CODES)} or more were due")
    points = [(int(path.stem.rsplit("code", 1)[1]), read_ascii_raw(path)) for path in raws]
    return figures.operating_figures(points, hbts, TAILS, INPUTS)


BENCHES = {"dc": dc, "sparam": sparam, "codes": codes, "p1db": p1db, "testmode": testmode, "channel": channel,
           "hbt_scripts": hbt_scripts}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a bench's figures from its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        result = BENCHES[args.bench](Path(args.folder))
    except (BenchDataError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
