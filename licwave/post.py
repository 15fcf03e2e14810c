# ============================================================================
# post.py   figures from the files that a bench run wrote
# ============================================================================

import argparse
import re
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
PORTS = 4

# available input power of each compression run, in dBm, as the deck sweeps it
P1DB_LEVELS = (-45, -37, -35, -33, -31, -29, -27, -25, -23)


def require_files(folder, pattern, expected):
    """The files of a deck that match pattern must be exactly the expected names."""
    found = {path.name for path in Path(folder).glob(pattern)}
    missing = sorted(set(expected) - found)
    extra = sorted(found - set(expected))
    if missing:
        raise BenchDataError(f"missing data files in {folder}: {', '.join(missing)}")
    if extra:
        raise BenchDataError(f"data files the deck does not write in {folder}: {', '.join(extra)}")


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def four_port(folder, code):
    """Single-ended four-port (f, 4, 4) of one code from the sp analysis.

    The deck writes s_1_1, s_1_2 ... s_4_4, row by row.
    """
    frequency, values = read_complex(Path(folder) / f"sp_code{code}.txt", PORTS * PORTS)
    return frequency, values.reshape(-1, PORTS, PORTS)


def sparam(folder):
    require_files(folder, "*.txt", [f"sp_code{code}.txt" for code in CODES] + ["noise.txt"])
    s4_by_code = {}
    frequency = None
    for code in CODES:
        f, s4 = four_port(folder, code)
        if frequency is not None and (f.shape != frequency.shape or not np.allclose(f, frequency)):
            raise BenchDataError(f"code {code} was swept on another grid")
        frequency = f
        s4_by_code[code] = s4
    nf_frequency, noise = read_real(Path(folder) / "noise.txt", 1)
    return figures.sparam_figures(frequency, s4_by_code, nf_frequency, noise[:, 0], TOP_CODE)


def codes(folder):
    require_files(folder, "*.txt", [f"gain_code{code}.txt" for code in CODES])
    gains = {}
    for code in CODES:
        f, values = read_complex(Path(folder) / f"gain_code{code}.txt", 1)
        gains[code] = float(figures.rf.db20(figures.rf.at(f, values[:, 0], TONE)))
    result = {f"gain_code{code}_db": gains[code] for code in CODES}
    result.update(figures.step_figures(gains))
    return result


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

def _tone_pair(time, values, periods):
    """Tone amplitudes of the output and the source EMF columns."""
    out = figures.tone_amplitude(time, values[:, 0], TONE, periods)
    emf = figures.tone_amplitude(time, values[:, 1], TONE, periods)
    return out, emf


def p1db(folder):
    require_files(folder, "*.txt", [f"tone_{level}.txt" for level in P1DB_LEVELS])
    pin, pout = [], []
    for level in P1DB_LEVELS:
        out, emf = _tone_pair(*read_real(Path(folder) / f"tone_{level}.txt", 2), 8)
        # available power of a 100 ohm differential source of EMF amplitude emf
        available = 10 * np.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)
        if abs(available - level) > 0.1:
            raise BenchDataError(f"tone_{level}.txt holds a {available:.2f} dBm drive")
        pin.append(available)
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
CHANNEL_WINDOWS = {TOP_CODE: 40.0e-9, 0: 48.0e-9}

# the source EMF of the -40 dBm tone is 8.9 mV; far less means no tone in the window
LEAST_EMF = 1e-3


# bias nodes as the deck writes them, and the window that gives each final value;
# tail1 and tail2 are each stage's supply-coil currents, its tail current at the top code
BIAS_NODES = ("iref", "vb1", "vcas1", "vtail1", "vb2", "vcas2", "vtail2", "tail1", "tail2")
BIAS_FINAL = (39.4e-9, 40.0e-9)
BIAS_CURRENTS = ("iref", "tail1", "tail2")


def bias_settling(folder):
    """Power-up settling time of each bias node to 1 % of its final value, in ns.

    bias_settle_ns is the latest of the reference and the two tail currents.
    """
    time, values = read_real(Path(folder) / "bias.txt", len(BIAS_NODES))
    result = {}
    for index, node in enumerate(BIAS_NODES):
        result[f"settle_ns_{node}"] = 1e9 * figures.settling_time(time, values[:, index], *BIAS_FINAL)
    result["bias_settle_ns"] = max(result[f"settle_ns_{node}"] for node in BIAS_CURRENTS)
    return result


def channel(folder):
    require_files(folder, "*.txt", ["channel.txt", "bias.txt"])
    time, values = read_real(Path(folder) / "channel.txt", 2)
    gains = {}
    for code, end in CHANNEL_WINDOWS.items():
        keep = time <= end * (1 + 1e-9)
        out, emf = _tone_pair(time[keep], values[keep], 8)
        if emf < LEAST_EMF:
            raise BenchDataError(f"no tone in the window ending at {end * 1e9:g} ns")
        if out <= 0:
            raise BenchDataError(f"no output tone in the window ending at {end * 1e9:g} ns")
        # the 100 ohm load and the 100 ohm source: 6 dB between EMF and matched input
        gains[code] = 20 * np.log10(2 * out / emf)
    result = {"gain_top_db": gains[TOP_CODE], "gain_range_db": gains[TOP_CODE] - gains[0]}
    result.update(bias_settling(folder))
    return result


# Tails and input pairs are found by their place on each stage's tail node,
# because the extracted core names only some of its devices. A tail has its
# collector there and an input device its emitter.
TAIL_NODE = re.compile(r"xrf\.xcore\.x(lna|vga)[._]etail")
STAGE_DEVICES = {"lna": (1, 2), "vga": (2, 2)}


def tails_and_inputs(hbts):
    tails, inputs = [], []
    for path, collector, _, emitter in hbts:
        if match := TAIL_NODE.fullmatch(collector):
            tails.append((match.group(1), path))
        if match := TAIL_NODE.fullmatch(emitter):
            inputs.append((match.group(1), path))
    for stage, (tail_count, input_count) in STAGE_DEVICES.items():
        found = (sum(s == stage for s, _ in tails), sum(s == stage for s, _ in inputs))
        if found != (tail_count, input_count):
            raise BenchDataError(f"{stage}: {found[0]} tail and {found[1]} input devices on its tail node, "
                                 f"{tail_count} and {input_count} due")
    return [path for _, path in tails], [path for _, path in inputs]


def dc(folder):
    from .netlist import hbt_terminals, read_ascii_raw

    folder = Path(folder)
    names = {(hot, det, code): f"op_hot{hot}_det{det}_code{code}.raw"
             for hot in (0, 1) for det in (0, 1) for code in CODES}
    require_files(folder, "*.raw", names.values())
    hbts = hbt_terminals([folder / "run.sp", folder / "cells.spice"])
    points = [(code, read_ascii_raw(folder / name)) for (_, _, code), name in names.items()]
    tails, inputs = tails_and_inputs(hbts)
    return figures.operating_figures(points, hbts, tails, inputs)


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
    broken = [name for name, value in result.items() if not np.isfinite(value)]
    if broken:
        print(f"{args.bench}: not a finite number: {', '.join(broken)}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
