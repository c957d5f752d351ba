import numpy as np
import pytest

from helpers import figures, run_measure, write_wrdata
from measure import compression
from measure.wrdata import MeasureError, read_wrdata

F0 = 60e9
PERIOD = 1 / F0
GAIN_DB = 20.0
VSAT = 2.0
SMOOTHNESS = 2.0
STEP_CYCLES = 22
PIN_DBM = np.arange(-24.0, 0.01, 0.5)
VCE_PEAK = 2.345
VCE_MIN = 0.345
IC_PEAK = 4.321e-3


def rapp(pin_dbm, vsat=VSAT):
    amplitude = 10 ** (GAIN_DB / 20) * np.sqrt(2 * 100 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))
    return amplitude / (1 + (amplitude / vsat) ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def rapp_knee():
    drive = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
    amplitude = VSAT * drive * 10 ** (-1 / 20)
    op1db = 10 * np.log10(amplitude**2 / 200 / 1e-3)
    return op1db, op1db - (GAIN_DB - 1)


def knee_step():
    gain = 10 * np.log10(rapp(PIN_DBM) ** 2 / 200 / 1e-3) - PIN_DBM
    return int(np.flatnonzero(gain <= gain[0] - 1)[0])


def pdc_at(pin_dbm):
    return 0.05 + 0.002 * (pin_dbm - PIN_DBM[0])


def make_record(path, pin_dbm=PIN_DBM, step_cycles=STEP_CYCLES, vsat=VSAT, expansion=None, seed=11):
    """Write a stepped-tone compression.dat for a Rapp amplifier with jittered time samples."""
    rng = np.random.default_rng(seed)
    pin_dbm = np.asarray(pin_dbm, float)
    cycles = np.full(len(pin_dbm), step_cycles) if np.isscalar(step_cycles) else np.asarray(step_cycles)
    edges = np.r_[0, np.cumsum(cycles)] * PERIOD
    spacing = PERIOD / 64 * rng.uniform(0.5, 1.5, int(edges[-1] / PERIOD * 64 * 1.2))
    t = np.cumsum(np.r_[0, spacing])
    t = np.unique(np.r_[t[t < edges[-1]], edges])

    # STEP OF EVERY SAMPLE
    step = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(pin_dbm) - 1)
    pin = pin_dbm[step]
    for index in range(1, len(pin_dbm)):
        at = np.flatnonzero(t == edges[index])[0]
        if index % 3 == 1:
            pin[at] = pin_dbm[index - 1]
        elif index % 3 == 2:
            pin[at] = 0.5 * (pin_dbm[index - 1] + pin_dbm[index])

    amplitude = rapp(pin_dbm, vsat)
    if expansion is not None:
        amplitude[expansion] *= 10 ** (0.8 / 20)
    carrier = 2 * np.pi * F0 * t
    vce_q1 = 1.5 + 0.4 * np.sin(carrier + 1)
    vce_q2 = 1.0 + 0.2 * np.sin(carrier)
    ic_q1 = 2e-3 + 0.5e-3 * np.sin(carrier)
    ic_q2 = 1e-3 + 0.3e-3 * np.sin(carrier + 1)
    if len(pin_dbm) == len(PIN_DBM):
        knee = knee_step()
        inside = np.flatnonzero(t < edges[knee + 1])
        past = np.flatnonzero(t > edges[knee + 1] + PERIOD)[0]
        vce_q1[inside[-3]] = VCE_PEAK
        vce_q2[past] = VCE_PEAK + 1
        vce_q2[inside[-5]] = VCE_MIN
        vce_q1[past + 1] = VCE_MIN - 0.2
        ic_q1[inside[-4]] = IC_PEAK
        ic_q2[past + 2] = 2 * IC_PEAK
    write_wrdata(path, [
        ("time", t),
        ("pin_dbm", pin),
        ("vout", amplitude[step] * np.sin(carrier)),
        ("pdc", pdc_at(pin_dbm[step]) + 0.01 * np.sin(2 * carrier)),
        ("vce_q1", vce_q1),
        ("vce_q2", vce_q2),
        ("ic_q1", ic_q1),
        ("ic_q2", ic_q2),
        ("istage_driver", 0.012 + 0.001 * step),
        ("istage_output", 0.045 + 0.002 * np.sin(carrier)),
    ])
    return path


# LIBRARY
def test_fundamental_of_jittered_tone():
    rng = np.random.default_rng(5)
    t = np.cumsum(rng.uniform(0.5, 1.5, 30 * 64)) * PERIOD / 64
    v = 0.7 * np.cos(2 * np.pi * F0 * t - 0.4) + 0.3 * np.cos(6 * np.pi * F0 * t) + 0.1
    amplitude = compression.fundamental(t, v, F0, t[-1], 20)
    assert abs(amplitude) == pytest.approx(0.7, rel=2e-3)


def test_op1db_interpolates_between_steps():
    knee = compression.op1db([-20, -10, 0, 5], [0, 10, 19.5, 23])
    assert knee.step == 3
    assert knee.fraction == pytest.approx(1 / 3)
    assert knee.pout_dbm == pytest.approx(19.5 + 3.5 / 3)
    assert knee.pin_dbm == pytest.approx(5 / 3)
    with pytest.raises(MeasureError):
        compression.op1db([-20, -10, 0], [0, 10, 19.5])


def test_pae_at_interpolates_between_steps():
    pae = compression.pae_at([-20, -10, 0], [0, 6, 10], [0.1, 0.1, 0.2], 4)
    assert pae == pytest.approx(100 * (10**0.4 - 10 ** (-40 / 3 / 10)) * 1e-3 / 0.1)
    assert pae == pytest.approx(2.465, abs=1e-3)
    assert compression.pae_at([-20, -10, 0], [0, 6, 10], [0.2, 0.2, 0.4], 4) == pytest.approx(pae / 2)


@pytest.mark.parametrize("pout, says", [([0, 2, 3], "stays below 4 dBm"), ([5, 6, 10], "at the first step")])
def test_pae_at_outside_the_record_fails(pout, says):
    with pytest.raises(MeasureError, match=says):
        compression.pae_at([-20, -10, 0], pout, [0.1, 0.1, 0.1], 4)


def test_steps_skip_edge_samples(tmp_path):
    columns = read_wrdata(make_record(tmp_path / "compression.dat", pin_dbm=[-20, -15, -10, -5]))
    found = compression.steps(columns["time"], columns["pin_dbm"], F0, 20)
    assert [step.pin_dbm for step in found] == [-20, -15, -10, -5]


# WHOLE RECORD
@pytest.mark.parametrize("expansion", [None, slice(10, 13)])
def test_command_line_compression(tmp_path, expansion):
    make_record(tmp_path / "compression.dat", expansion=expansion)
    result = run_measure("compression", tmp_path, "--f0", "60e9", "--cycles", "20")
    assert result.returncode == 0, result.stderr
    assert ("expands" in result.stderr) == (expansion is not None)
    got = figures(result.stdout)

    op1db, ip1db = rapp_knee()
    assert got["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.05)
    assert got["op1db_dbm"] == pytest.approx(op1db, abs=0.1)
    assert got["ip1db_dbm"] == pytest.approx(ip1db, abs=0.1)
    assert got["psat_dbm"] == pytest.approx(10 * np.log10(rapp(PIN_DBM[-1]) ** 2 / 200 / 1e-3), abs=0.05)

    pae = 100 * (10 ** (got["op1db_dbm"] / 10) - 10 ** (got["ip1db_dbm"] / 10)) * 1e-3 / pdc_at(got["ip1db_dbm"])
    assert got["pae_pct"] == pytest.approx(pae, rel=1e-4)
    assert got["pae_pct"] == pytest.approx(100 * (10 ** (op1db / 10) - 10 ** (ip1db / 10)) * 1e-3 / pdc_at(ip1db), rel=0.03)

    assert got["vce_peak_v"] == pytest.approx(VCE_PEAK, abs=1e-6)
    assert "vce peak on vce_q1" in result.stderr
    assert got["ic_emitter_peak_ma"] == pytest.approx(1e3 * IC_PEAK, abs=1e-6)
    assert "ic per emitter peak on ic_q1" in result.stderr
    assert got["vce_min_v"] == pytest.approx(VCE_MIN, abs=1e-6)
    assert "vce minimum on vce_q2" in result.stderr
    assert got["i_driver_ma"] == pytest.approx(12.0, abs=1e-6)
    assert got["i_output_ma"] == pytest.approx(45.0, abs=1e-3)

    # The tone is still linear within 0.05 dB at 4 dBm, so the input lies 20 dB under the output.
    fine = np.linspace(PIN_DBM[0], PIN_DBM[-1], 20001)
    pin_4dbm = np.interp(4, 10 * np.log10(rapp(fine) ** 2 / 200 / 1e-3), fine)
    assert pin_4dbm == pytest.approx(-16, abs=0.05)
    assert got["pae_backoff_pct"] == pytest.approx(100 * (10**0.4 - 10 ** (pin_4dbm / 10)) * 1e-3 / pdc_at(pin_4dbm), rel=1e-3)
    assert len(got) == 11


# MODEL RANGE
def rewrite(path, change):
    columns = read_wrdata(path)
    change(columns)
    write_wrdata(path, list(columns.items()))


def swap_devices(columns):
    for prefix in ("vce_", "ic_"):
        columns[f"{prefix}q1"], columns[f"{prefix}q2"] = columns[f"{prefix}q2"], columns[f"{prefix}q1"]


@pytest.mark.parametrize("swapped", [False, True])
def test_model_range_figures_follow_the_device(tmp_path, swapped):
    path = make_record(tmp_path / "compression.dat")
    if swapped:
        rewrite(path, swap_devices)
    result = run_measure("compression", tmp_path, "--cycles", "20")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["ic_emitter_peak_ma"] == pytest.approx(1e3 * IC_PEAK, abs=1e-6)
    assert got["vce_min_v"] == pytest.approx(VCE_MIN, abs=1e-6)
    high, low = ("ic_q2", "vce_q1") if swapped else ("ic_q1", "vce_q2")
    assert f"ic per emitter peak on {high}" in result.stderr
    assert f"vce minimum on {low}" in result.stderr


def drop(*names):
    def change(columns):
        for name in names:
            del columns[name]
    return change


def silence(columns):
    columns["ic_q2"] = np.zeros_like(columns["ic_q2"])


@pytest.mark.parametrize("change, says", [
    (drop("ic_q1", "ic_q2"), "no ic_ columns"),
    (drop("ic_q2"), "name different HBTs"),
    (silence, "ic_q2 is zero throughout"),
])
def test_model_range_without_currents_fails(tmp_path, change, says):
    rewrite(make_record(tmp_path / "compression.dat"), change)
    result = run_measure("compression", tmp_path, "--cycles", "20")
    assert result.returncode != 0
    assert says in result.stderr
    assert not figures(result.stdout)


def test_backoff_out_of_reach_leaves_only_its_figure_out(tmp_path):
    make_record(tmp_path / "compression.dat", vsat=0.5)
    result = run_measure("compression", tmp_path, "--cycles", "20")
    assert result.returncode == 0, result.stderr
    assert "no pae_backoff_pct, output power stays below 4 dBm" in result.stderr
    got = figures(result.stdout)
    assert "pae_backoff_pct" not in got
    assert "op1db_dbm" in got and "pae_pct" in got


def test_record_without_supply_power_fails(tmp_path):
    rewrite(make_record(tmp_path / "compression.dat"), drop("pdc"))
    result = run_measure("compression", tmp_path, "--cycles", "20")
    assert result.returncode != 0
    assert "column pdc is missing" in result.stderr
    assert not figures(result.stdout)


def test_model_range_with_garbled_current_fails(tmp_path):
    path = make_record(tmp_path / "compression.dat")
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[lines[0].split().index("ic_q2")] = "2.0e-3mA"
    lines[40] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("compression", tmp_path, "--cycles", "20")
    assert result.returncode != 0
    assert "cannot read '2.0e-3mA' in column ic_q2" in result.stderr
    assert not figures(result.stdout)


# OVERDRIVE
def test_crossing_interpolates_between_steps():
    pin_max, step = compression.crossing([-10, -9, -8, -7], [1.2, 1.5, 1.7, 1.9], 1.6)
    assert step == 2
    assert pin_max == pytest.approx(-8.5)
    with pytest.raises(MeasureError, match="stays below"):
        compression.crossing([-10, -9, -8], [1.2, 1.3, 1.4], 1.6)
    with pytest.raises(MeasureError, match="first step"):
        compression.crossing([-10, -9, -8], [1.6, 1.7, 1.8], 1.6)


def overdrive_record(path, early_name):
    """Two HBTs whose peaks climb by 0.02 and 0.03 V a step; the faster one reaches 1.6 V first, at -10.67 dBm."""
    columns = read_wrdata(make_record(path))
    t = columns["time"]
    step = np.clip(np.floor(t / (STEP_CYCLES * PERIOD) + 1e-9), 0, len(PIN_DBM) - 1)
    ripple = 0.1 * np.sin(2 * np.pi * F0 * t)
    late_name = "vce_q2" if early_name == "vce_q1" else "vce_q1"
    columns[late_name] = 0.9 + 0.02 * step + ripple
    columns[early_name] = 0.7 + 0.03 * step + ripple
    write_wrdata(path, list(columns.items()))


@pytest.mark.parametrize("early_name", ["vce_q1", "vce_q2"])
def test_command_line_overdrive(tmp_path, early_name):
    overdrive_record(tmp_path / "compression.dat", early_name)
    result = run_measure("overdrive", tmp_path, "--f0", "60e9", "--cycles", "20", "--limit", "1.6")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["pin_max_dbm"] == pytest.approx(-24 + 0.5 * 80 / 3, abs=0.02)
    assert got["past_ip1db_db"] == pytest.approx(got["pin_max_dbm"] - rapp_knee()[1], abs=0.1)
    assert got["vce_last_v"] == pytest.approx(0.7 + 0.03 * (len(PIN_DBM) - 1) + 0.1, abs=1e-3)
    assert f"reached on {early_name}" in result.stderr


@pytest.mark.parametrize("limit, says", [("5", "stays below"), ("0.5", "first step")])
def test_overdrive_limit_out_of_reach_fails(tmp_path, limit, says):
    overdrive_record(tmp_path / "compression.dat", "vce_q1")
    result = run_measure("overdrive", tmp_path, "--cycles", "20", "--limit", limit)
    assert result.returncode != 0
    assert says in result.stderr
    assert not figures(result.stdout)


def test_overdrive_missing_record_fails(tmp_path):
    result = run_measure("overdrive", tmp_path, "--cycles", "20")
    assert result.returncode != 0
    assert "not found" in result.stderr
