import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

ROWS = [("tt", 10.5), ("slow_cold", 9.7), ("slow_hot", 8.9), ("fast_cold", 11.2)]


def results(folder, rows=ROWS, netlist="layout", cells=("output_core.spice",)):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    for cell in cells:
        (folder / "netlists" / cell).write_text("* cell\n")
    lines = ["row,where,value,unit,netlist"] + [f"output_stage_op1db,{where},{value},dBm,{netlist}" for where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


# CHARACTERISTICS
@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_min_typical_and_max(tmp_path, order):
    folder = results(tmp_path / "run", ROWS[::order])
    table = datasheet.characteristics(("output_core",), {"output_core": [folder]}, "trial run", model=True)
    row = next(line for line in table.splitlines() if line.startswith("| output_stage_op1db"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells[2:9] == ["8.9", "10.5", "11.2", "dBm", "at least 5", "L", "trial run"]


def test_table_names_the_view_of_a_mixed_run(tmp_path):
    folder = results(tmp_path / "run", netlist="schematic", cells=("output_core.spice", "driver_core.schematic.spice"))
    table = datasheet.characteristics(("output_core",), {"output_core": [folder]}, "trial run", model=True)
    assert "| S+L |" in table


def test_table_fails_on_a_missing_row(tmp_path):
    folder = results(tmp_path / "run", rows=[])
    with pytest.raises(datasheet.DatasheetError, match="output_core:output_stage_op1db"):
        datasheet.characteristics(("output_core",), {"output_core": [folder]}, "trial run", model=True)
    table = datasheet.characteristics(("output_core",), {"output_core": [folder]}, "trial run", model=True, trial=True)
    assert "not in this trial run" in table


@pytest.mark.parametrize("value, says", [("9.7x", "not a number"), ("nan", "is nan")])
def test_table_fails_on_a_garbled_value(tmp_path, value, says):
    folder = results(tmp_path / "run", rows=[("tt", value)])
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.characteristics(("output_core",), {"output_core": [folder]}, "trial run", model=True)


# KIT MODEL RANGE
RANGE_ROWS = [
    ("ic_emitter_peak", "tt", 5.07, "mA"), ("ic_emitter_peak", "slow_cold", 2.91, "mA"),
    ("ic_emitter_peak", "slow_hot", 2.6, "mA"), ("ic_emitter_peak", "fast_cold", 5.78, "mA"),
    ("vce_min", "tt", 0.424, "V"), ("vce_min", "slow_cold", 0.43, "V"),
    ("vce_min", "slow_hot", 0.45, "V"), ("vce_min", "fast_cold", 0.41, "V"),
]


def range_results(folder, rows):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "bias.spice").write_text("* cell\n")
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},layout" for row, where, value, unit in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def range_table(folder):
    return datasheet.characteristics(("hawtern",), {"hawtern": [folder]}, "trial run", model=True, trial=True)


@pytest.mark.parametrize("order", [1, -1])
def test_model_range_rows_and_note(tmp_path, order):
    table = range_table(range_results(tmp_path / "run", RANGE_ROWS[::order]))
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]] for line in table.splitlines() if line.startswith("| ")}
    assert rows["ic_emitter_peak"][2:7] == ["2.6", "5.07", "5.78", "mA", "printed"]
    assert rows["vce_min"][2:7] == ["0.41", "0.424", "0.45", "V", "printed"]
    note = table.splitlines()[-1]
    assert "under 3 mA per emitter and a Vce from 0.4 to 2.0 V." in note
    places = ("tt (5.07 mA) and fast_cold (5.78 mA)", "fast_cold (5.78 mA) and tt (5.07 mA)")[order < 0]
    assert f"(row ic_emitter_peak) leaves that range at {places}." in note
    assert "(row vce_min) stays inside it, from 0.41 to 0.45 V." in note


def test_model_range_note_names_a_low_vce(tmp_path):
    rows = RANGE_ROWS[:-1] + [("vce_min", "fast_cold", 0.38, "V")]
    note = range_table(range_results(tmp_path / "run", rows)).splitlines()[-1]
    assert "(row vce_min) leaves that range at fast_cold (0.38 V)." in note


def test_model_range_note_in_a_trial_without_the_rows(tmp_path):
    note = range_table(range_results(tmp_path / "run", RANGE_ROWS[:4])).splitlines()[-1]
    assert "(row vce_min) is not in this trial run." in note
    with pytest.raises(datasheet.DatasheetError, match="hawtern:vce_min"):
        datasheet.characteristics(("hawtern",), {"hawtern": [tmp_path / "run"]}, "trial run", model=True)


def test_table_fails_without_results(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no spec/values.csv"):
        datasheet.characteristics(("output_core",), {"output_core": [tmp_path]}, "trial run", model=True)


# MODEL SPECTRUM
def envelope_file(path, rate=16e9, count=4096, offset_hz=1e9, amplitude=0.2, header=None):
    t = np.arange(count) / rate
    tone = amplitude * np.exp(2j * np.pi * offset_hz * t)
    rows = np.column_stack([t, tone.real / 10, tone.imag / 10, tone.real, tone.imag])
    lines = [header or f"# sample_rate_hz {rate:g}"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_of_a_known_tone(tmp_path):
    envelope_in, envelope_out, rate = datasheet.read_envelope(envelope_file(tmp_path / "bpsk.txt"))
    freq, density = datasheet.spectrum(envelope_out, rate)
    assert freq[np.argmax(density)] == pytest.approx(1e9, abs=rate / 1024)
    assert np.sum(density) * rate / len(freq) == pytest.approx(0.2**2 / 2 / 100, rel=0.02)
    freq, density = datasheet.spectrum(envelope_in, rate)
    assert np.sum(density) * rate / len(freq) == pytest.approx(0.02**2 / 2 / 100, rel=0.02)


@pytest.mark.parametrize("header, says", [("# rate 16e9", "sample_rate_hz"), ("# sample_rate_hz 8e9", "sample grid")])
def test_envelope_with_a_bad_header_fails(tmp_path, header, says):
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.read_envelope(envelope_file(tmp_path / "bpsk.txt", header=header))


def test_missing_envelope_names_the_way_out(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="MODEL=0"):
        datasheet.read_envelope(tmp_path / "bpsk.txt")


# AREA
def test_area_comes_from_the_report(tmp_path):
    report = {"figures": {"bias.area_um2": 26706.4}, "checks": {
        "drc": {"status": "pass", "items": [{"text": "no violation"}]},
        "lvs": {"status": "pass", "items": [{"text": "53 devices and 9 ports match"}]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    table = datasheet.area_table(("bias",), {"bias": [tmp_path / "elsewhere", tmp_path]}, "trial run")
    assert "| bias | 26706 um2 | pass, no violation | pass, 53 devices and 9 ports match | trial run |" in table
    del report["figures"]["bias.area_um2"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="bias.area_um2"):
        datasheet.area_table(("bias",), {"bias": [tmp_path]}, "trial run")
    with pytest.raises(datasheet.DatasheetError, match="no report.json"):
        datasheet.area_table(("bias",), {"bias": [tmp_path / "elsewhere"]}, "trial run")


# REFERENCE CURRENT
def power_run(folder, name, pdc, output_ma, skip=None):
    run = folder / "spec" / "power" / name
    run.mkdir(parents=True)
    figures = {"pdc_mw": pdc, "i_driver_ma": output_ma * 0.3, "i_interstage_ma": output_ma * 0.6,
               "i_output_ma": output_ma, "iref_pin_v": 2.09}
    lines = [f"{key} = {value}" for key, value in figures.items() if key != skip]
    (run / "run.log").write_text("noise = line\n" + "\n".join(lines) + "\n")
    return run


def compression_run(folder, name, op1db_dbm=None):
    run = folder / "spec" / "reference" / name
    run.mkdir(parents=True)
    figure = "" if op1db_dbm is None else f"op1db_dbm = {op1db_dbm}\n"
    (run / "post.log").write_text("gain_ss_db = 30.0\n" + figure)
    return run


OP1DB = {"tt": 10.0, "slow_cold": 8.5, "slow_hot": 7.1, "fast_cold": 10.6}
VCE_ROWS = [("vce_peak", "slow_cold temp=-20 vdd=2.625", 1.49), ("vce_peak", "fast_cold temp=85 vdd=2.625", 1.47),
            ("vce_peak_iref", "fast_cold iref_dc=0.45m temp=85 vdd=2.625", 1.52),
            ("vce_peak_iref", "slow_cold iref_dc=0.45m temp=-20 vdd=2.625", 1.45),
            ("vce_peak_iref", "fast_cold iref_dc=0.55m temp=-20 vdd=2.625", 1.547),
            ("vce_peak_iref", "slow_cold iref_dc=0.55m temp=85 vdd=2.625", 1.51),
            ("op1db", "tt", 10.0)]


def reference_inputs(folder, order=1):
    for name, pdc, output_ma in [("tt_iref_dc_0.45m", 175.6, 36.0), ("tt_iref_dc_0.5m", 194.9, 40.0), ("tt_iref_dc_0.55m", 215.5, 44.0)][::order]:
        power_run(folder, name, pdc, output_ma)
    for iref, shift in (("0.45m", 0.3), ("0.5m", 0.0), ("0.55m", 0.5))[::order]:
        for corner, value in list(OP1DB.items())[::order]:
            compression_run(folder, f"{corner}_iref_dc_{iref}", value + shift)
    return [{"row": row, "where": where, "value": value} for row, where, value in VCE_ROWS[::order]]


@pytest.mark.parametrize("order", [1, -1])
def test_reference_table_lists_iref_in_order(tmp_path, order):
    values = reference_inputs(tmp_path, order)
    table = datasheet.reference_table(datasheet.reference_runs(tmp_path), datasheet.reference_op1db(tmp_path),
                                      datasheet.reference_vce(values))
    rows = [[cell.strip() for cell in row.split("|")[1:-1]] for row in table.splitlines()[2:]]
    assert [row[0] for row in rows] == ["0.45 mA", "0.5 mA", "0.55 mA"]
    assert [row[1] for row in rows] == ["175.6 mW", "194.9 mW", "215.5 mW"]
    assert rows[2][4] == "44.00 mA"
    assert [row[6] for row in rows] == ["7.40 dBm (slow_hot)", "7.10 dBm (slow_hot)", "7.60 dBm (slow_hot)"]
    assert [row[7] for row in rows] == ["1.520 V (fast, 85 C)", "1.490 V (slow, -20 C)", "1.547 V (fast, -20 C)"]


def test_reference_op1db_needs_every_corner(tmp_path):
    reference_inputs(tmp_path)
    for run in (tmp_path / "spec" / "reference").glob("fast_cold_iref_dc_0.55m"):
        (run / "post.log").unlink()
        run.rmdir()
    with pytest.raises(datasheet.DatasheetError, match="0.55 mA cover slow_cold, slow_hot, tt"):
        datasheet.reference_op1db(tmp_path)


def test_reference_op1db_fails_without_the_figure(tmp_path):
    reference_inputs(tmp_path)
    compression_run(tmp_path, "tt_iref_dc_0.6m")
    with pytest.raises(datasheet.DatasheetError, match="no op1db_dbm"):
        datasheet.reference_op1db(tmp_path)


def test_reference_vce_needs_both_rows(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="three iref values"):
        datasheet.reference_vce([{"row": row, "where": where, "value": value} for row, where, value in VCE_ROWS if row == "vce_peak"])
    with pytest.raises(datasheet.DatasheetError, match="names no iref"):
        datasheet.reference_vce([{"row": "vce_peak_iref", "where": "fast_cold temp=85 vdd=2.625", "value": 1.5}])


def test_reference_table_fails_without_a_figure(tmp_path):
    values = reference_inputs(tmp_path)
    (tmp_path / "spec" / "power" / "tt_iref_dc_0.45m" / "run.log").write_text("pdc_mw = 175.6\n")
    with pytest.raises(datasheet.DatasheetError, match="no i_driver_ma"):
        datasheet.reference_table(datasheet.reference_runs(tmp_path), datasheet.reference_op1db(tmp_path),
                                  datasheet.reference_vce(values))


def test_reference_table_fails_without_a_log(tmp_path):
    values = reference_inputs(tmp_path)
    (tmp_path / "spec" / "power" / "tt_iref_dc_0.5m" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="run.log"):
        datasheet.reference_table(datasheet.reference_runs(tmp_path), datasheet.reference_op1db(tmp_path),
                                  datasheet.reference_vce(values))


@pytest.mark.parametrize("names", [["tt_iref_dc_0.45m", "tt_iref_dc_0.55m"], ["tt_iref_dc_0.45m", "tt_iref_dc_0.5m", "tt_iref_dc_x.55m"],
                                   ["tt_iref_dc_0.45", "tt_iref_dc_0.5m", "tt_iref_dc_0.55m"]])
def test_reference_runs_fail_on_missing_or_garbled_folders(tmp_path, names):
    for name in names:
        power_run(tmp_path, name, 200.0, 40.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.reference_runs(tmp_path)
