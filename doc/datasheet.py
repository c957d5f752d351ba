import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import compression, sparams  # noqa: E402
from measure import spectrum as envelope  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
F0 = 60e9
CYCLES = 8  # as the compression testbench's post step
VCE_LIMIT_V = 1.6
LOAD_OHMS = 100.0
MODEL_FIGURES = "model."
VIEWS = {"layout": "L", "schematic": "S", "model": "M", "mixed": "S+L"}

# KIT MODEL RANGE
IC_MODEL_MAX_MA = 3.0  # per emitter
VCE_MODEL_MIN_V = 0.4
VCE_MODEL_MAX_V = 2.0
MODEL_RANGE = {
    "compression.ic_emitter_peak_ma": ("highest collector current per emitter", None, IC_MODEL_MAX_MA),
    "compression.vce_min_v": ("lowest Vce", VCE_MODEL_MIN_V, VCE_MODEL_MAX_V),
}


class DatasheetError(Exception):
    pass


# RUN FOLDERS
def corner_runs(folder, bench, name):
    """The run folder of each corner of one bench, none missing."""
    runs = {}
    for corner in CORNERS:
        run = Path(folder) / "spec" / bench / corner
        if not (run / name).is_file():
            raise DatasheetError(f"{run / name} is missing; run make datasheet's simulations first")
        runs[corner] = run
    return runs


def overdrive_runs(folder, bench="overdrive"):
    """Every corner and temperature of the overdrive run, which must all be there."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*/compression.dat"))
    if not runs:
        raise DatasheetError(f"no overdrive runs under {folder}/spec/{bench}")
    return {run.parent.name: run.parent for run in runs}


def conditions(where):
    """slow_cold_temp_85.0_vdd_2.625 -> ("slow_cold", "85", "2.625"), or None for a plain corner"""
    match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)", where)
    if not match:
        return None
    return match.group(1), f"{float(match.group(2)):g}", f"{float(match.group(3)):g}"


def label(where):
    found = conditions(where)
    return f"{process_of(where)}, {found[1]} C, {found[2]} V" if found else where


def process_of(where):
    return {"slow_cold": "slow", "slow_hot": "slow", "fast_cold": "fast", "tt": "typical"}.get(where.split("_temp_")[0], where)


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 90, "savefig.dpi": 90, "lines.linewidth": 1.2})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot().close(figure)
    print(f"datasheet: wrote {path}")


def plot_sparams(runs, out):
    plt = pyplot()
    data = {}
    for corner, run in runs.items():
        try:
            freq, s4 = sparams.load(run / "sparams.dat")
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        data[corner] = (freq / 1e9, *sparams.mixed_mode(s4))

    figure, axis = plt.subplots(figsize=(5, 3))
    for corner, (ghz, sdd, scc) in data.items():
        axis.plot(ghz, sparams.db(sdd[:, 1, 0]), color=COLOURS[corner], label=corner)
    axis.axvspan(57, 64, color="grey", alpha=0.15)
    axis.set(xlabel="frequency, GHz", ylabel="differential S21, dB", xlim=(1, 120))
    axis.set_ylim(bottom=-20)
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out / "s21.png")

    figure, axes = plt.subplots(1, 2, figsize=(6.5, 2.8), sharey=True)
    for corner, (ghz, sdd, scc) in data.items():
        axes[0].plot(ghz, sparams.db(sdd[:, 0, 0]), color=COLOURS[corner], label=corner)
        axes[1].plot(ghz, sparams.db(sdd[:, 1, 1]), color=COLOURS[corner], label=corner)
    for axis, name in zip(axes, ("S11", "S22")):
        axis.axvspan(57, 64, color="grey", alpha=0.15)
        axis.set(xlabel="frequency, GHz", title=f"differential {name}", xlim=(1, 120))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB")
    axes[0].axhline(-8, color="grey", ls="--", lw=0.8)
    axes[1].legend()
    save(figure, out / "s11_s22.png")

    figure, axes = plt.subplots(1, 2, figsize=(6.5, 2.8))
    for corner, (ghz, sdd, scc) in data.items():
        for two_port, style, mode in ((sdd, "-", "DM"), (scc, "--", "CM")):
            k, delta = sparams.rollett(two_port)
            axes[0].semilogy(ghz, k, style, color=COLOURS[corner], label=f"{corner} {mode}")
            axes[1].plot(ghz, delta, style, color=COLOURS[corner])
    axes[0].axhline(1, color="grey", ls=":", lw=0.8)
    axes[1].axhline(1, color="grey", ls=":", lw=0.8)
    axes[0].set(xlabel="frequency, GHz", ylabel="Rollett k", xlim=(1, 120), ylim=(0.5, 1e6))
    axes[1].set(xlabel="frequency, GHz", ylabel="|Delta|", xlim=(1, 120), ylim=(0, 1.1))
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    save(figure, out / "stability.png")


def read_records(runs):
    records = {}
    for name, run in runs.items():
        try:
            records[name] = compression.read_record(run / "compression.dat", F0, CYCLES)
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
    return records


def plot_compression(runs, out):
    plt = pyplot()
    records = read_records(runs)

    figure, axes = plt.subplots(1, 3, figsize=(8, 2.8))
    for corner, record in records.items():
        gain = record.pout_dbm - record.pin_dbm
        pae = 100 * (10 ** (record.pout_dbm / 10) - 10 ** (record.pin_dbm / 10)) * 1e-3 / record.pdc_w
        axes[0].plot(record.pin_dbm, record.pout_dbm, color=COLOURS[corner], label=corner)
        axes[1].plot(record.pin_dbm, gain, color=COLOURS[corner])
        axes[2].plot(record.pin_dbm, pae, color=COLOURS[corner])
    axes[0].set(xlabel="input power, dBm", ylabel="output power, dBm")
    axes[1].set(xlabel="input power, dBm", ylabel="gain, dB")
    axes[2].set(xlabel="input power, dBm", ylabel="PAE, %")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].legend()
    save(figure, out / "compression.png")

    figure, axis = plt.subplots(figsize=(4.2, 2.8))
    for corner, record in records.items():
        axis.plot(record.pin_dbm, record.phase_deg, color=COLOURS[corner], label=corner)
    axis.set(xlabel="input power, dBm", ylabel="output phase from the first step, deg")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out / "am_pm.png")


def overdrive_results(runs):
    """Absolute maximum input power of every run: (where, pin_max_dbm, hbt, ip1db_dbm)."""
    results = []
    for where, record in read_records(runs).items():
        try:
            pin_max, step = compression.crossing(record.pin_dbm, record.vce_peak_v, VCE_LIMIT_V)
            knee = compression.op1db(record.pin_dbm, record.pout_dbm)
        except MeasureError as error:
            raise DatasheetError(f"{runs[where]}: {error}") from None
        results.append((where, pin_max, record.vce_name[step], knee.pin_dbm, record))
    return results


def plot_overdrive(results, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.6, 3))
    for where, pin_max, hbt, ip1db, record in results:
        colour = {"typical": "black", "slow": "tab:red", "fast": "tab:green"}[process_of(where)]
        style = "--" if "_temp_-" in where else "-"
        axis.plot(record.pin_dbm, record.vce_peak_v, style, color=colour, label=label(where))
        axis.plot([pin_max], [VCE_LIMIT_V], "o", color=colour, ms=3)
    axis.axhline(VCE_LIMIT_V, color="grey", ls=":", lw=0.8)
    axis.set(xlabel="input power, dBm", ylabel="highest Vce of any HBT, V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    save(figure, out / "vce_overdrive.png")


def device_name(column):
    """vce_output_lower_n -> output lower device, n side"""
    parts = column[len("vce_"):].split("_")
    if len(parts) == 3 and parts[1] in ("lower", "cascode") and parts[2] in ("p", "n"):
        return f"{parts[0]} {'lower device' if parts[1] == 'lower' else 'cascode'}, {parts[2]} side"
    return " ".join(parts)


def overdrive_table(results):
    lines = [
        "| Process | Temperature | Supply | Absolute maximum input power | Past IP1dB | Output power there | First HBT at 1.6 V |",
        "|---|---|---|---|---|---|---|",
    ]
    order = {"typical": 0, "slow": 1, "fast": 2}
    rows = []
    for where, pin_max, hbt, ip1db, record in results:
        found = conditions(where)
        if not found:
            raise DatasheetError(f"overdrive run {where} names no temperature and supply")
        pout = float(np.interp(pin_max, record.pin_dbm, record.pout_dbm))
        rows.append(((order.get(process_of(where), 3), float(found[1])),
                     f"| {process_of(where)} | {found[1]} C | {found[2]} V | {pin_max:.1f} dBm | {pin_max - ip1db:.1f} dB | {pout:.1f} dBm | {device_name(hbt)} |"))
    lines += [line for _, line in sorted(rows)]
    worst = min(results, key=lambda result: result[1])
    lines.append("")
    lines.append(f"Lowest: {worst[1]:.1f} dBm at {label(worst[0])}.")
    return "\n".join(lines)


# REFERENCE CURRENT
REFERENCE_FIGURES = ("pdc_mw", "i_driver_ma", "i_interstage_ma", "i_output_ma", "iref_pin_v")
REFERENCE_LINE = re.compile(r"^(\w+) = (\S+)$")


def iref_of(text):
    """'0.45m' -> 0.45 (mA)"""
    if not text.endswith("m"):
        raise DatasheetError(f"iref {text!r} is not in mA")
    try:
        return float(text[:-1])
    except ValueError:
        raise DatasheetError(f"iref {text!r} is not a number") from None


def reference_runs(folder):
    """The power testbench at tt for every iref value, keyed by iref in mA."""
    runs = {}
    for run in sorted((Path(folder) / "spec" / "power").glob("tt_iref_dc_*")):
        runs[iref_of(run.name[len("tt_iref_dc_"):])] = run
    if len(runs) < 3:
        raise DatasheetError(f"{folder}/spec/power holds {len(runs)} tt_iref_dc_ runs, need iref low, nominal and high")
    return runs


def logged_figures(run, log, names):
    """The figures named of one run, from its name = value lines; the last line of a name counts."""
    path = Path(run) / log
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{run}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = REFERENCE_LINE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    figures = {}
    for name, text in found.items():
        try:
            figures[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is {text!r}, not a number") from None
        if not np.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is {text}")
    return figures


def reference_figures(run):
    return logged_figures(run, "run.log", REFERENCE_FIGURES)


def reference_op1db(folder):
    """Lowest OP1dB over the corners for every iref value, from make datasheet's reference runs."""
    found = {}
    for run in sorted((Path(folder) / "spec" / "reference").glob("*_iref_dc_*")):
        corner, _, value = run.name.partition("_iref_dc_")
        try:
            text = (run / "post.log").read_text(errors="replace")
        except OSError as error:
            raise DatasheetError(f"{run}: {error}") from None
        figures = dict(match.groups() for match in map(REFERENCE_LINE.match, text.splitlines()) if match)
        if "op1db_dbm" not in figures:
            raise DatasheetError(f"{run}/post.log: no op1db_dbm")
        found.setdefault(iref_of(value), []).append((float(figures["op1db_dbm"]), corner))
    for iref_ma, entries in found.items():
        corners = sorted(corner for _, corner in entries)
        if corners != sorted(CORNERS):
            raise DatasheetError(f"{folder}: the compression runs at iref {iref_ma:g} mA cover {', '.join(corners)}")
    if len(found) < 3:
        raise DatasheetError(f"{folder}/spec/reference holds {len(found)} iref values, need iref low, nominal and high")
    return {iref_ma: min(entries) for iref_ma, entries in found.items()}


def reference_vce(values):
    """Highest Vce at 2.625 V for every iref value, from the rows vce_peak (nominal) and vce_peak_iref."""
    found = {}
    for entry in values:
        if entry["row"] == "vce_peak":
            iref_ma = 0.5
        elif entry["row"] == "vce_peak_iref":
            match = re.search(r"iref_dc=(\S+)", entry["where"])
            if not match:
                raise DatasheetError(f"vce_peak_iref at {entry['where']!r} names no iref")
            iref_ma = iref_of(match.group(1))
        else:
            continue
        found.setdefault(iref_ma, []).append((entry["value"], entry["where"]))
    if len(found) < 3:
        raise DatasheetError("the results hold no rows vce_peak and vce_peak_iref at three iref values")
    return {iref_ma: max(entries) for iref_ma, entries in found.items()}


def where_text(where):
    """'fast_cold iref_dc=0.55m temp=-20 vdd=2.625' -> 'fast process, -20 C'"""
    words = where.split()
    temp = next((word.split("=")[1] for word in words if word.startswith("temp=")), None)
    process = process_of(words[0])
    return f"{process}, {float(temp):g} C" if temp else words[0]


def reference_table(runs, op1db, vce):
    lines = [
        "| iref | Supply power, tt | Driver | Interstage | Output | iref pin | Lowest OP1dB | Highest Vce, 2.625 V |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for iref_ma, run in sorted(runs.items()):
        figures = reference_figures(run)
        if iref_ma not in op1db or iref_ma not in vce:
            raise DatasheetError(f"no OP1dB or peak Vce at iref {iref_ma:g} mA")
        low, low_where = op1db[iref_ma]
        high, high_where = vce[iref_ma]
        lines.append(f"| {iref_ma:g} mA | {figures['pdc_mw']:.1f} mW | {figures['i_driver_ma']:.2f} mA | "
                     f"{figures['i_interstage_ma']:.2f} mA | {figures['i_output_ma']:.2f} mA | {figures['iref_pin_v']:.3f} V | "
                     f"{low:.2f} dBm ({low_where}) | {high:.3f} V ({where_text(high_where)}) |")
    return "\n".join(lines)


# BIAS MODES
CODES = (3, 2, 1, 0)
MODE_CORNERS = ("tt", "slow_hot")
MODE_OVERDRIVE = tuple((corner, temp, "2.625") for corner in ("tt", "slow_cold", "fast_cold") for temp in ("-20", "85"))
IDLE_FIGURES = ("code_value", "pdc_mw", "i_driver_ma", "i_interstage_ma", "i_output_ma")
SPARAMS_FIGURES = ("s21_db", "s21_phase_deg")
COMPRESSION_FIGURES = ("op1db_dbm", "pae_pct", "pae_backoff_pct")
CODE_PART = re.compile(r"_code_([^_]+)")


def code_of(name):
    """tt_code_2.0 -> (2, "tt"), fast_cold_code_0_temp_85.0_vdd_2.625 -> (0, "fast_cold_temp_85.0_vdd_2.625")"""
    found = CODE_PART.findall(name)
    if len(found) != 1:
        raise DatasheetError(f"run {name} names {'no code' if not found else 'more than one code'}")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"run {name}: code {found[0]!r} is not a number") from None
    if value not in CODES:
        raise DatasheetError(f"run {name}: code {found[0]} is none of {', '.join(map(str, sorted(CODES)))}")
    return int(value), CODE_PART.sub("", name, count=1)


def mode_runs(folder, bench, corners=MODE_CORNERS):
    """Run folders of one mode testbench keyed by (code, corner), every code at every corner given."""
    root = Path(folder) / "spec" / bench
    runs = {}
    for run in sorted(path for path in root.glob("*") if path.is_dir()):
        key = code_of(run.name)
        if key in runs:
            raise DatasheetError(f"{root}: {runs[key].name} and {run.name} are both code {key[0]} at {key[1]}")
        runs[key] = run
    missing = [f"code {code} at {corner}" for code in CODES for corner in corners if (code, corner) not in runs]
    if missing:
        raise DatasheetError(f"{root} holds no run of {', '.join(missing)}; run make datasheet's simulations first")
    return runs


def mode_overdrive(folder):
    """Lowest absolute maximum input power of each code, (pin_max_dbm, where), over the overdrive conditions."""
    runs = {}
    for name, run in overdrive_runs(folder, "modes_overdrive").items():
        code, where = code_of(name)
        runs.setdefault(code, {})[where] = run
    lowest = {}
    for code in CODES:
        found = {conditions(where): where for where in runs.get(code, {})}
        missing = [f"{corner}, {temp} C, {vdd} V" for corner, temp, vdd in MODE_OVERDRIVE if (corner, temp, vdd) not in found]
        if missing:
            raise DatasheetError(f"{folder}/spec/modes_overdrive holds no run of code {code} at {'; '.join(missing)}")
        chosen = {found[entry]: runs[code][found[entry]] for entry in MODE_OVERDRIVE}
        worst = min(overdrive_results(chosen), key=lambda result: result[1])
        lowest[code] = (worst[1], worst[0])
    return lowest


def mode_table(compression_folder, sparams_folder, idle_folder, overdrive_folder, run):
    """One row per code: stage currents, supply power, gain and phase at tt, OP1dB, PAE and the input power rating."""
    idle = mode_runs(idle_folder, "modes_idle", ("tt",))
    small = mode_runs(sparams_folder, "modes_sparams", ("tt",))
    large = mode_runs(compression_folder, "modes")
    rating = mode_overdrive(overdrive_folder)
    lines = [
        "| Code | Driver | Interstage | Output | Supply power | Gain | Insertion phase | OP1dB, tt | OP1dB, slow_hot "
        "| PAE at OP1dB | PAE at 4 dBm | Absolute maximum input power | Run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for code in CODES:
        currents = logged_figures(idle[(code, "tt")], "run.log", IDLE_FIGURES)
        if currents["code_value"] != code:
            raise DatasheetError(f"{idle[(code, 'tt')]}: the deck ran code {currents['code_value']:g}, not {code}")
        gain = logged_figures(small[(code, "tt")], "post.log", SPARAMS_FIGURES)
        typical = logged_figures(large[(code, "tt")], "post.log", COMPRESSION_FIGURES)
        hot = logged_figures(large[(code, "slow_hot")], "post.log", ("op1db_dbm",))
        pin_max, where = rating[code]
        found = conditions(where)
        lines.append(
            f"| {code} | {currents['i_driver_ma']:.2f} mA | {currents['i_interstage_ma']:.2f} mA | {currents['i_output_ma']:.2f} mA | "
            f"{currents['pdc_mw']:.1f} mW | {gain['s21_db']:.2f} dB | {gain['s21_phase_deg']:.1f} deg | {typical['op1db_dbm']:.2f} dBm | "
            f"{hot['op1db_dbm']:.2f} dBm | {typical['pae_pct']:.2f} % | {typical['pae_backoff_pct']:.2f} % | "
            f"{pin_max:.1f} dBm ({process_of(where)}, {found[1]} C) | {cell_text(run)} |"
        )
    return "\n".join(lines)


# MODEL SPECTRUM
def read_envelope(path):
    """Complex envelopes (input, output) and sample rate from the model's BPSK record."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the model testbench first, or give MODEL=0 for a trial datasheet without the model's plot")
    try:
        header, columns = envelope.read_envelope(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if len(columns["time_s"]) < 256:
        raise DatasheetError(f"{path}: {len(columns['time_s'])} samples, need at least 256")
    return columns["in_i"] + 1j * columns["in_q"], columns["out_i"] + 1j * columns["out_q"], header["sample_rate_hz"]


def spectrum(envelope, rate, segment=1024):
    """Welch power spectrum of a complex envelope in W/Hz across 100 ohm, centred on the carrier."""
    segment = min(segment, len(envelope))
    window = np.hanning(segment)
    hop = segment // 2
    starts = range(0, len(envelope) - segment + 1, hop)
    power = np.mean([np.abs(np.fft.fft(window * envelope[start:start + segment])) ** 2 for start in starts], axis=0)
    # Envelope amplitude is the peak of the carrier, so its power is |a|^2 / 2R.
    density = power / (rate * np.sum(window**2)) / (2 * LOAD_OHMS)
    return np.fft.fftshift(np.fft.fftfreq(segment, 1 / rate)), np.fft.fftshift(density)


def plot_regrowth(path, out):
    plt = pyplot()
    envelope_in, envelope_out, rate = read_envelope(path)
    figure, axis = plt.subplots(figsize=(4.6, 3))
    for envelope, name, colour in ((envelope_in, "input", "grey"), (envelope_out, "output", "black")):
        freq, density = spectrum(envelope, rate)
        with np.errstate(divide="ignore"):
            axis.plot(freq / 1e9, 10 * np.log10(density / density.max()), color=colour, label=name)
    axis.set(xlabel="offset from 60 GHz, GHz", ylabel="power density, dB from peak", ylim=(-80, 5))
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out / "regrowth.png")


# CHARACTERISTICS TABLE
def load_config(path):
    """Spec rows of a configuration and the files it includes, in order."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = config.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(ROOT / name)
    return rows + config.get("spec", [])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff on that configuration first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is {reader.fieldnames}, expected row,where,value,unit,netlist")
        values = []
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is {entry['value']}")
            values.append(dict(entry, value=value))
    return values


def view_of(folder):
    """How a run simulated its cells: extracted layouts, schematics or both."""
    netlists = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"{folder}/netlists holds no netlist, so the view of its figures is unknown")
    schematic = [path for path in netlists if path.name.endswith(".schematic.spice")]
    if schematic and len(schematic) < len(netlists):
        return "mixed"
    return "schematic" if schematic else "layout"


# Rows that only print a figure need stretch = true, though they are no stretch goal.
PRINTED_FIGURES = tuple(MODEL_RANGE)


def limit_text(row):
    if row["figure"] in PRINTED_FIGURES and "min" not in row and "max" not in row:
        return "printed"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "printed"
    return f"{text} (stretch)" if row.get("stretch") else text


def cell_text(text):
    return str(text).replace("|", "\\|")


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def outside_model_range(row, value):
    _, low, high = MODEL_RANGE[row["figure"]]
    return value >= high or (low is not None and value < low)


def listing(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def model_range(ranged):
    """Sentences on where the printed figures leave the range in which the kit states its HBT model."""
    sentences = [
        f"The kit states its npn13G2 model valid for a collector current under {IC_MODEL_MAX_MA:g} mA per emitter "
        f"and a Vce from {VCE_MODEL_MIN_V:.1f} to {VCE_MODEL_MAX_V:.1f} V."
    ]
    for row, entries in ranged:
        what = f"The {MODEL_RANGE[row['figure']][0]} of any HBT through the OP1dB step (row {row['name']})"
        unit = row.get("unit", "")
        outside = [f"{entry['where']} ({number(entry['value'])} {unit})" for entry in entries if outside_model_range(row, entry["value"])]
        values = [entry["value"] for entry in entries]
        if not entries:
            sentences.append(f"{what} is not in this trial run.")
        elif outside:
            sentences.append(f"{what} leaves that range at {listing(outside)}.")
        else:
            sentences.append(f"{what} stays inside it, from {number(min(values))} to {number(max(values))} {unit}.")
    return " ".join(sentences)


def characteristics(configs, results, run, model, trial=False):
    """Markdown table of every row of each configuration, from its values.csv files."""
    lines = [
        "| Row | Figure | Min | Typical (tt) | Max | Unit | Limit | View | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    ranged = []
    for config in configs:
        rows = load_config(ROOT / "signoff" / f"{config}.toml")
        folders = results.get(config)
        if not folders:
            raise DatasheetError(f"no results given for signoff/{config}.toml")
        # A folder may hold only a report.json (area, DRC and LVS), but one at least must hold figures.
        tables = [Path(folder) for folder in folders if (Path(folder) / "spec" / "values.csv").is_file()]
        if not tables:
            raise DatasheetError(f"no spec/values.csv in {', '.join(map(str, folders))}; run signoff on signoff/{config}.toml first")
        values, views = [], {}
        for folder in tables:
            found = read_values(folder / "spec" / "values.csv")
            view = view_of(folder)
            for entry in found:
                views[entry["row"]] = view
            values += found
        for row in rows:
            mine = [entry for entry in values if entry["row"] == row["name"]]
            is_model = row["figure"].startswith(MODEL_FIGURES)
            if row["figure"] in MODEL_RANGE:
                ranged.append((row, mine))
            if not mine:
                if is_model and not model:
                    lines.append(f"| {row['name']} | {cell_text(row.get('about', row['figure']))} | | | | {row.get('unit', '')} | {limit_text(row)} | M | not run (MODEL=0) |")
                    continue
                if trial:
                    lines.append(f"| {row['name']} | {cell_text(row.get('about', row['figure']))} | | | | {row.get('unit', '')} | {limit_text(row)} | | not in this trial run |")
                else:
                    missing.append(f"{config}:{row['name']}")
                continue
            numbers = [entry["value"] for entry in mine]
            typical = [entry["value"] for entry in mine if entry["where"] == "tt"]
            if is_model:
                view = "M"
            elif mine[0]["netlist"] == "layout":
                view = "L"
            else:
                view = VIEWS[views[row["name"]]]
            lines.append(
                f"| {row['name']} | {cell_text(row.get('about', row['figure']))} | {number(min(numbers))} | "
                f"{number(typical[0]) if len(typical) == 1 else ''} | {number(max(numbers))} | {row.get('unit', '')} | "
                f"{limit_text(row)} | {view} | {run} |"
            )
    if missing:
        raise DatasheetError("no figure for row " + ", ".join(missing) + " in the given results")
    if ranged:
        lines += ["", model_range(ranged)]
    return "\n".join(lines)


def area_table(cells, results, run):
    """Area, DRC and LVS of each drawn cell from the report.json of its own signoff run."""
    lines = ["| Drawn cell | Area | DRC | LVS | Run |", "|---|---|---|---|---|"]
    for cell in cells:
        reports = [Path(folder) / "report.json" for folder in results.get(cell, []) if (Path(folder) / "report.json").is_file()]
        if not reports:
            raise DatasheetError(f"no report.json among the results of signoff/{cell}.toml, so its area is unknown")
        try:
            report = json.loads(reports[0].read_text())
            area = report["figures"][f"{cell}.area_um2"]
            checks = {name: report["checks"][name] for name in ("drc", "lvs")}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{reports[0]}: no {error} in the report") from None
        status = {name: f"{check['status']}, " + "; ".join(item["text"] for item in check["items"]) for name, check in checks.items()}
        lines.append(f"| {cell} | {area:.0f} um2 | {status['drc']} | {status['lvs']} | {run} |")
    return "\n".join(lines)


def splice(document, block, text):
    """Replace the generated block named block in the document."""
    source = Path(document).read_text()
    begin = f"<!-- BEGIN GENERATED {block} -->"
    end = f"<!-- END GENERATED {block} -->"
    if source.count(begin) != 1 or source.count(end) != 1:
        raise DatasheetError(f"{document}: needs exactly one {begin} and one {end}")
    head, rest = source.split(begin)
    _, tail = rest.split(end)
    Path(document).write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots and tables of the Hawtern datasheet.")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet", help="folder for the PNGs")
    parser.add_argument("--sparams", type=Path, required=True, help="signoff sim folder of the sparams testbench")
    parser.add_argument("--compression", type=Path, required=True, help="signoff sim folder of the compression testbench")
    parser.add_argument("--overdrive", type=Path, required=True, help="signoff sim folder of the overdrive testbench")
    parser.add_argument("--power", type=Path, required=True, help="signoff sim folder of the power testbench at tt, iref low and high")
    parser.add_argument("--reference-compression", type=Path, required=True,
                        help="signoff sim folder of the reference testbench (the compression deck) at every corner, iref low, nominal and high")
    parser.add_argument("--modes", type=Path, required=True, help="signoff sim folder of the modes testbench (the compression deck) at tt and slow_hot, every code")
    parser.add_argument("--modes-sparams", type=Path, required=True, help="signoff sim folder of the modes_sparams testbench at tt, every code")
    parser.add_argument("--modes-idle", type=Path, required=True, help="signoff sim folder of the modes_idle testbench at tt, every code")
    parser.add_argument("--modes-overdrive", type=Path, required=True,
                        help="signoff sim folder of the modes_overdrive testbench at tt, slow_cold and fast_cold, 2.625 V, -20 and 85 C, every code")
    parser.add_argument("--model", type=Path, help="the model's BPSK envelope record")
    parser.add_argument("--no-model", action="store_true", help="trial datasheet without the model's plot and rows")
    parser.add_argument("--results", action="append", default=[], metavar="CONFIG=FOLDER",
                        help="signoff folder holding spec/values.csv of signoff/CONFIG.toml; may repeat")
    parser.add_argument("--trial", action="store_true", help="list rows missing from the results as not run instead of failing")
    parser.add_argument("--run", required=True, help="the run that made the table's figures")
    parser.add_argument("--document", type=Path, help="datasheet whose generated blocks are rewritten")
    parser.add_argument("--inputs-only", action="store_true", help="check the table's results and the model record, and write nothing")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.no_model and not arguments.model:
            raise DatasheetError("give --model, or --no-model for a trial datasheet")
        results = {}
        for entry in arguments.results:
            config, _, folder = entry.partition("=")
            if not folder:
                raise DatasheetError(f"--results {entry}: expected CONFIG=FOLDER")
            results.setdefault(config, []).append(Path(folder))

        # Inputs are all read before any PNG is written, so a missing one leaves no half-made set.
        if not arguments.no_model:
            read_envelope(arguments.model)
        table = characteristics(("hawtern", "output_core", "bias"), results, arguments.run, not arguments.no_model, arguments.trial)
        areas = area_table(("output_core", "bias"), results, arguments.run)
        if arguments.inputs_only:
            print("datasheet: the results and the model record are there")
            return 0
        sparams_runs = corner_runs(arguments.sparams, "sparams", "sparams.dat")
        compression_runs = corner_runs(arguments.compression, "compression", "compression.dat")
        overdrive = overdrive_results(overdrive_runs(arguments.overdrive))
        limits = overdrive_table(overdrive)
        hawtern_values = [entry for folder in results.get("hawtern", []) if (Path(folder) / "spec" / "values.csv").is_file()
                          for entry in read_values(Path(folder) / "spec" / "values.csv")]
        reference = reference_table(reference_runs(arguments.power), reference_op1db(arguments.reference_compression),
                                    reference_vce(hawtern_values))
        modes = mode_table(arguments.modes, arguments.modes_sparams, arguments.modes_idle, arguments.modes_overdrive, arguments.run)

        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_sparams(sparams_runs, arguments.out)
        plot_compression(compression_runs, arguments.out)
        plot_overdrive(overdrive, arguments.out)
        if not arguments.no_model:
            plot_regrowth(arguments.model, arguments.out)

        tables = ROOT / "build/datasheet"
        tables.mkdir(parents=True, exist_ok=True)
        (tables / "characteristics.md").write_text(table + "\n")
        (tables / "overdrive.md").write_text(limits + "\n")
        (tables / "area.md").write_text(areas + "\n")
        (tables / "reference.md").write_text(reference + "\n")
        (tables / "modes.md").write_text(modes + "\n")
        for text in (table, limits, areas, reference, modes):
            print(text)
            print()
        if arguments.document:
            splice(arguments.document, "characteristics", table)
            splice(arguments.document, "overdrive", limits)
            splice(arguments.document, "area", areas)
            splice(arguments.document, "reference", reference)
            splice(arguments.document, "modes", modes)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
