import numpy as np
import pytest
import skrf

from helpers import figures, run_measure, write_wrdata
from measure import sparams
from measure.wrdata import MeasureError

FREQ = np.linspace(1e9, 120e9, 120)


def two_port(s11, s12, s21, s22):
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def attenuator():
    loss = 10 ** (-6 * (1 + FREQ / 120e9) / 20)
    zero = np.zeros_like(FREQ, complex)
    return two_port(zero, loss + 0j, loss + 0j, zero)


def passive():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(len(FREQ), 2, 2)) + 1j * rng.normal(size=(len(FREQ), 2, 2))
    return 0.3 * s / np.abs(s).max()


def active():
    phase = np.exp(-1j * FREQ / 20e9)
    return two_port(0.8 * phase, 0.02 * phase, 6 * phase**2, 0.7 * np.conj(phase))


# ROLLETT K AGAINST SCIKIT-RF
@pytest.mark.parametrize("build", [attenuator, passive, active])
def test_rollett_k_matches_scikit_rf(build):
    s2 = build()
    k, delta = sparams.rollett(s2)
    expected = skrf.Network(s=s2, f=FREQ, f_unit="Hz").stability
    np.testing.assert_allclose(k, expected, rtol=1e-9)
    np.testing.assert_allclose(delta, np.abs(s2[:, 0, 0] * s2[:, 1, 1] - s2[:, 0, 1] * s2[:, 1, 0]), rtol=1e-12)


def test_rollett_known_values():
    k, delta = sparams.rollett(attenuator()[:1])
    loss = 10 ** (-6 * (1 + 1 / 120) / 20)
    assert k[0] == pytest.approx((1 + loss**4) / (2 * loss**2), rel=1e-12)
    assert delta[0] == pytest.approx(loss**2, rel=1e-12)
    assert sparams.rollett(active())[0].min() < 1


def test_isolated_points_are_skipped():
    s2 = attenuator()[:3].copy()
    s2[0, 0, 1] = 0
    k, _ = sparams.rollett(s2)
    assert np.isinf(k[0]) and np.all(np.isfinite(k[1:]))
    assert sparams.worst(FREQ[:3], k, "min") == (k[1:].min(), FREQ[1 + np.argmin(k[1:])])
    with pytest.raises(MeasureError):
        sparams.worst(FREQ[:1], k[:1], "min")


# MIXED MODE
def differential_amplifier(gain, reverse, match_in, coupling_in, match_out, coupling_out, common=0, common_reverse=0):
    s4 = np.zeros((len(gain), 4, 4), complex)
    s4[:, 0, 0] = s4[:, 1, 1] = match_in
    s4[:, 0, 1] = s4[:, 1, 0] = coupling_in
    s4[:, 2, 2] = s4[:, 3, 3] = match_out
    s4[:, 2, 3] = s4[:, 3, 2] = coupling_out
    s4[:, 2, 0] = s4[:, 3, 1] = gain / 2
    s4[:, 2, 1] = s4[:, 3, 0] = -gain / 2
    s4[:, 0, 2] = s4[:, 1, 3] = reverse / 2
    s4[:, 0, 3] = s4[:, 1, 2] = -reverse / 2
    s4[:, 2:, :2] += np.reshape(common, (-1, 1, 1)) / 2
    s4[:, :2, 2:] += np.reshape(common_reverse, (-1, 1, 1)) / 2
    return s4


def test_mixed_mode_of_differential_amplifier():
    gain = np.array([8 - 3j, 12j])
    s4 = differential_amplifier(gain, 0.01 + 0.02j, 0.2 - 0.1j, 0.05j, 0.3, -0.04)
    sdd, scc = sparams.mixed_mode(s4)
    np.testing.assert_allclose(sdd[:, 1, 0], gain, atol=1e-12)
    np.testing.assert_allclose(sdd[:, 0, 1], 0.01 + 0.02j, atol=1e-12)
    np.testing.assert_allclose(sdd[:, 0, 0], 0.2 - 0.15j, atol=1e-12)
    np.testing.assert_allclose(sdd[:, 1, 1], 0.34, atol=1e-12)
    np.testing.assert_allclose(scc[:, 1, 0], 0, atol=1e-12)
    np.testing.assert_allclose(scc[:, 0, 1], 0, atol=1e-12)
    np.testing.assert_allclose(scc[:, 0, 0], 0.2 - 0.05j, atol=1e-12)
    np.testing.assert_allclose(scc[:, 1, 1], 0.26, atol=1e-12)


def test_common_mode_sets_worst_point(tmp_path):
    phase = np.exp(-1j * FREQ / 30e9)
    s4 = differential_amplifier(10 * phase, 0.01, 0.1, 0.0, 0.1, 0.0, common=4 * phase, common_reverse=0.3 * phase)
    columns = [(f"S_{row + 1}_{col + 1}", s4[:, row, col]) for row in range(4) for col in range(4)]
    write_wrdata(tmp_path / "sparams.dat", [("frequency", FREQ)] + columns)
    got = dict(sparams.figures(tmp_path))

    flat = np.ones(len(FREQ))
    scc = two_port(0.1 * flat + 0j, 0.3 * phase, 4 * phase, 0.1 * flat + 0j)
    k = skrf.Network(s=scc, f=FREQ, f_unit="Hz").stability
    delta = np.abs(0.01 - 1.2 * phase**2)
    assert got["k_min"] == pytest.approx(k.min(), rel=1e-6)
    assert got["k_cm_min"] == got["k_min"]
    assert got["k_min_ghz"] == pytest.approx(FREQ[np.argmin(k)] / 1e9)
    assert got["delta_max"] == pytest.approx(delta.max(), rel=1e-6)
    assert got["delta_max_ghz"] == pytest.approx(FREQ[np.argmax(delta)] / 1e9)


# WORST POINT AND FLATNESS
def test_worst_point_does_not_depend_on_order():
    s2 = active()[::17]
    freq = FREQ[::17]
    k, delta = sparams.rollett(s2)
    k_rev, delta_rev = sparams.rollett(s2[::-1])
    assert len(set(np.round(k, 12))) == len(k)
    forward = sparams.worst(freq, k, "min"), sparams.worst(freq, delta, "max")
    reverse = sparams.worst(freq[::-1], k_rev, "min"), sparams.worst(freq[::-1], delta_rev, "max")
    assert forward == reverse
    assert forward[0] == (k.min(), freq[np.argmin(k)])
    assert forward[1] == (delta.max(), freq[np.argmax(delta)])


def test_flatness_counts_peak_below_band():
    freq = np.array([50e9, 54e9, 57e9, 60e9, 64e9, 70e9])
    s21_db = np.array([21.0, 24.0, 22.5, 21.0, 19.8, 15.0])
    assert sparams.flatness_db(freq, s21_db) == pytest.approx(4.2, abs=1e-12)
    assert sparams.flatness_db(freq[::-1], s21_db[::-1]) == pytest.approx(4.2, abs=1e-12)


def test_flatness_needs_the_whole_band():
    with pytest.raises(MeasureError):
        sparams.flatness_db(np.array([50e9, 57e9, 62e9]), np.array([20.0, 20.0, 20.0]))
    with pytest.raises(MeasureError):
        sparams.flatness_db(np.array([50e9, 60e9, 70e9]), np.array([20.0, 20.0, 20.0]))


# COMMAND LINE
def sweep_columns(freq):
    gain = 15 * np.exp(-(((freq - 50e9) / 30e9) ** 2)) * np.exp(-1j * freq / 10e9)
    s4 = differential_amplifier(gain, 0.02 * np.exp(1j * freq / 40e9), 0.2, 0.05, 0.1 + 0.1j, 0.0)
    return [(f"S_{row + 1}_{col + 1}", s4[:, row, col]) for row in range(4) for col in range(4)], gain


@pytest.mark.parametrize("reverse", [False, True])
def test_command_line_sparams(tmp_path, reverse):
    freq = FREQ[::-1] if reverse else FREQ
    columns, _ = sweep_columns(freq)
    np.random.default_rng(3).shuffle(columns)
    write_wrdata(tmp_path / "sparams.dat", [("frequency", freq)] + columns)
    result = run_measure("sparams", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)

    gain_db = lambda f: 20 * np.log10(15) - 20 / np.log(10) * ((f - 50e9) / 30e9) ** 2
    _, gain = sweep_columns(FREQ)
    flat = np.ones(len(FREQ))
    sdd = two_port(0.15 * flat + 0j, 0.02 * np.exp(1j * FREQ / 40e9), gain, (0.1 + 0.1j) * flat)
    k = skrf.Network(s=sdd, f=FREQ, f_unit="Hz").stability
    delta = np.abs(sdd[:, 0, 0] * sdd[:, 1, 1] - sdd[:, 0, 1] * sdd[:, 1, 0])
    assert delta.max() > 0.25 * abs(0.1 + 0.1j)  # common mode has no worse point
    assert got["s21_db"] == pytest.approx(gain_db(60e9), abs=1e-5)
    assert got["s21_phase_deg"] == pytest.approx(np.degrees(2 * np.pi - 6), abs=1e-4)
    assert got["s11_db"] == pytest.approx(20 * np.log10(0.15), abs=1e-5)
    assert got["flatness_db"] == pytest.approx(gain_db(50e9) - gain_db(64e9), abs=1e-5)
    assert got["low_band_margin_db"] == pytest.approx(gain_db(64e9) - gain_db(45e9), abs=1e-5)
    assert got["s21_peak_ghz"] == 50
    assert got["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert got["k_min_ghz"] == pytest.approx(FREQ[np.argmin(k)] / 1e9)
    assert got["delta_max"] == pytest.approx(delta.max(), rel=1e-5)
    assert got["delta_max_ghz"] == pytest.approx(FREQ[np.argmax(delta)] / 1e9)
    assert len(got) == 10


# INSERTION PHASE
def phase_figures(folder, gain, reverse):
    s4 = differential_amplifier(gain, reverse, 0.1, 0.0, 0.1, 0.0)
    columns = [(f"S_{row + 1}_{col + 1}", s4[:, row, col]) for row in range(4) for col in range(4)]
    write_wrdata(folder / "sparams.dat", [("frequency", FREQ)] + columns)
    return dict(sparams.figures(folder))


# 120 degrees tells the angle from its negative, from radians and from twice the angle (-120 after wrapping).
@pytest.mark.parametrize("degrees", [120.0, -35.0])
def test_insertion_phase_known_answer(tmp_path, degrees):
    gain = 8 * np.exp(1j * np.radians(degrees)) * np.ones(len(FREQ))
    got = phase_figures(tmp_path, gain, reverse=0.05j)
    assert got["s21_phase_deg"] == pytest.approx(degrees, abs=1e-5)


def test_insertion_phase_wraps_a_delay():
    delay = 200 / 360 / 60e9
    gain = 8 * np.exp(-2j * np.pi * FREQ * delay)
    s4 = differential_amplifier(gain, 0.01, 0.1, 0.0, 0.1, 0.0)
    sdd, _ = sparams.mixed_mode(s4)
    assert sparams.phase_deg(sparams.at_frequency(FREQ, sdd[:, 1, 0], 60e9)) == pytest.approx(160, abs=1e-9)
    assert sparams.phase_deg(-1 - 1e-3j) == pytest.approx(-179.9427, abs=1e-4)


# LOW-BAND MARGIN
def test_low_band_margin_known_answer():
    s21_db = 30 - 0.01 * (FREQ / 1e9 - 61) ** 2
    expected = (30 - 0.01 * 4**2) - (30 - 0.01 * 16**2)
    assert sparams.low_band_margin_db(FREQ, s21_db) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_low_band_margin_counts_peak_at_40_not_50_ghz(reverse):
    freq = np.array([1e9, 20e9, 40e9, 45e9, 50e9, 57e9, 60e9, 64e9, 80e9])
    hump_at_40 = np.array([5.0, 24.0, 27.5, 22.0, 21.0, 25.0, 26.0, 24.5, 18.0])
    hump_at_50 = np.array([5.0, 20.0, 21.0, 22.0, 27.5, 25.0, 26.0, 24.5, 18.0])
    order = slice(None, None, -1) if reverse else slice(None)
    assert sparams.low_band_margin_db(freq[order], hump_at_40[order]) == pytest.approx(-3.0, abs=1e-12)
    assert sparams.low_band_margin_db(freq[order], hump_at_50[order]) == pytest.approx(2.5, abs=1e-12)


def test_low_band_margin_needs_both_bands():
    with pytest.raises(MeasureError):
        sparams.low_band_margin_db(np.linspace(5e9, 120e9, 116), np.full(116, 20.0))
    with pytest.raises(MeasureError):
        sparams.low_band_margin_db(np.linspace(1e9, 60e9, 60), np.full(60, 20.0))


def test_low_band_margin_refuses_garbled_input():
    s21_db = np.full(len(FREQ), 20.0)
    s21_db[30] = np.nan
    with pytest.raises(MeasureError):
        sparams.low_band_margin_db(FREQ, s21_db)
    with pytest.raises(MeasureError):
        sparams.low_band_margin_db(FREQ, np.full(len(FREQ) - 1, 20.0))
