# ============================================================================
# rf.py   mixed-mode S-parameters, stability and noise figure
# ============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# port order of the four-port: 1 inp, 2 inn, 3 outp, 4 outn
_M = np.array([[1, -1, 0, 0],
               [0, 0, 1, -1],
               [1, 1, 0, 0],
               [0, 0, 1, 1]]) / np.sqrt(2)


def mixed_mode(s4):
    """Single-ended four-port (f, 4, 4) to (Sdd, Scc), each (f, 2, 2)."""
    s4 = np.asarray(s4)
    if s4.ndim != 3 or s4.shape[1:] != (4, 4):
        raise ValueError("four-port S-parameters must have shape (f, 4, 4)")
    smm = _M @ s4 @ _M.T
    return smm[:, :2, :2], smm[:, 2:, 2:]


def delta(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    """Rollett stability factor of a two-port (f, 2, 2)."""
    num = 1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta(s)) ** 2
    return num / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))


def edwards_mu(s):
    """Edwards-Sinsky stability factor seen from the source side."""
    d = delta(s)
    num = 1 - abs(s[:, 0, 0]) ** 2
    return num / (abs(s[:, 1, 1] - d * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0]))


def db20(x):
    return 20 * np.log10(np.abs(x))


def band(frequency, low, high):
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if mask.sum() < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    return mask


def at(frequency, values, point):
    """Value at one frequency, which must be on the grid."""
    index = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
    if index.size != 1:
        raise ValueError(f"{point:g} Hz is not a grid point")
    return values[index[0]]


def noise_figure_db(input_noise, source_ohm, temperature=T0):
    """Noise figure from the input-referred noise of a noiseless-source run.

    input_noise is the ngspice inoise spectrum in V/sqrt(Hz), referred to the
    differential source EMF, with the source resistors made noiseless.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0):
        raise ValueError("negative noise density")
    available = 4 * BOLTZMANN * temperature * source_ohm
    return 10 * np.log10(1 + input_noise ** 2 / available)


def phase_spread_deg(gains):
    """Spread of the phases of complex gains, about their circular mean."""
    gains = np.asarray(gains)
    reference = np.angle(np.sum(gains / np.abs(gains)))
    offsets = np.angle(gains * np.exp(-1j * reference), deg=True)
    return float(offsets.max() - offsets.min())
