# ============================================================================
# transient.py   settling, reading moves and loop margins
# ============================================================================

import numpy as np


def settle_to(time, value, final, band=0.01):
    """Time from which a record stays within band of a given final value.

    final is the operating point of the same circuit, not a value read from
    the record. The record must start outside the band and end inside it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time and value must pair up, time increasing")
    if not (np.all(np.isfinite(value)) and np.isfinite(final)):
        raise ValueError("a settling value is nan or inf")
    if final == 0:
        raise ValueError("a final value of zero has no relative band")
    outside = np.flatnonzero(np.abs(value - final) > band * abs(final))
    if outside.size == 0 or outside[0] != 0:
        raise ValueError("the record starts inside its settling band")
    if outside[-1] == time.size - 1:
        raise ValueError("the record ends outside its settling band")
    return time[outside[-1] + 1]


def reading_moves(baseline, tone, tone_early):
    """Move of each tone reading over the time between its two windows, as a
    share of the reading (tone less baseline), in percent, by code."""
    baseline, tone, tone_early = (np.asarray(x, dtype=float) for x in (baseline, tone, tone_early))
    if baseline.ndim != 1 or baseline.size == 0 or not (baseline.shape == tone.shape == tone_early.shape):
        raise ValueError("baseline, tone and earlier tone readings must pair up by code")
    if not (np.all(np.isfinite(baseline)) and np.all(np.isfinite(tone)) and np.all(np.isfinite(tone_early))):
        raise ValueError("a reading is nan or inf")
    reading = tone - baseline
    if np.any(reading <= 0):
        raise ValueError("a code reads no rise, so its move has no share")
    return 100 * (tone - tone_early) / reading


def greatest_move(shares):
    """Largest move in size, with its sign, and the code that makes it."""
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 1 or shares.size == 0 or not np.all(np.isfinite(shares)):
        raise ValueError("no finite move to judge")
    worst = int(np.argmax(np.abs(shares)))
    return shares[worst], worst


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_margins(frequency, loop):
    """Figures of a loop gain T(f), negative feedback read as T > 0 at rest.

    Returns loop_gain_db (at the lowest frequency), peak_gain_db and
    peak_phase_margin_deg (180 plus the phase of T at the greatest |T|).
    Where |T| falls through 1, crossing_hz and phase_margin_deg are taken at
    the last such fall, and where the phase first reaches -180 deg,
    gain_margin_db. A loop that never reaches 0 dB gets no phase margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise ValueError("frequency and loop gain must pair up, three points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must rise from above zero")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise ValueError("a loop gain is zero, nan or inf")
    if loop[0].real <= 0:
        raise ValueError("the loop is not negative feedback at the lowest frequency")
    magnitude = 20 * np.log10(np.abs(loop))
    # phase from the rest value, unwrapped so that lag stays negative
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    peak = int(np.argmax(magnitude))
    result = {"loop_gain_db": magnitude[0], "peak_gain_db": magnitude[peak],
              "peak_phase_margin_deg": 180 + phase[peak]}
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falls.size:
        k = falls[-1]
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        result["crossing_hz"] = 10 ** log_f
        result["phase_margin_deg"] = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    turns = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    if turns.size:
        k = turns[0]
        share = (phase[k] + 180) / (phase[k] - phase[k + 1])
        result["gain_margin_db"] = -(magnitude[k] + share * (magnitude[k + 1] - magnitude[k]))
    return result
