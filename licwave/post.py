# ============================================================================
# post.py   figures from the files that a bench run wrote
# ============================================================================

import argparse
import re
import os
import sys
from pathlib import Path

import numpy as np

from . import figures, transient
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
    shares = transient.reading_moves(baseline, tone, tone_early)
    for code in CODES:
        result[f"reading_move_pct_code{code}"] = shares[code]
    worst, code = transient.greatest_move(shares)
    print(f"testmode: greatest reading move {worst:+.3f} % at code {code}", file=sys.stderr)
    result["reading_move_max_pct"] = abs(worst)
    result["vce_max_v"] = run_vce_max(folder, "testmode")[0]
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


FIRST_PASS = ("hbt_scripts", "loop_scripts", "pass.sp", "open.sp")


def second_pass(folder, before_end=(), after_start=(), include=None):
    """The deck that ran, with its first-pass lines (those naming a script of
    this module or the deck it writes, and the quit) taken out, lines added
    at the start and the end of its control block, and its cells include
    swapped for include where given."""
    lines, opened, closed = [], False, False
    for line in (folder / "run.sp").read_text().splitlines():
        word = line.strip().lower()
        if any(name in word for name in FIRST_PASS) or word == "quit":
            continue
        if include is not None and word == ".include cells.spice":
            line = f".include {include}"
        if word.startswith(".endc") and opened and not closed:
            lines += before_end
            closed = True
        lines.append(line)
        if word.startswith(".control") and not opened:
            lines += after_start
            opened = True
    if not (opened and closed):
        raise BenchDataError("run.sp holds no control block")
    return "\n".join(lines) + "\n"


def hbt_scripts(folder):
    """Second-pass deck that saves every HBT's collector and emitter and writes
    each one's greatest VCE over the run, one row an HBT in netlist order."""
    hbts = _run_hbts(folder)
    nodes = sorted({_node(n) for _, c, _, e in hbts for n in (c, e)} - {"0"})
    save = [f"save v({node})" for node in nodes]
    vce = ["setplot tran1", "let hbt_vce = vector(%d)" % len(hbts)]
    for index, (_, c, _, e) in enumerate(hbts):
        collector = "0" if _node(c) == "0" else f"v({c})"
        emitter = "0" if _node(e) == "0" else f"v({e})"
        vce.append(f"let hbt_vce[{index}] = vecmax({collector}-{emitter})")
    vce += ["setplot new", "let vce_max = tran1.hbt_vce", "wrdata hbt_vce.txt vce_max"]
    (folder / "pass.sp").write_text(second_pass(folder, before_end=vce, after_start=save))
    return {}


# The follower loop is broken at M7's gate. A huge inductor keeps the gate at
# n7 for DC, and a huge capacitor drives it from an ac source.
LOOP_CELL = "power_detector"
LOOP_DEVICE = "xm7"
LOOP_BREAK = ["Lloop_break {node} loop_gate 1e9", "Cloop_drive loop_gate loop_drive 1",
              "Vloop_drive loop_drive {ground} dc 0 ac 1"]


def open_loop(text, cell, device, ground="vss"):
    """Cell text with device's gate (its second node) moved to loop_gate, fed
    from the old gate node for DC and from an ac source above it."""
    lines, inside, cut = [], False, None
    for line in text.splitlines():
        words = line.split()
        lower = [w.lower() for w in words]
        if lower[:2] == [".subckt", cell]:
            inside = True
        elif inside and lower and lower[0].startswith(".ends"):
            if cut is not None:
                lines += [entry.format(node=cut, ground=ground) for entry in LOOP_BREAK]
            inside = False
        elif inside and lower and lower[0] == device:
            if cut is not None:
                raise BenchDataError(f"{device} twice in {cell}")
            if len(words) < 3:
                raise BenchDataError(f"{device} in {cell} has no gate on its first line")
            cut = words[2]
            words[2] = "loop_gate"
            line = " ".join(words)
        lines.append(line)
    if cut is None:
        raise BenchDataError(f"no {device} in {cell}")
    return "\n".join(lines) + "\n"


def loop_scripts(folder):
    """Second-pass deck open.sp on cells with the detector loop broken."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise BenchDataError(f"missing netlist {cells}")
    (folder / "open_cells.spice").write_text(open_loop(cells.read_text(), LOOP_CELL, LOOP_DEVICE))
    (folder / "open.sp").write_text(second_pass(folder, include="open_cells.spice"))
    return {}


def run_vce_max(folder, bench, within=None):
    """Greatest VCE of the second pass over every HBT, and over those whose
    path holds within."""
    hbts = _run_hbts(folder)
    _, values = read_real(folder / "hbt_vce.txt", 1)
    names = [path for path, *_ in hbts]
    value, name = figures.greatest_vce(values[:, 0], names)
    print(f"{bench}: greatest VCE {value:.4f} V at {name}", file=sys.stderr)
    found = [value]
    if within is not None:
        chosen = [k for k, path in enumerate(names) if within in path]
        if not chosen:
            raise BenchDataError(f"no HBT under {within}")
        part, name = figures.greatest_vce(values[chosen, 0], [names[k] for k in chosen])
        print(f"{bench}: greatest VCE under {within} {part:.4f} V at {name}", file=sys.stderr)
        found.append(part)
    return found


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

# columns of powerup.txt and rows of op.txt, as the deck writes them
POWERUP_NODES = ("iref", "vb1", "vcas1", "vtail1", "vb2", "vcas2", "vtail2", "vloc", "vmf", "gr", "det_out")
DETECTOR = "xrf.xdet."


def powerup(folder):
    """Time from the start of the ramp at which each node comes for good
    within 1 % of the operating point, and the greatest VCE of the run."""
    folder = Path(folder)
    time, values = read_real(folder / "powerup.txt", len(POWERUP_NODES))
    _, final = read_real(folder / "op.txt", 1)
    if final.shape[0] != len(POWERUP_NODES):
        raise BenchDataError(f"op.txt holds {final.shape[0]} values for {len(POWERUP_NODES)} nodes")
    result = {}
    for index, node in enumerate(POWERUP_NODES):
        try:
            settled = transient.settle_to(time, values[:, index], final[index, 0])
        except ValueError as error:
            raise BenchDataError(f"{node}: {error}")
        result[f"settle_ns_{node}"] = 1e9 * settled
    result["settle_ns_max"] = max(result.values())
    result["vce_max_v"], result["det_vce_max_v"] = run_vce_max(folder, "powerup", DETECTOR)
    return result


# ----------------------------------------------------------------------------
# Detector follower loop
# ----------------------------------------------------------------------------

def det_loop(folder):
    frequency, values = read_complex(Path(folder) / "loop.txt", 1)
    result = transient.loop_margins(frequency, values[:, 0])
    if "phase_margin_deg" not in result:
        print(f"det_loop: the loop gain never reaches 0 dB (at most {result['peak_gain_db']:.2f} dB), "
              "so no phase margin is printed", file=sys.stderr)
    return result


# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------

# each window ends just before the code pins change, or at the end of the run;
# each gain is read again over the window that ends EARLIER sooner
CHANNEL_WINDOWS = {TOP_CODE: 6.0e-9, 0: 14.0e-9}
EARLIER = 0.6e-9
TOP_WINDOW = (6.0e-9 - 8 / TONE, 6.0e-9)

# the source EMF of the -40 dBm tone is 8.9 mV; far less means no tone in the window
LEAST_EMF = 1e-3

# bias nodes as the deck writes them
BIAS_NODES = ("vb1", "vcas1", "vtail1", "vb2", "vcas2", "vtail2")


def channel_gain(time, values, end):
    keep = time <= end * (1 + 1e-9)
    out, emf = _tone_pair(time[keep], values[keep], 8)
    if emf < LEAST_EMF:
        raise BenchDataError(f"no tone in the window ending at {end * 1e9:g} ns")
    if out <= 0:
        raise BenchDataError(f"no output tone in the window ending at {end * 1e9:g} ns")
    # the 100 ohm load and the 100 ohm source: 6 dB between EMF and matched input
    return 20 * np.log10(2 * out / emf)


def bias_shift(folder):
    """Greatest move of a bias node over the top-code window from the
    operating point that the run starts at, in percent."""
    time, values = read_real(Path(folder) / "bias.txt", len(BIAS_NODES))
    window = (time >= TOP_WINDOW[0]) & (time <= TOP_WINDOW[1])
    if time[0] != 0 or not np.any(window):
        raise BenchDataError("bias.txt does not cover the operating point and the top-code window")
    start = values[0]
    if np.any(start == 0):
        raise BenchDataError("a bias node starts at zero")
    shift = 100 * np.abs(values[window] - start).max(axis=0) / np.abs(start)
    return {"bias_shift_max_pct": shift.max()}


def channel(folder):
    require_files(folder, "*.txt", ["channel.txt", "bias.txt"])
    time, values = read_real(Path(folder) / "channel.txt", 2)
    gains, moves = {}, {}
    for code, end in CHANNEL_WINDOWS.items():
        gains[code] = channel_gain(time, values, end)
        moves[code] = gains[code] - channel_gain(time, values, end - EARLIER)
    result = {"gain_top_db": gains[TOP_CODE], "gain_range_db": gains[TOP_CODE] - gains[0],
              "gain_move_top_db": moves[TOP_CODE], "gain_move_low_db": moves[0]}
    result.update(bias_shift(folder))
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
           "powerup": powerup, "det_loop": det_loop, "hbt_scripts": hbt_scripts, "loop_scripts": loop_scripts}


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
