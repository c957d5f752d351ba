import numpy as np
import pytest

from helpers import figures, run_measure, write_wrdata
from test_failures import check_failure

EDGE = 10e-9
FINAL = {"istage_driver": 12e-3, "istage_output": 40e-3}
OFF = 1e-4
TAU = 20e-9


def exponential(time, final):
    """Stage current that rises from OFF towards final with time constant TAU after the edge."""
    rise = 1 - np.exp(-np.clip(time - EDGE, 0, None) / TAU)
    return OFF + (final - OFF) * rise


def overshoot(time, final):
    """Stage current that ramps to 120% of final at 30 ns after the edge, then back to final at 80 ns."""
    return np.interp(time - EDGE, [0, 30e-9, 80e-9], [OFF, 1.2 * final, final])


def enable_edge(time, falling=False):
    level = np.clip((time - EDGE) / 100e-12 + 0.5, 0, 1) * 1.2
    return 1.2 - level if falling else level


def write_run(folder, shapes=None, final=None, enable=None, stop=1e-6, step=0.25e-9):
    time = np.arange(0, stop + step / 2, step)
    time = np.unique(np.r_[time, EDGE + np.linspace(-100e-12, 100e-12, 21)])
    shapes = shapes or {"istage_driver": exponential, "istage_output": overshoot}
    columns = [("time", time), ("v(enable)", enable_edge(time) if enable is None else enable(time))]
    columns += [(name, shape(time, FINAL[name])) for name, shape in shapes.items()]
    write_wrdata(folder / "enable_on.dat", columns)
    final = final or FINAL
    write_wrdata(folder / "enable_final.dat", [("vcc", [2.5]), *[(name, [value]) for name, value in final.items()]])


def test_known_turn_on(tmp_path):
    write_run(tmp_path)
    result = run_measure("turnon", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    settle_exponential = TAU * np.log((FINAL["istage_driver"] - OFF) / (0.05 * FINAL["istage_driver"]))
    settle_overshoot = 30e-9 + 50e-9 * 0.15 / 0.2
    assert values["enable_edge_ns"] == pytest.approx(1e9 * EDGE, abs=1e-3)
    assert values["turn_on_driver_ns"] == pytest.approx(1e9 * settle_exponential, abs=0.05)
    assert values["turn_on_output_ns"] == pytest.approx(1e9 * settle_overshoot, abs=1e-3)
    assert values["turn_on_ns"] == values["turn_on_output_ns"]
    assert values["end_offset_pct"] < 1e-6


def test_falling_enable_fails(tmp_path):
    write_run(tmp_path, enable=lambda time: enable_edge(time, falling=True))
    check_failure(run_measure("turnon", tmp_path), "it must rise")


def test_second_edge_fails(tmp_path):
    write_run(tmp_path, enable=lambda time: enable_edge(time) * ((time < 500e-9) | (time > 700e-9)))
    check_failure(run_measure("turnon", tmp_path), "crosses half its swing 3 times")


def test_final_value_off_by_a_factor_of_two_fails(tmp_path):
    write_run(tmp_path, final={**FINAL, "istage_output": 2 * FINAL["istage_output"]})
    check_failure(run_measure("turnon", tmp_path), "from its operating point")


def test_unsettled_record_fails(tmp_path):
    write_run(tmp_path, stop=40e-9)
    check_failure(run_measure("turnon", tmp_path), "from its operating point")


def test_short_hold_fails(tmp_path):
    write_run(tmp_path, stop=150e-9)
    check_failure(run_measure("turnon", tmp_path), "stays there")


def test_current_that_enable_does_not_switch_fails(tmp_path):
    write_run(tmp_path, shapes={"istage_driver": lambda time, final: np.full_like(time, final)})
    check_failure(run_measure("turnon", tmp_path), "never leaves")


def test_record_that_starts_unsettled_fails(tmp_path):
    drifting = lambda time, final: exponential(time, final) + 0.02 * final * np.exp(-time / 3e-9)
    write_run(tmp_path, shapes={"istage_driver": drifting})
    check_failure(run_measure("turnon", tmp_path), "settled off state")


def test_missing_final_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "enable_final.dat").unlink()
    check_failure(run_measure("turnon", tmp_path), "not found")


def test_missing_stage_in_final_fails(tmp_path):
    write_run(tmp_path, final={"istage_driver": FINAL["istage_driver"]})
    check_failure(run_measure("turnon", tmp_path), "istage_output is missing")


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "enable_on.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    check_failure(run_measure("turnon", tmp_path), "cannot read")
