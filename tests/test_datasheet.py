import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402
from helpers import write_wrdata  # noqa: E402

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


# BIAS MODES
SHARE = {3: 1.0, 2: 0.8, 1: 0.63, 0: 0.5}
OVERDRIVE_OFFSET = {("tt", "-20"): 0.01, ("tt", "85"): 0.0, ("slow_cold", "-20"): -0.01, ("slow_cold", "85"): -0.02,
                    ("fast_cold", "-20"): 0.03, ("fast_cold", "85"): 0.02}


def write_log(run, name, figures):
    run.mkdir(parents=True, exist_ok=True)
    (run / name).write_text("noise = line\n" + "".join(f"{key} = {value}\n" for key, value in figures.items()))


def overdrive_dat(path, offset):
    """1 dB steps from -10 to 0 dBm; gain falls 1 dB at -4 dBm, and the peak Vce reaches 1.6 V at -4 - 20 offset dBm."""
    points, cycles = 32, 10
    pin = np.arange(-10.0, 0.5, 1.0)
    step = np.arange(len(pin) * cycles * points) // (cycles * points)
    t = np.arange(len(step)) / (points * 60e9)
    carrier = np.sin(2 * np.pi * 60e9 * t)
    pout = pin + 20 - 0.5 * np.clip(pin + 6, 0, None)
    amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (pout / 10))
    write_wrdata(path, [
        ("time", t), ("pin_dbm", pin[step]), ("vout", amplitude[step] * carrier), ("pdc", np.full(len(t), 0.2)),
        ("vce_output_lower_n", 1.2 + 0.05 * (pin[step] + 10) + offset + 0.1 * carrier),
        ("vce_driver_cascode_p", 1.0 + 0.02 * (pin[step] + 10) + 0.1 * carrier),
    ])


@pytest.fixture(scope="module")
def mode_template(tmp_path_factory):
    return write_mode_inputs(tmp_path_factory.mktemp("modes"))


@pytest.fixture
def mode_folder(tmp_path, mode_template):
    shutil.copytree(mode_template, tmp_path / "run")
    return tmp_path / "run"


def write_mode_inputs(folder):
    for code, share in SHARE.items():
        write_log(folder / "spec" / "modes_idle" / f"tt_code_{code}.0", "run.log",
                  {"code_value": f"{code:.10e}", "pdc_mw": 20 + 180 * share, "i_driver_ma": 12 * share,
                   "i_interstage_ma": 24 * share, "i_output_ma": 40 * share})
        write_log(folder / "spec" / "modes_sparams" / f"tt_code_{code}.0", "post.log",
                  {"s21_db": 20 + 3 * code, "s21_phase_deg": -100 - 10 * code, "k_min": 50})
        for corner, shift in (("tt", 0.0), ("slow_hot", -2.5)):
            write_log(folder / "spec" / "modes" / f"{corner}_code_{code}.0", "post.log",
                      {"op1db_dbm": 4 + 2 * code + shift, "pae_pct": 3 + code, "pae_backoff_pct": 1.5 + 0.5 * code})
        for (corner, temp), offset in OVERDRIVE_OFFSET.items():
            run = folder / "spec" / "modes_overdrive" / f"{corner}_code_{code}.0_temp_{temp}.0_vdd_2.625"
            run.mkdir(parents=True)
            overdrive_dat(run / "compression.dat", offset + 0.01 * code)
    return folder


def mode_table(folder):
    return datasheet.mode_table(folder, folder, folder, folder, "trial run")


def test_mode_table_known_answer(mode_folder):
    table = mode_table(mode_folder)
    rows = [[cell.strip() for cell in row.split("|")[1:-1]] for row in table.splitlines()[2:]]
    assert [row[0] for row in rows] == ["3", "2", "1", "0"]
    assert rows[0] == ["3", "12.00 mA", "24.00 mA", "40.00 mA", "200.0 mW", "29.00 dB", "-130.0 deg", "10.00 dBm",
                       "7.50 dBm", "6.00 %", "3.00 %", "-5.2 dBm (fast, -20 C)", "trial run"]
    assert rows[3][1:5] == ["6.00 mA", "12.00 mA", "20.00 mA", "110.0 mW"]
    assert [row[11] for row in rows] == ["-5.2 dBm (fast, -20 C)", "-5.0 dBm (fast, -20 C)", "-4.8 dBm (fast, -20 C)", "-4.6 dBm (fast, -20 C)"]


def test_mode_table_takes_the_lowest_overdrive_run(mode_folder):
    overdrive_dat(mode_folder / "spec" / "modes_overdrive" / "slow_cold_code_1.0_temp_85.0_vdd_2.625" / "compression.dat", 0.05)
    rows = mode_table(mode_folder).splitlines()[2:]
    assert "| -5.0 dBm (slow, 85 C) |" in rows[2]
    assert "| -4.6 dBm (fast, -20 C) |" in rows[3]


@pytest.mark.parametrize("bench, run, says", [
    ("modes_sparams", "tt_code_1.0", "no run of code 1 at tt"),
    ("modes", "slow_hot_code_0.0", "no run of code 0 at slow_hot"),
    ("modes_idle", "tt_code_3.0", "no run of code 3 at tt"),
    ("modes_overdrive", "fast_cold_code_2.0_temp_-20.0_vdd_2.625", "no run of code 2 at fast_cold, -20 C, 2.625 V"),
])
def test_mode_table_fails_on_a_missing_code(mode_folder, bench, run, says):
    shutil.rmtree(mode_folder / "spec" / bench / run)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(says)):
        mode_table(mode_folder)


@pytest.mark.parametrize("bench, run, log, name, value, says", [
    ("modes_sparams", "tt_code_2.0", "post.log", "s21_phase_deg", "-12o.5", "s21_phase_deg is '-12o.5', not a number"),
    ("modes", "tt_code_1.0", "post.log", "pae_backoff_pct", "nan", "pae_backoff_pct is nan"),
    ("modes", "slow_hot_code_3.0", "post.log", "op1db_dbm", None, "no op1db_dbm"),
    ("modes_idle", "tt_code_0.0", "run.log", "i_output_ma", None, "no i_output_ma"),
])
def test_mode_table_fails_on_a_garbled_figure(mode_folder, bench, run, log, name, value, says):
    path = mode_folder / "spec" / bench / run / log
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} =")]
    path.write_text("\n".join(lines + ([f"{name} = {value}"] if value is not None else [])) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(says)):
        mode_table(mode_folder)


def test_mode_table_fails_on_a_run_of_another_code(mode_folder):
    log = mode_folder / "spec" / "modes_idle" / "tt_code_2.0" / "run.log"
    log.write_text(log.read_text().replace("code_value = 2.", "code_value = 3."))
    with pytest.raises(datasheet.DatasheetError, match="ran code 3, not 2"):
        mode_table(mode_folder)


def test_mode_table_fails_on_a_garbled_overdrive_record(mode_folder):
    (mode_folder / "spec" / "modes_overdrive" / "tt_code_0.0_temp_85.0_vdd_2.625" / "compression.dat").write_text("time pin_dbm\n0 x\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read 'x'"):
        mode_table(mode_folder)


@pytest.mark.parametrize("name, says", [("tt", "names no code"), ("tt_code_x", "not a number"), ("tt_code_5", "none of 0, 1, 2, 3"),
                                        ("tt_code_1.5", "none of"), ("tt_code_1_code_2", "more than one code")])
def test_code_of_garbled_run_names(name, says):
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.code_of(name)


def test_code_of_either_spelling():
    assert datasheet.code_of("tt_code_2") == datasheet.code_of("tt_code_2.0") == (2, "tt")
    assert datasheet.code_of("fast_cold_code_0.0_temp_-20.0_vdd_2.625") == (0, "fast_cold_temp_-20.0_vdd_2.625")


def test_mode_runs_refuse_two_runs_of_one_code(mode_folder):
    write_log(mode_folder / "spec" / "modes_sparams" / "tt_code_1", "post.log", {"s21_db": 20, "s21_phase_deg": 0})
    with pytest.raises(datasheet.DatasheetError, match="both code 1 at tt"):
        mode_table(mode_folder)
