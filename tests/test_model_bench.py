import math
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import ROOT, write_wrdata
from measure.wrdata import MeasureError

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

F0 = 60e9
LEVELS_DBV = [-20.0, -12.0, -6.0, -3.0, 0.0]
SMALL_GAIN_DB = 9.0
SMALL_PHASE_DEG = 70.0


def compression_db(amplitude):
    return -2.0 * amplitude**2  # 2 dB down at 1 V


def phase_change_deg(amplitude):
    return -5.0 * amplitude  # 5 degrees per volt


def write_stage(path, levels=LEVELS_DBV, divider=1.0, points=32, amplitudes=None):
    """A stage record: 24 carrier cycles on the first level, 8 on every later one."""
    t, level, source, port, current, output = [], [], [], [], [], []
    start = 0.0
    for index, dbv in enumerate(levels):
        cycles = 24 if index == 0 else 8
        time = start + np.arange(cycles * points) / (points * F0)
        amplitude = 10 ** (dbv / 20) if amplitudes is None else amplitudes[index]
        table_input = amplitude * abs(divider)
        gain = 10 ** ((SMALL_GAIN_DB + compression_db(table_input)) / 20)
        phase = math.radians(SMALL_PHASE_DEG + phase_change_deg(table_input)) + np.angle(divider)
        t.append(time)
        level.append(np.full(time.size, dbv))
        source.append(amplitude * np.sin(2 * np.pi * F0 * time))
        port.append(table_input * np.sin(2 * np.pi * F0 * time + np.angle(divider)))
        current.append(table_input / 50 * np.sin(2 * np.pi * F0 * time + np.angle(divider)))
        output.append(gain * table_input * np.sin(2 * np.pi * F0 * time + phase))
        start += cycles / F0
    write_wrdata(path / "stage.dat", [
        ("time", np.concatenate(t)), ("level", np.concatenate(level)), ("vsource", np.concatenate(source)),
        ("vin", np.concatenate(port)), ("iin", np.concatenate(current)), ("vout", np.concatenate(output)),
    ])


def parse(table):
    rows = [line.split() for line in table.splitlines() if line and not line.startswith("#")]
    gain = float(next(row[1] for row in rows if row[0] == "gain_db"))
    phase = float(next(row[1] for row in rows if row[0] == "phase_deg"))
    data = np.array([[float(value) for value in row] for row in rows if row[0] not in ("gain_db", "phase_deg")])
    return gain, phase, data


@pytest.mark.parametrize("divider", [1.0, 0.5 * np.exp(0.3j)])
def test_table_gives_known_compression_and_phase(tmp_path, divider):
    write_stage(tmp_path, divider=divider)
    table, first = bench.stage_table(tmp_path, "output", "vsource", divider)
    gain, phase, rows = parse(table)
    amplitude = np.array([10 ** (dbv / 20) for dbv in LEVELS_DBV]) * abs(divider)
    assert first == LEVELS_DBV[0]
    assert rows[:, 0] == pytest.approx(amplitude, rel=1e-6)
    assert gain == pytest.approx(SMALL_GAIN_DB + compression_db(amplitude[0]), abs=1e-4)
    assert phase == pytest.approx(SMALL_PHASE_DEG + phase_change_deg(amplitude[0]), abs=1e-3)
    assert rows[:, 1] == pytest.approx(compression_db(amplitude) - compression_db(amplitude[0]), abs=1e-4)
    assert rows[:, 2] == pytest.approx(phase_change_deg(amplitude) - phase_change_deg(amplitude[0]), abs=1e-3)


def test_table_reads_the_port_when_asked(tmp_path):
    write_stage(tmp_path, divider=0.25)
    table, _ = bench.stage_table(tmp_path, "output", "vin", 1)
    rows = parse(table)[2]
    assert rows[-1, 0] == pytest.approx(0.25, rel=1e-6)


def test_falling_level_fails(tmp_path):
    write_stage(tmp_path, levels=[-20.0, -6.0, -12.0])
    with pytest.raises(MeasureError):
        bench.stage_table(tmp_path, "output", "vsource", 1)


def test_falling_amplitude_fails(tmp_path):
    write_stage(tmp_path, levels=[-20.0, -12.0, -6.0], amplitudes=[0.1, 0.4, 0.3])
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.stage_table(tmp_path, "output", "vsource", 1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.stage_table(tmp_path, "output", "vsource", 1)


def test_garbled_record_fails(tmp_path):
    write_stage(tmp_path)
    path = tmp_path / "stage.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.stage_table(tmp_path, "output", "vsource", 1)


@pytest.mark.parametrize("zin", [35.0 - 2.6j, 63.4 + 44.5j])
def test_load_shows_the_impedance(zin):
    parts = {}
    for line in bench.load_for(zin, "interstage").splitlines()[1:3]:
        name, _, _, value = line.split()
        parts[name[0]] = float(value)
    omega = 2 * np.pi * F0
    shunt = 1 / parts["r"] + (1j * omega * parts["c"] if "c" in parts else 1 / (1j * omega * parts["l"]))
    assert 1 / shunt == pytest.approx(zin, rel=1e-5)


def test_source_scale_and_reactance():
    zout, zin = 57.8 - 341.5j, 35.0 - 2.6j
    text = bench.source_for(zout, zin, "interstage")
    scale = float(text.split("emf_scale=")[1].split()[0])
    assert scale == pytest.approx(abs((zin + zout) / zin), rel=1e-5)
    capacitor = float(next(line for line in text.splitlines() if line.startswith("csp")).split()[-1])
    omega = 2 * np.pi * F0
    assert -1 / (omega * capacitor) - 1 / (omega * bench.BLOCK_FARAD) == pytest.approx(zout.imag, rel=1e-5)


def test_active_impedance_fails():
    with pytest.raises(bench.BenchError):
        bench.load_for(-5.0 + 10j, "interstage")
    with pytest.raises(bench.BenchError):
        bench.source_for(-5.0 + 10j, 35.0, "interstage")
