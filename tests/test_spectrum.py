from pathlib import Path

import numpy as np
import pytest

from helpers import figures, run_measure
from measure import spectrum
from measure.wrdata import MeasureError

SPACING = 100e6
TONE_RATE = 128 * SPACING
TONE_SAMPLES = 512  # two periods of the tones
BIT_RATE = 2e9
BPSK_RATE = 16 * BIT_RATE
PERIOD_SAMPLES = 127 * 16
BPSK_BIN_HZ = BPSK_RATE / PERIOD_SAMPLES  # bin spacing of a one-period record, about 15.75 MHz


def write_envelope(path, header, source, output, rate):
    """Write a record the way hawtern_tb does, with header lines ahead of the rows."""
    t = np.arange(len(source)) / rate
    lines = [f"# {name} {value:.9g}" for name, value in header.items()]
    lines.append("# time_s in_i in_q out_i out_q")
    lines += [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e} {e:.9e}" for a, b, c, d, e in zip(t, source.real, source.imag, output.real, output.imag)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def tones(path, amplitudes, samples=TONE_SAMPLES, spacing=SPACING, header=None):
    """Two-tone record whose output holds the given peak amplitude at each multiple of spacing/2."""
    t = np.arange(samples) / TONE_RATE
    source = 0.1 * (np.exp(-1j * np.pi * SPACING * t) + np.exp(1j * np.pi * SPACING * t))
    output = sum(amplitude * np.exp(1j * np.pi * SPACING * order * t) for order, amplitude in amplitudes.items())
    fields = {"sample_rate_hz": TONE_RATE, "spacing_hz": spacing} if header is None else header
    return write_envelope(path, fields, source, output, fields.get("sample_rate_hz", TONE_RATE))


def bins(path, amplitudes, source=None, periods=1, header=None):
    """BPSK-style record holding a tone of the given peak amplitude at each bin of a one-period record."""
    n = np.arange(periods * PERIOD_SAMPLES)

    def envelope(tones):
        return sum((amplitude * np.exp(2j * np.pi * k * n / PERIOD_SAMPLES) for k, amplitude in tones.items()), np.zeros(len(n), complex))

    output = envelope(amplitudes)
    source = output if source is None else envelope(source)
    fields = {"sample_rate_hz": BPSK_RATE, "bit_rate_hz": BIT_RATE, "period_bits": 127} if header is None else header
    return write_envelope(path, fields, source, output, fields.get("sample_rate_hz", BPSK_RATE))


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 200 / 1e-3)


# TWO TONES
def test_cubic_two_tone_gives_its_intercept(tmp_path):
    a, amplitude = 0.01, 0.3
    t = np.arange(TONE_SAMPLES) / TONE_RATE
    x = amplitude * (np.exp(-1j * np.pi * SPACING * t) + np.exp(1j * np.pi * SPACING * t))
    y = x - a * x * np.abs(x) ** 2
    path = write_envelope(tmp_path / "twotone.txt", {"sample_rate_hz": TONE_RATE, "spacing_hz": SPACING}, x, y, TONE_RATE)
    got = dict(spectrum.two_tone(path))

    # Each tone keeps A - 3aA^3 and each product is aA^3, so the intercept is 1/sqrt(a) volts peak.
    tone, product = amplitude - 3 * a * amplitude**3, a * amplitude**3
    assert got["oip3_dbm"] == pytest.approx(dbm(1 / np.sqrt(a)), abs=0.1)
    assert got["oip3_lower_dbm"] == pytest.approx(dbm(tone) + (dbm(tone) - dbm(product)) / 2, abs=1e-6)
    assert got["oip3_upper_dbm"] == pytest.approx(got["oip3_lower_dbm"], abs=1e-6)
    assert got["tone_lower_dbm"] == pytest.approx(dbm(tone), abs=1e-6)
    assert got["im3_upper_dbm"] == pytest.approx(dbm(product), abs=1e-6)
    assert got["tone_in_dbm"] == pytest.approx(10 * np.log10(amplitude**2 / 800 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_two_tone_reports_the_worse_side(tmp_path, worse):
    im3 = {"lower": 2e-3, "upper": 5e-4} if worse == "lower" else {"lower": 5e-4, "upper": 2e-3}
    path = tones(tmp_path / "twotone.txt", {-1: 0.5, 1: 0.4, -3: im3["lower"], 3: im3["upper"]})
    got = dict(spectrum.two_tone(path))

    lower = dbm(0.5) + (dbm(0.5) - dbm(im3["lower"])) / 2
    upper = dbm(0.4) + (dbm(0.4) - dbm(im3["upper"])) / 2
    assert got["oip3_lower_dbm"] == pytest.approx(lower, abs=1e-6)
    assert got["oip3_upper_dbm"] == pytest.approx(upper, abs=1e-6)
    assert got["oip3_dbm"] == pytest.approx(min(lower, upper), abs=1e-6)
    assert got["oip3_dbm"] == got[f"oip3_{worse}_dbm"]


def test_two_tone_ignores_fifth_order_and_keeps_sides_apart(tmp_path):
    path = tones(tmp_path / "twotone.txt", {-1: 0.5, 1: 0.5, -3: 1e-3, 3: 1e-4, -5: 0.05, 5: 0.05})
    got = dict(spectrum.two_tone(path))
    assert got["im3_lower_dbm"] == pytest.approx(dbm(1e-3), abs=1e-6)
    assert got["im3_upper_dbm"] == pytest.approx(dbm(1e-4), abs=1e-6)
    assert got["oip3_dbm"] == got["oip3_lower_dbm"]


# REGROWTH CHANNELS
FLOOR = {-200: 1e-4, 200: 1e-4}  # about 3.15 GHz, so that neither adjacent channel is empty


@pytest.mark.parametrize("bin_, channel", [
    (63, "main"),  # 0.99 GHz
    (-63, "main"),
    (79, "main"),  # 1.244 GHz, just inside the main edge
    (80, "upper"),  # 1.260 GHz, just outside
    (127, "upper"),  # 2.0 GHz
    (-127, "lower"),
    (238, "upper"),  # 3.748 GHz, just inside the outer edge
    (-238, "lower"),
    (239, None),  # 3.764 GHz, beyond both channels
])
def test_regrowth_channel_of_one_tone(tmp_path, bin_, channel):
    path = bins(tmp_path / "bpsk.txt", {5: 1.0, bin_: 0.1, **FLOOR})
    got = dict(spectrum.regrowth(path))
    main = 1.0 + (0.01 if channel == "main" else 0.0)
    lower = 1e-8 + (0.01 if channel == "lower" else 0.0)
    upper = 1e-8 + (0.01 if channel == "upper" else 0.0)
    assert got["regrowth_lower_dbc"] == pytest.approx(10 * np.log10(lower / main), abs=1e-6)
    assert got["regrowth_upper_dbc"] == pytest.approx(10 * np.log10(upper / main), abs=1e-6)
    assert got["channel_dbm"] == pytest.approx(10 * np.log10(main / 200 / 1e-3), abs=1e-6)


# tone: 0.08 GHz at 1, 2.0 GHz and -0.99 GHz at 0.1, +-1.57 GHz and +-3.15 GHz at 1e-4
@pytest.mark.parametrize("scale, main, lower, upper", [
    (1.0, 1.01, 2e-8, 0.01 + 2e-8),
    (2.0, 1.02 + 2e-8, 1e-8, 1e-8),
    (0.5, 1.0, 0.01 + 1e-8, 1e-8),
])
def test_regrowth_edges_are_parameters(tmp_path, scale, main, lower, upper):
    assert 127 * BPSK_BIN_HZ == pytest.approx(2.0e9)
    path = bins(tmp_path / "bpsk.txt", {5: 1.0, 127: 0.1, -63: 0.1, -100: 1e-4, 100: 1e-4, **FLOOR})
    got = dict(spectrum.regrowth(path, scale * spectrum.MAIN_EDGE_HZ, scale * spectrum.ADJACENT_EDGE_HZ))
    assert got["regrowth_lower_dbc"] == pytest.approx(10 * np.log10(lower / main), abs=1e-6)
    assert got["regrowth_upper_dbc"] == pytest.approx(10 * np.log10(upper / main), abs=1e-6)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_regrowth_reports_the_worse_side(tmp_path, worse):
    sides = {-127: 0.03, 127: 0.01} if worse == "lower" else {-127: 0.01, 127: 0.03}
    path = bins(tmp_path / "bpsk.txt", {5: 1.0, **sides})
    got = dict(spectrum.regrowth(path))
    assert got["regrowth_dbc"] == pytest.approx(10 * np.log10(0.03**2), abs=1e-6)
    assert got[f"regrowth_{worse}_dbc"] == got["regrowth_dbc"]
    assert got["regrowth_lower_dbc"] != got["regrowth_upper_dbc"]


def test_regrowth_keeps_input_and_output_apart(tmp_path):
    path = bins(tmp_path / "bpsk.txt", {5: 1.0, 127: 0.03, -127: 0.01}, source={5: 1.0, 127: 1e-3, -127: 1e-4}, periods=4)
    got = dict(spectrum.regrowth(path))
    assert got["regrowth_dbc"] == pytest.approx(10 * np.log10(0.03**2), abs=1e-6)
    assert got["regrowth_input_dbc"] == pytest.approx(10 * np.log10(1e-3**2), abs=1e-6)


# COMMAND LINE
def test_command_line_twotone_and_regrowth(tmp_path):
    result_tones = run_measure("twotone", tones(tmp_path / "twotone.txt", {-1: 0.5, 1: 0.5, -3: 1e-3, 3: 2e-3}))
    assert result_tones.returncode == 0, result_tones.stderr
    got = figures(result_tones.stdout)
    assert got["oip3_dbm"] == pytest.approx(dbm(0.5) + (dbm(0.5) - dbm(2e-3)) / 2, abs=1e-5)
    assert len(got) == 8

    result_channels = run_measure("regrowth", bins(tmp_path / "bpsk.txt", {5: 1.0, 127: 0.01, -127: 0.01}, periods=2))
    assert result_channels.returncode == 0, result_channels.stderr
    got = figures(result_channels.stdout)
    assert got["regrowth_dbc"] == pytest.approx(-40.0, abs=1e-5)
    assert len(got) == 5


# BAD INPUT
def spoil(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


def cut(path, rows):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-rows]) + "\n")


GOOD_TONES = {-1: 0.5, 1: 0.5, -3: 1e-3, 3: 1e-3}
GOOD_BINS = {5: 1.0, 127: 0.01, -127: 0.01}

TWOTONE_CASES = {
    "missing file": (lambda path: None, "not found"),
    "garbled field": (lambda path: (tones(path, GOOD_TONES), spoil(path, 40, "1e-9 0.1 0.0 0.2 1.2e-0x3")), "1.2e-0x3"),
    "not a number": (lambda path: (tones(path, GOOD_TONES), spoil(path, 40, "1e-9 0.1 0.0 nan 0.0")), "not finite"),
    "short row": (lambda path: (tones(path, GOOD_TONES), spoil(path, 40, "1e-9 0.1 0.0 0.2")), "4 fields"),
    "truncated": (lambda path: (tones(path, GOOD_TONES), cut(path, 100)), "not a whole number"),
    "partial periods": (lambda path: tones(path, GOOD_TONES, samples=448), "not a whole number"),
    "no sample rate": (lambda path: tones(path, GOOD_TONES, header={"spacing_hz": SPACING}), "sample_rate_hz"),
    "no spacing": (lambda path: tones(path, GOOD_TONES, header={"sample_rate_hz": TONE_RATE}), "spacing_hz"),
    "wrong spacing": (lambda path: tones(path, GOOD_TONES, header={"sample_rate_hz": TONE_RATE, "spacing_hz": 2 * SPACING}), "hold only"),
    "off the grid": (lambda path: (tones(path, GOOD_TONES), spoil(path, 40, "1e-6 0.1 0.0 0.2 0.0")), "sample grid"),
    "no products": (lambda path: tones(path, {-1: 0.5, 1: 0.5}), "third-order product"),
    "no rows": (lambda path: path.write_text("# sample_rate_hz 1e9\n"), "no data rows"),
}

REGROWTH_CASES = {
    "missing file": (lambda path: None, "not found"),
    "garbled field": (lambda path: (bins(path, GOOD_BINS), spoil(path, 60, "1e-9 0.1 0.0 0.2x 0.0")), "0.2x"),
    "infinite": (lambda path: (bins(path, GOOD_BINS), spoil(path, 60, "1e-9 0.1 0.0 inf 0.0")), "not finite"),
    "long row": (lambda path: (bins(path, GOOD_BINS), spoil(path, 60, "1e-9 0.1 0.0 0.2 0.0 0.0")), "6 fields"),
    "truncated": (lambda path: (bins(path, GOOD_BINS, periods=2), cut(path, 16)), "not a whole number"),
    "no bit rate": (lambda path: bins(path, GOOD_BINS, header={"sample_rate_hz": BPSK_RATE, "period_bits": 127}), "bit_rate_hz"),
    "no period": (lambda path: bins(path, GOOD_BINS, header={"sample_rate_hz": BPSK_RATE, "bit_rate_hz": BIT_RATE}), "period_bits"),
    "not periodic": (lambda path: bins(path, {5: 1.0, 127: 0.01, -127: 0.01, 301.5: 0.01}, periods=2), "does not repeat"),
    "slow sampling": (lambda path: bins(path, GOOD_BINS, header={"sample_rate_hz": BPSK_RATE / 8, "bit_rate_hz": BIT_RATE / 8, "period_bits": 127}), "does not reach"),
    "zero output": (lambda path: bins(path, {}), "no power"),
}


BAD_INPUTS = [("twotone", name, make, message) for name, (make, message) in TWOTONE_CASES.items()] + [
    ("regrowth", name, make, message) for name, (make, message) in REGROWTH_CASES.items()
]


@pytest.mark.parametrize("kind, case, make, message", BAD_INPUTS, ids=[f"{kind}-{case}" for kind, case, _, _ in BAD_INPUTS])
def test_bad_input_fails(tmp_path, kind, case, make, message):
    path = tmp_path / f"{kind}.txt"
    make(path)
    reader = spectrum.two_tone if kind == "twotone" else spectrum.regrowth
    with pytest.raises(MeasureError, match=message):
        reader(path)
    completed = run_measure(kind, path)
    assert completed.returncode != 0
    assert completed.stderr.startswith(f"measure {kind}: error:")
    assert completed.stdout == ""


def test_regrowth_edges_must_be_ordered(tmp_path):
    path = bins(tmp_path / "bpsk.txt", GOOD_BINS)
    with pytest.raises(MeasureError, match="main edge"):
        spectrum.regrowth(path, 3.75e9, 1.25e9)
