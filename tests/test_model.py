import shutil
import subprocess

import numpy as np
import pytest

from helpers import ROOT, figures, run_measure
from measure import compression, spectrum

CASES = ROOT / "tests" / "cases" / "model"
BUILD = ROOT / "build" / "model" / "pytest"
RTL = ["hawtern_pkg.sv", "stage.sv", "hawtern_model.sv", "hawtern_tb.sv"]
LINEAR_GAIN_DB = 12.3456
LINEAR_PHASE_DEG = -104.20
KNEE_OP1DB_DBM = 10 * np.log10((1.5 * 10 ** (5 / 20)) ** 2 / 200 / 1e-3)


@pytest.fixture(scope="module")
def testbench():
    # A missing simulator fails here, and never turns into a skip.
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    program = BUILD / "hawtern_tb"
    built = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), *(str(ROOT / "model" / name) for name in RTL)],
        capture_output=True, text=True, timeout=120,
    )
    assert built.returncode == 0, built.stdout + built.stderr
    return program


def run(testbench, *plusargs, driver="linear.txt", interstage="linear.txt", output="linear.txt"):
    """Run hawtern_tb with a table for each stage, relative to the model cases, and None for none."""
    tables = {"driver": driver, "interstage": interstage, "output": output}
    given = [f"+{stage}={CASES / table}" for stage, table in tables.items() if table is not None]
    return subprocess.run(["vvp", "-n", str(testbench), *given, *plusargs], capture_output=True, text=True, timeout=120)


def rows(path):
    return np.loadtxt(path, comments="#", ndmin=2)


def wrapped(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def write_table(path, gain_db, amplitudes, compression_db, phase_deg=None):
    phase_deg = np.zeros(len(amplitudes)) if phase_deg is None else phase_deg
    lines = [f"gain_db {gain_db:.9g}", "phase_deg 0.0"]
    lines += [f"{a:.9e} {c:.9e} {p:.9e}" for a, c, p in zip(amplitudes, compression_db, phase_deg)]
    path.write_text("\n".join(lines) + "\n")
    return path


# BAD TABLES
BAD_TABLES = {
    "nan_value.txt": (5, "cannot read 'nan'"),
    "letter_value.txt": (5, "cannot read '1.0abc'"),
    "x_value.txt": (5, "unknown keyword or value 'x'"),
    "infinite_value.txt": (5, "cannot read '-1e400'"),
    "no_gain.txt": (3, "must come before the rows"),
    "no_phase.txt": (3, "must come before the rows"),
    "gain_without_value.txt": (2, "gain_db needs one number"),
    "gain_twice.txt": (4, "gain_db given twice"),
    "gain_after_rows.txt": (5, "gain_db comes after the table rows"),
    "unknown_keyword.txt": (4, "unknown keyword or value 'noise_db'"),
    "short_row.txt": (5, "needs 3 numbers, found 2"),
    "long_row.txt": (5, "needs 3 numbers, found 4"),
    "not_increasing.txt": (6, "does not increase"),
    "zero_amplitude.txt": (4, "is not positive"),
    "one_row.txt": (None, "1 table rows, need at least 2"),
}


def test_every_bad_table_is_listed():
    assert sorted(path.name for path in (CASES / "bad").glob("*.txt")) == sorted(BAD_TABLES)


@pytest.mark.parametrize("name", BAD_TABLES)
@pytest.mark.parametrize("stage", ["driver", "output"])
def test_bad_table_stops_the_run(testbench, tmp_path, name, stage):
    line, message = BAD_TABLES[name]
    tables = {stage: f"bad/{name}"}
    result = run(testbench, "+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=-20", "+step_db=1", f"+out={tmp_path / 'sweep.txt'}", **tables)
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert "FATAL" in log and message in log, log
    where = f"{CASES / 'bad' / name}:{line}:" if line else f"{CASES / 'bad' / name}:"
    assert where in log, log


@pytest.mark.parametrize("plusargs, message", [
    (("+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=-20", "+step_db=1"), "no +out=FILE"),
    (("+start_dbm=-30",), "no +stimulus"),
    (("+stimulus=noise",), "unknown +stimulus=noise"),
    (("+stimulus=sweep", "+start_dbm=-3O", "+stop_dbm=-20", "+step_db=1"), "+start_dbm=-3O is not a number"),
    (("+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=-20", "+step_db=nan"), "+step_db=nan is not a number"),
    (("+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=-20"), "no +step_db=VALUE"),
    (("+stimulus=twotone", "+tone_dbm=-10"), "no +spacing_hz=VALUE"),
    (("+stimulus=bpsk", "+average_dbm=-10", "+bit_rate=0"), "need bit_rate > 0"),
])
def test_bad_plusargs_stop_the_run(testbench, plusargs, message):
    result = run(testbench, *plusargs)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_table_stops_the_run(testbench, tmp_path):
    result = run(testbench, "+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=-20", "+step_db=1", f"+out={tmp_path / 'sweep.txt'}", output=None)
    assert result.returncode != 0
    assert "no +output=PATH" in result.stdout + result.stderr

    result = run(testbench, "+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=-20", "+step_db=1", f"+out={tmp_path / 'sweep.txt'}", output="absent.txt")
    assert result.returncode != 0
    assert "absent.txt: cannot open the output table" in result.stdout + result.stderr


# SWEEP
def test_linear_sweep_and_its_range(testbench, tmp_path):
    path = tmp_path / "sweep.txt"
    result = run(testbench, "+stimulus=sweep", "+start_dbm=-10", "+stop_dbm=30", "+step_db=1", f"+out={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    data = rows(path)

    # EMF into 100 ohm, so power gain is voltage gain plus 10 log10(800 / 200)
    assert np.allclose(data[:, 1] - data[:, 0], 3 * LINEAR_GAIN_DB + 10 * np.log10(4), atol=1e-6)
    assert np.allclose(wrapped(data[:, 2] - 3 * LINEAR_PHASE_DEG), 0, atol=1e-6)

    # The output stage sees more than its last row of 100 V above this input.
    limit_dbm = 10 * np.log10((100 / 10 ** (2 * LINEAR_GAIN_DB / 20)) ** 2 / 800 / 1e-3)
    assert data[-1, 0] == np.floor(limit_dbm)
    assert f"# out of range at {np.floor(limit_dbm) + 1:g} dBm" in path.read_text()


def test_knee_sweep_gives_op1db(testbench, tmp_path):
    path = tmp_path / "sweep.txt"
    result = run(testbench, "+stimulus=sweep", "+start_dbm=-40", "+stop_dbm=-10", "+step_db=0.25", f"+out={path}", output="knee.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    data = rows(path)
    knee = compression.op1db(data[:, 0], data[:, 1])
    assert knee.pout_dbm == pytest.approx(KNEE_OP1DB_DBM, abs=0.05)


# TWO TONES
def test_cubic_table_gives_its_intercept(testbench, tmp_path):
    a = 0.01  # y = x (1 - a |x|^2), so OIP3 is 1 / sqrt(a) volts peak
    amplitudes = np.geomspace(1e-3, 1.0, 200)
    write_table(tmp_path / "cubic.txt", 0.0, amplitudes, 20 * np.log10(1 - a * amplitudes**2))
    write_table(tmp_path / "unity.txt", 0.0, [1e-3, 100.0], [0.0, 0.0])
    path = tmp_path / "twotone.txt"
    tone_dbm = 10 * np.log10(0.3**2 / 800 / 1e-3)
    result = run(testbench, "+stimulus=twotone", f"+tone_dbm={tone_dbm:.9g}", "+spacing_hz=100e6", f"+out={path}",
                 driver=tmp_path / "cubic.txt", interstage=tmp_path / "unity.txt", output=tmp_path / "unity.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    got = dict(spectrum.two_tone(path))
    assert got["tone_in_dbm"] == pytest.approx(tone_dbm, abs=1e-6)
    assert got["oip3_dbm"] == pytest.approx(10 * np.log10(1 / a / 200 / 1e-3), abs=0.1)


def test_twotone_out_of_range_is_fatal(testbench, tmp_path):
    result = run(testbench, "+stimulus=twotone", "+tone_dbm=20", "+spacing_hz=100e6", f"+out={tmp_path / 'twotone.txt'}")
    assert result.returncode != 0
    assert "leave the table range" in result.stdout + result.stderr


# BPSK
def test_bpsk_record(testbench, tmp_path):
    path = tmp_path / "bpsk.txt"
    result = run(testbench, "+stimulus=bpsk", "+average_dbm=-10", "+bit_rate=2e9", f"+out={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    data = rows(path)
    source, output = data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    assert len(data) == 4 * 127 * 16
    assert np.allclose(np.diff(data[:, 0]), 1 / 32e9, rtol=1e-6)
    assert 10 * np.log10(np.mean(np.abs(source) ** 2) / 800 / 1e-3) == pytest.approx(-10, abs=1e-6)
    assert np.allclose(source[2032:], source[:-2032], atol=1e-8)

    # A raised-cosine pulse is zero at every other bit centre, so each centre carries its own symbol.
    centres = source[::16].real
    assert np.allclose(np.abs(centres), np.abs(centres[0]), rtol=1e-6)
    bits = prbs7(16 + 4 * 127)[16:]
    assert np.array_equal(centres < 0, bits == 1)
    assert len({tuple(prbs7(7 + shift)[shift:]) for shift in range(127)}) == 127

    gain = 10 ** (3 * LINEAR_GAIN_DB / 20) * np.exp(1j * np.radians(3 * LINEAR_PHASE_DEG))
    assert np.allclose(output, gain * source, rtol=1e-6, atol=1e-9)
    got = dict(spectrum.regrowth(path))
    assert got["regrowth_input_dbc"] < -70
    assert got["regrowth_dbc"] == pytest.approx(got["regrowth_input_dbc"], abs=0.01)


def test_bpsk_out_of_range_is_fatal(testbench, tmp_path):
    result = run(testbench, "+stimulus=bpsk", "+average_dbm=20", "+bit_rate=2e9", f"+out={tmp_path / 'bpsk.txt'}")
    assert result.returncode != 0
    assert "leaves the table range" in result.stdout + result.stderr


# RAPP TABLES THROUGH THE COMMAND LINE
def test_rapp_chain_through_measure(testbench, tmp_path):
    tables = {"driver": "rapp_driver.txt", "interstage": "rapp_interstage.txt", "output": "rapp_output.txt"}
    sweep, tones, bpsk = tmp_path / "sweep.txt", tmp_path / "twotone.txt", tmp_path / "bpsk.txt"
    for plusargs in (
        ("+stimulus=sweep", "+start_dbm=-30", "+stop_dbm=20", "+step_db=0.5", f"+out={sweep}"),
        ("+stimulus=twotone", "+tone_dbm=-25", "+spacing_hz=100e6", f"+out={tones}"),
        ("+stimulus=bpsk", "+average_dbm=-20", "+bit_rate=2e9", f"+out={bpsk}"),
    ):
        result = run(testbench, *plusargs, **tables)
        assert result.returncode == 0, result.stdout + result.stderr
    assert "# out of range at" in sweep.read_text()

    data = rows(sweep)
    knee = compression.op1db(data[:, 0], data[:, 1])
    two_tone = run_measure("twotone", tones)
    assert two_tone.returncode == 0, two_tone.stderr
    channels = run_measure("regrowth", bpsk)
    assert channels.returncode == 0, channels.stderr
    oip3, regrowth = figures(two_tone.stdout), figures(channels.stdout)
    assert knee.pout_dbm < oip3["oip3_dbm"] < knee.pout_dbm + 20
    assert regrowth["regrowth_input_dbc"] < regrowth["regrowth_dbc"] < -20
