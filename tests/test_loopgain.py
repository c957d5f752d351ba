import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from helpers import figures, run_measure, write_wrdata
from measure import loopgain
from measure.wrdata import MeasureError

FREQ = np.logspace(3, 11, 8 * 40 + 1)  # as the bench: 1 kHz to 100 GHz, 40 points a decade


def two_pole(freq, t0, f1, f2):
    s = 2j * np.pi * freq
    return t0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_answer(t0, f1, f2):
    """Unity-gain frequency and phase margin of t0 / ((1 + s/w1)(1 + s/w2)), solved exactly."""
    # |T| = 1: (x / f1^2)(x / f2^2) + x (1 / f1^2 + 1 / f2^2) + 1 - t0^2 = 0, with x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - t0**2
    f_unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f_unity, 180 - math.degrees(math.atan(f_unity / f1) + math.atan(f_unity / f2))


def shaped(freq, knots_hz, gain_db, phase_deg):
    """A loop gain with |T| and phase interpolated linearly in log f between knots."""
    x = np.log10(freq)
    knots = np.log10(knots_hz)
    return 10 ** (np.interp(x, knots, gain_db) / 20) * np.exp(1j * np.radians(np.interp(x, knots, phase_deg)))


def injection_runs(t_driver, z_out, z_in):
    """Both injection runs at a break between a driver and a load, worked out by hand.

    The driver side is a Thevenin source -A v_load behind z_out, the load side z_in to ground, so the
    return ratio is A z_in / (z_in + z_out). The series source is v_load - v_driver = 1 V; the shunt
    source feeds 1 A into the load side with the series source at 0 V.
    """
    gain = t_driver * (z_in + z_out) / z_in  # the A that gives the wanted return ratio
    # voltage run: the series current i flows out of the driver into the load, v_load = i z_in,
    # v_driver = -A v_load - i z_out, v_load - v_driver = 1
    i = 1 / ((1 + gain) * z_in + z_out)
    v_load = i * z_in
    v_driver = -gain * v_load - i * z_out
    # current run: one node v; the series source carries i_driver into the driver side,
    # i_driver = (v + A v) / z_out, and 1 A = i_driver + v / z_in
    v = 1 / ((1 + gain) / z_out + 1 / z_in)
    return v_driver, v_load, (1 + gain) * v / z_out


def write_runs(folder, freq, v_driver, v_load, i_driver, current_freq=None):
    current_freq = freq if current_freq is None else current_freq
    write_wrdata(folder / "voltage.dat", [("frequency", freq), ("vp", v_driver), ("vq", v_load), ("ip", 0 * v_driver)])
    write_wrdata(folder / "current.dat", [("frequency", current_freq), ("vp", v_load), ("vq", v_load), ("ip", i_driver)])


# KNOWN ANSWERS
@pytest.mark.parametrize("t0", [1000, 2000])
def test_two_pole_margin_matches_analytic(t0):
    f_unity, margin = two_pole_answer(t0, 100e3, 200e6)
    got = dict(loopgain.phase_margin(FREQ, two_pole(FREQ, t0, 100e3, 200e6)))
    assert got["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert got["unity_mhz"] == pytest.approx(f_unity / 1e6, rel=2e-3)
    assert got["loop_gain_db"] == pytest.approx(20 * math.log10(t0), abs=1e-3)
    assert got["crossings"] == 1
    assert got["phase_margin_min_deg"] == got["phase_margin_deg"]


def test_two_pole_answers_are_far_apart():
    # A factor of 2 in T moves the margin by several degrees, far beyond the tolerance above.
    assert two_pole_answer(1000, 100e3, 200e6)[1] - two_pole_answer(2000, 100e3, 200e6)[1] > 5


def test_return_ratio_from_both_injections():
    s = 2j * np.pi * FREQ
    t_driver = 300 / (1 + s / 2e6)
    z_out = 40 + s * 1e-10  # an emitter: low, slightly inductive
    z_in = 1 / (1 / 5e3 + s * 3e-12)  # a node with a resistor and a capacitor
    expected = t_driver * z_in / (z_in + z_out)
    assert np.abs(expected - t_driver).max() > 1  # the loading matters somewhere in the sweep
    v_driver, v_load, i_driver = injection_runs(expected, z_out, z_in)
    np.testing.assert_allclose(loopgain.return_ratio(v_driver, v_load, i_driver), expected, rtol=1e-9)
    # Either run alone misses the answer where the two impedances meet.
    assert np.abs(-v_driver / v_load / expected - 1).max() > 0.1
    assert np.abs(i_driver / (1 - i_driver) / expected - 1).max() > 0.1


def test_return_ratio_scales_with_injected_current():
    z_out, z_in = 30.0, 2e3
    v_driver, v_load, i_driver = injection_runs(50.0, z_out, z_in)
    got = loopgain.return_ratio(v_driver, v_load, 1e-3 * i_driver, injected=1e-3)
    np.testing.assert_allclose(got, 50.0, rtol=1e-12)


# WHICH CROSSING
@pytest.mark.parametrize("first, second", [(60, 30), (30, 60)])
def test_first_descending_crossing_is_taken(first, second):
    # |T| falls through 1 at 1 MHz, climbs back to 6 dB at 100 MHz and falls through 1 again at 1 GHz.
    knots = [1e3, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10, 1e11]
    gain_db = [20, 10, 0, -10, 6, 0, -20, -40]
    phase_deg = [0, -90, -180 + first, -180 + first, -180 + second, -180 + second, -190, -200]
    got = dict(loopgain.phase_margin(FREQ, shaped(FREQ, knots, gain_db, phase_deg)))
    assert got["unity_mhz"] == pytest.approx(1, rel=1e-9)
    assert got["phase_margin_deg"] == pytest.approx(first, abs=1e-9)
    assert got["crossings"] == 2
    assert got["phase_margin_min_deg"] == pytest.approx(min(first, second), abs=1e-9)


def test_rising_crossing_is_not_taken():
    # |T| starts under 1, rises through 1 at 10 kHz and falls through it at 10 MHz.
    knots = [1e3, 1e4, 1e5, 1e7, 1e11]
    got = dict(loopgain.phase_margin(FREQ, shaped(FREQ, knots, [-6, 0, 10, 0, -60], [30, 20, -40, -110, -170])))
    assert got["unity_mhz"] == pytest.approx(10, rel=1e-9)
    assert got["phase_margin_deg"] == pytest.approx(70, abs=1e-9)
    assert got["loop_gain_db"] == pytest.approx(-6, abs=1e-9)
    assert got["crossings"] == 1


def test_margin_past_180_degrees_of_phase_is_negative():
    # The phase is unwrapped: a loop with 200 degrees of lag at its crossing has -20 degrees of margin.
    knots = [1e3, 1e6, 1e8, 1e11]
    got = dict(loopgain.phase_margin(FREQ, shaped(FREQ, knots, [40, 20, 0, -60], [0, -90, -200, -300])))
    assert got["phase_margin_deg"] == pytest.approx(-20, abs=1e-9)


# FAILURES
def test_never_crossing_fails():
    with pytest.raises(MeasureError, match="stays at or above 1"):
        loopgain.phase_margin(FREQ[:100], two_pole(FREQ[:100], 1000, 100e3, 200e6))
    with pytest.raises(MeasureError, match="never falls through 1"):
        loopgain.phase_margin(FREQ, two_pole(FREQ, 0.5, 100e3, 200e6))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not a negative feedback loop"):
        loopgain.phase_margin(FREQ, -two_pole(FREQ, 1000, 100e3, 200e6))


def test_garbled_data_fails():
    t = two_pole(FREQ, 1000, 100e3, 200e6)
    bad = t.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        loopgain.phase_margin(FREQ, bad)
    with pytest.raises(MeasureError, match="strictly increasing"):
        loopgain.phase_margin(FREQ[::-1], t[::-1])
    with pytest.raises(MeasureError, match="loop gain values"):
        loopgain.phase_margin(FREQ, t[:-1])
    with pytest.raises(MeasureError, match="at least 2"):
        loopgain.phase_margin(FREQ[:1], t[:1])
    zero = t.copy()
    zero[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        loopgain.phase_margin(FREQ, zero)


def test_too_coarse_a_sweep_fails():
    # One point a decade cannot follow a 3 ns delay before the crossing near 3 GHz.
    freq = np.logspace(3, 11, 9)
    with pytest.raises(MeasureError, match="too coarse"):
        loopgain.phase_margin(freq, two_pole(freq, 3e6, 1e3, 1e12) * np.exp(-2j * np.pi * freq * 3e-9))


# COMMAND LINE
def test_command_line_loopgain(tmp_path):
    s = 2j * np.pi * FREQ
    expected = two_pole(FREQ, 1000, 100e3, 200e6)
    write_runs(tmp_path, FREQ, *injection_runs(expected, 40 + s * 1e-10, 1 / (1 / 5e3 + s * 3e-12)))
    result = run_measure("loopgain", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    f_unity, margin = two_pole_answer(1000, 100e3, 200e6)
    assert got["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert got["unity_mhz"] == pytest.approx(f_unity / 1e6, rel=2e-3)
    assert len(got) == 5


def test_command_line_fails_on_bad_runs(tmp_path):
    expected = two_pole(FREQ, 1000, 100e3, 200e6)
    runs = injection_runs(expected, 40.0, 5e3)

    def fails(folder, text):
        result = run_measure("loopgain", folder)
        assert result.returncode != 0
        assert text in result.stderr
        assert figures(result.stdout) == {}

    fails(tmp_path, "voltage.dat: file not found")

    write_runs(tmp_path, FREQ, *runs, current_freq=FREQ * 1.01)
    fails(tmp_path, "different frequencies")

    write_runs(tmp_path, FREQ, *runs)
    (tmp_path / "current.dat").write_text((tmp_path / "current.dat").read_text().replace(" ip ", " iq "))
    fails(tmp_path, "column ip is missing")

    write_runs(tmp_path, FREQ, *runs)
    lines = (tmp_path / "voltage.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "voltage.dat").write_text("\n".join(lines) + "\n")
    fails(tmp_path, "cannot read")

    write_runs(tmp_path, FREQ[:100], *(run[:100] for run in runs))
    fails(tmp_path, "stays at or above 1")
