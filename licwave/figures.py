# ============================================================================
# figures.py   bench figures from measured data
# ============================================================================

import numpy as np

from . import rf

BAND = (8e9, 20e9)
STABILITY_BAND = (1e9, 60e9)
CENTRE = 14e9


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def sparam_figures(frequency, s4_by_code, nf_frequency, input_noise, top_code):
    """Figures of the sparam bench.

    s4_by_code maps each code to its single-ended four-port (f, 4, 4).
    """
    if top_code not in s4_by_code:
        raise ValueError("no S-parameters at the top code")
    in_band = rf.band(frequency, *BAND)
    wide = rf.band(frequency, *STABILITY_BAND)
    figures = {}

    sdd, _ = rf.mixed_mode(s4_by_code[top_code])
    gain = rf.db20(sdd[:, 1, 0])[in_band]
    figures["gain_min_db"] = gain.min()
    figures["gain_ripple_db"] = gain.max() - gain.min()

    nf_band = rf.band(nf_frequency, *BAND)
    nf = rf.noise_figure_db(input_noise, 100.0)
    figures["nf_max_db"] = nf[nf_band].max()
    figures["nf_14g_db"] = rf.at(nf_frequency, nf, CENTRE)

    s11, k_dd, mu_dd, k_cc, mu_cc, gains_14g = [], [], [], [], [], []
    for code in sorted(s4_by_code):
        sdd, scc = rf.mixed_mode(s4_by_code[code])
        s11.append(rf.db20(sdd[:, 0, 0])[in_band].max())
        k_dd.append(rf.rollett_k(sdd)[wide].min())
        mu_dd.append(rf.edwards_mu(sdd)[wide].min())
        k_cc.append(rf.rollett_k(scc)[wide].min())
        mu_cc.append(rf.edwards_mu(scc)[wide].min())
        gains_14g.append(rf.at(frequency, sdd[:, 1, 0], CENTRE))
    figures["s11_max_db"] = max(s11)
    figures["phase_spread_deg"] = rf.phase_spread_deg(gains_14g)
    figures["k_dd_min"] = min(k_dd)
    figures["mu_dd_min"] = min(mu_dd)
    figures["k_cc_min"] = min(k_cc)
    figures["mu_cc_min"] = min(mu_cc)
    return figures


def step_figures(gain_db_by_code):
    """Steps between neighbouring codes, each code's gain in dB."""
    codes = sorted(gain_db_by_code)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise ValueError("gains must cover codes 0 to N without a gap")
    gains = np.array([gain_db_by_code[code] for code in codes])
    steps = np.diff(gains)
    return {"step_min_db": steps.min(), "step_max_db": steps.max(),
            "range_db": gains[-1] - gains[0]}


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

def tone_amplitude(time, value, frequency, periods):
    """Amplitude of one tone over the last whole periods of a record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 16 or np.any(np.diff(time) <= 0):
        raise ValueError("record too short or not increasing in time")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-6):
        raise ValueError("record shorter than the periods asked for")
    grid = np.linspace(time[-1] - span, time[-1], 64 * periods, endpoint=False)
    sampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean(sampled * phasor))


def dbm_of_differential_peak(amplitude, load_ohm=100.0):
    return 10 * np.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Output power where the gain has fallen drop_db below its small-signal value."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    gain = pout - pin
    small = gain[0]
    below = np.flatnonzero(gain <= small - drop_db)
    if below.size == 0:
        raise ValueError("the sweep never reaches compression")
    index = below[0]
    if index == 0:
        raise ValueError("the first point is already compressed")
    g0, g1 = gain[index - 1], gain[index]
    share = (small - drop_db - g0) / (g1 - g0)
    return pout[index - 1] + share * (pout[index] - pout[index - 1])


def detector_figures(zero_volts, tone_volts, rising=False):
    """Detector cut for each code step down and the lowest code's reading.

    Both arguments are det_out by code, 0 upward. A reading is the move from
    the zero-input value, a fall unless rising is set.
    """
    zero = np.asarray(zero_volts, dtype=float)
    tone = np.asarray(tone_volts, dtype=float)
    if zero.shape != tone.shape or zero.ndim != 1 or zero.size < 2:
        raise ValueError("zero-input and tone readings must pair up, two codes or more")
    if not (np.all(np.isfinite(zero)) and np.all(np.isfinite(tone))):
        raise ValueError("a detector reading is nan or inf")
    reading = tone - zero if rising else zero - tone
    if reading[-1] <= 0:
        raise ValueError("no reading at the top code")
    upper = reading[1:]
    # a step from a code that reads nothing has cut nothing
    cuts = np.where(upper > 0, 100 * (1 - reading[:-1] / np.where(upper > 0, upper, 1)), 0.0)
    return {"det_cut_min_pct": cuts.min(), "det_low_mv": 1e3 * reading[0]}


def settling_figures(windows):
    """How far each reading moved over the last part of its window, in uV.

    windows maps a window's name to (reading, reading a fixed time earlier),
    each by code. Keys are NAME_move_uv_codeK.
    """
    moves = {}
    size = None
    for name, (now, before) in windows.items():
        now = np.asarray(now, dtype=float)
        before = np.asarray(before, dtype=float)
        if now.ndim != 1 or now.shape != before.shape or now.size == 0:
            raise ValueError(f"{name}: readings and earlier readings must pair up by code")
        if size is not None and now.size != size:
            raise ValueError(f"{name}: {now.size} codes where {size} were read")
        size = now.size
        if not (np.all(np.isfinite(now)) and np.all(np.isfinite(before))):
            raise ValueError(f"{name}: a settling value is nan or inf")
        for code in range(now.size):
            moves[f"{name}_move_uv_code{code}"] = 1e6 * (now[code] - before[code])
    if not moves:
        raise ValueError("no window to judge")
    return moves


def greatest_vce(maxima, names):
    """Greatest collector-emitter voltage and the device that reaches it."""
    values = np.asarray(maxima, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.size != len(names):
        raise ValueError(f"{values.size} VCE maxima for {len(names)} HBTs")
    if not np.all(np.isfinite(values)):
        raise ValueError("a VCE maximum is nan or inf")
    worst = int(np.argmax(values))
    return values[worst], names[worst]


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def operating_figures(points, hbts, tails, inputs):
    """Device voltages over a set of operating points.

    points is a list of (code, volts) pairs; hbts holds (path, c, b, e) for
    every HBT; tails and inputs name the paths of the tail and input devices.
    """
    from .netlist import voltage

    if not points:
        raise ValueError("no operating points")
    if not hbts:
        raise ValueError("no HBT in the netlist")
    by_path = {path: (c, b, e) for path, c, b, e in hbts}
    for path in list(tails) + list(inputs):
        if path not in by_path:
            raise ValueError(f"no HBT {path} in the netlist")
    vce_max, tail_min, vbc_max, spread = -1e9, 1e9, -1e9, 0.0
    for code, volts in points:
        for path, (c, b, e) in by_path.items():
            vce = voltage(volts, c) - voltage(volts, e)
            vce_max = max(vce_max, vce)
            if path in tails:
                tail_min = min(tail_min, vce)
            if path in inputs:
                vbc_max = max(vbc_max, voltage(volts, b) - voltage(volts, c))
        on_level = voltage(volts, "xrf.vcas2")
        for k in range(7):
            base = f"xrf.sl{k}" if code > k else f"xrf.sd{k}"
            spread = max(spread, abs(on_level - voltage(volts, base)))
    return {"vce_max_v": vce_max, "tail_vce_min_v": tail_min,
            "input_vbc_max_v": vbc_max, "onlevel_spread_mv": 1e3 * spread}
