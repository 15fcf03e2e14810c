# ============================================================================
# test_rf.py   mixed-mode, stability and noise figure against known answers
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest
import skrf

from licwave import rf

FREQUENCY = skrf.Frequency(1, 60, 60, "GHz")
MEDIA = skrf.media.DefinedGammaZ0(FREQUENCY, z0=50)


def differential_pair(through_p, through_n):
    """Four-port in licwave's order (inp, inn, outp, outn) from two two-ports."""
    s4 = np.zeros((len(FREQUENCY), 4, 4), complex)
    for network, (a, b) in ((through_p, (0, 2)), (through_n, (1, 3))):
        s4[:, a, a], s4[:, a, b] = network.s[:, 0, 0], network.s[:, 0, 1]
        s4[:, b, a], s4[:, b, b] = network.s[:, 1, 0], network.s[:, 1, 1]
    return s4


def skrf_mixed_mode(s4):
    # scikit-rf pairs ports 1 and 2 and ports 3 and 4, as licwave does
    network = skrf.Network(frequency=FREQUENCY, s=s4, z0=50)
    network.se2gmm(p=2)
    return network.s[:, :2, :2], network.s[:, 2:, 2:]


# ----------------------------------------------------------------------------
# Mixed mode
# ----------------------------------------------------------------------------

def test_mixed_mode_matches_scikit_rf_on_unequal_attenuators():
    s4 = differential_pair(MEDIA.attenuator(-3), MEDIA.attenuator(-9))
    sdd, scc = rf.mixed_mode(s4)
    ref_dd, ref_cc = skrf_mixed_mode(s4)
    assert np.allclose(sdd, ref_dd)
    assert np.allclose(scc, ref_cc)


def test_mixed_mode_matches_scikit_rf_on_lines():
    s4 = differential_pair(MEDIA.line(90, "deg"), MEDIA.line(30, "deg", z0=70))
    sdd, scc = rf.mixed_mode(s4)
    ref_dd, ref_cc = skrf_mixed_mode(s4)
    assert np.allclose(sdd, ref_dd)
    assert np.allclose(scc, ref_cc)


def test_crossed_outputs_invert_the_differential_gain():
    straight = differential_pair(MEDIA.attenuator(-6), MEDIA.attenuator(-6))
    crossed = straight[:, :, [0, 1, 3, 2]][:, [0, 1, 3, 2], :]
    assert np.allclose(rf.mixed_mode(crossed)[0][:, 1, 0], -rf.mixed_mode(straight)[0][:, 1, 0])


def test_mixed_mode_refuses_a_two_port():
    with pytest.raises(ValueError):
        rf.mixed_mode(np.zeros((3, 2, 2)))


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_k_and_mu_of_a_matched_attenuator(loss_db):
    network = MEDIA.attenuator(-loss_db)
    gain = 10 ** (-loss_db / 20)
    assert np.allclose(rf.rollett_k(network.s), network.stability)
    assert np.allclose(rf.rollett_k(network.s), (1 + gain ** 4) / (2 * gain ** 2))
    assert np.allclose(rf.edwards_mu(network.s), 1 / gain ** 2)


def test_k_and_mu_of_a_lossless_line_are_one():
    network = MEDIA.line(120, "deg")
    assert np.allclose(rf.rollett_k(network.s), 1)
    assert np.allclose(rf.edwards_mu(network.s), 1)


def test_k_of_a_mismatched_line_matches_scikit_rf():
    network = MEDIA.line(50, "deg", z0=80)
    assert np.allclose(rf.rollett_k(network.s), network.stability)


def test_mu_falls_below_one_with_gain_and_mismatch():
    s = np.array([[[0.9, 0.05], [3.0, 0.8]]], complex)
    assert rf.edwards_mu(s)[0] < 1
    assert rf.rollett_k(s)[0] < 1


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def test_mu_of_a_complex_two_port():
    # without the conjugate of S11 the same two-port gives 0.8432
    s = np.array([[[polar(0.6, -120), polar(0.05, 40)],
                   [polar(2.5, 80), polar(0.5, -60)]]])
    assert rf.edwards_mu(s)[0] == pytest.approx(1.3105, abs=1e-4)
    assert rf.rollett_k(s)[0] == pytest.approx(1.8325, abs=1e-4)


def test_mu_is_taken_from_the_source_side():
    # the same two-port turned round: mu' of the first, 1.2310
    s = np.array([[[polar(0.5, -60), polar(2.5, 80)],
                   [polar(0.05, 40), polar(0.6, -120)]]])
    assert rf.edwards_mu(s)[0] == pytest.approx(1.2310, abs=1e-4)


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def test_noise_figure_of_a_known_excess():
    # 4kTR of 100 ohm at 290 K is (1.2655 nV)^2 a hertz
    assert rf.noise_figure_db(1.2655e-9, 100) == pytest.approx(3.01, abs=0.005)
    assert rf.noise_figure_db(2.1919e-9, 100) == pytest.approx(6.02, abs=0.005)
    assert rf.noise_figure_db(1.2655e-9, 50) == pytest.approx(4.77, abs=0.005)
    assert rf.noise_figure_db(0.0, 100) == 0


def test_noise_figure_refuses_a_negative_density():
    with pytest.raises(ValueError):
        rf.noise_figure_db(np.array([-1e-9]), 100)


ATTENUATOR_DECK = """attenuator noise
.temp 16.85
Vin nin 0 dc 0 ac 1
Ep bp 0 nin 0 0.5
En bn 0 nin 0 -0.5
Rsp bp ip 50 noisy=0
Rsn bn in 50 noisy=0
* balanced pi attenuator for 100 ohm, {loss} dB
R1p ip 0 {shunt}
R1n in 0 {shunt}
Rs ip iop {series2}
Rt in ion {series2}
R2p iop 0 {shunt}
R2n ion 0 {shunt}
Rlp iop 0 50 noisy=0
Rln ion 0 50 noisy=0
.control
noise v(iop,ion) vin lin 3 8e9 20e9
setplot noise1
wrdata {out} inoise_spectrum
.endc
.end
"""


def test_noise_figure_of_a_resistive_attenuator_is_its_loss(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    loss_db = 6.0
    k = 10 ** (loss_db / 20)
    # single-ended pi for 50 ohm, the series arm split across both lines
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    out = tmp_path / "noise.txt"
    deck = tmp_path / "att.sp"
    deck.write_text(ATTENUATOR_DECK.format(loss=loss_db, shunt=shunt, series2=series, out=out))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    table = np.loadtxt(out)
    assert table.shape == (3, 2)
    assert np.allclose(rf.noise_figure_db(table[:, 1], 100), 6.0, atol=0.02)
