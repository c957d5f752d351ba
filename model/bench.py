import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import compression, cputime, figures, spectrum  # noqa: E402
from measure import ngspice as ngspice_deck  # noqa: E402
from measure.wrdata import MeasureError, column, read_wrdata, strictly_increasing  # noqa: E402

F0 = 60e9
OMEGA = 2 * math.pi * F0
WINDOW_CYCLES = 4  # analysed at the end of each 8-cycle step
CHAIN_CYCLES = 8  # as the compression bench
BLOCK_FARAD = 2e-12  # the 2 pF kit MIM in series with each stage source
SWEEP_STEP_DB = 0.1
TWO_TONE_BACKOFF_DB = 10  # each tone's linear output below the model's OP1dB
BPSK_BACKOFF_DB = 6  # average linear output below the model's OP1dB
RTL = ["hawtern_pkg.sv", "stage.sv", "hawtern_model.sv", "hawtern_tb.sv"]
IMPEDANCE = re.compile(r"^(zout|zin)_(\w+?)_(re|im) = (\S+)$")


class BenchError(Exception):
    pass


@dataclass
class Stage:
    name: str
    source: str  # stage whose output impedance drives this one, empty for the chain's own source
    load: str  # stage whose small-signal input impedance loads this one, empty where the deck holds the real load
    table_input: str  # vsource for the source EMF, vin for the port voltage


# The driver's table reads the chain's source EMF. The driver is loaded with the interstage's small-signal
# input, so the interstage's table reads its source EMF times the small-signal divider, which is the
# driver's output voltage into that load. The interstage drives the output stage itself, whose input
# impedance moves under drive, so the output stage's table reads its own port voltage.
STAGES = [
    Stage("driver", "", "interstage", "vsource"),
    Stage("interstage", "driver", "", "vsource"),
    Stage("output", "interstage", "", "vin"),
]


def ngspice(folder, deck, header, netlist, extra=None):
    try:
        ngspice_deck.run_deck(folder, deck, header, netlist, extra)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return dict(cputime.figures(folder))["cpu_s"]


def impedances(folder):
    """Per-side output and input impedances of the stages, keyed ('zout', 'driver') and so on."""
    found = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = IMPEDANCE.match(line.strip())
        if match:
            kind, stage, part, value = match.groups()
            found.setdefault((kind, stage), {})[part] = float(value)
    wanted = [("zout", "driver"), ("zout", "interstage"), ("zin", "interstage"), ("zin", "output")]
    missing = [f"{kind}_{stage}" for kind, stage in wanted if set(found.get((kind, stage), {})) != {"re", "im"}]
    if missing:
        raise BenchError(f"{folder / 'run.log'}: no {', '.join(missing)}")
    return {key: complex(found[key]["re"], found[key]["im"]) for key in wanted}


def load_for(zin, stage):
    """Per-side R with C or L to ground that shows zin at 60 GHz."""
    admittance = 1 / zin
    if admittance.real <= 0:
        raise BenchError(f"the {stage} input shows {zin:.4g} ohm per side, no passive load can stand in")
    lines = [f"* {stage} input at 60 GHz, {zin.real:.2f}{zin.imag:+.2f}j ohm per side"]
    for side in ("p", "n"):
        lines.append(f"rload{side} out{side} 0 {1 / admittance.real:.6g}")
        if admittance.imag >= 0:
            lines.append(f"cload{side} out{side} 0 {admittance.imag / OMEGA:.6g}")
        else:
            lines.append(f"lload{side} out{side} 0 {-1 / (OMEGA * admittance.imag):.6g}")
    return "\n".join(lines) + "\n"


def source_for(zout, zin, stage):
    """Per-side source network with the previous stage's output impedance, and its EMF scale."""
    if zout.real <= 0:
        raise BenchError(f"the {stage} output shows {zout:.4g} ohm per side, no passive source can stand in")
    reactance = zout.imag + 1 / (OMEGA * BLOCK_FARAD)
    lines = [
        f"* {stage} output at 60 GHz, {zout.real:.2f}{zout.imag:+.2f}j ohm per side",
        f".param emf_scale={abs((zin + zout) / zin):.6g}",
    ]
    for side in ("p", "n"):
        lines.append(f"rs{side} s{side} s{side}1 {zout.real:.6g}")
        if reactance >= 0:
            lines.append(f"ls{side} s{side}1 source{side} {reactance / OMEGA:.6g}")
        else:
            lines.append(f"cs{side} s{side}1 source{side} {-1 / (OMEGA * reactance):.6g}")
    return "\n".join(lines) + "\n"


def stage_table(folder, name, input_name, divider):
    """AM-AM and AM-PM against the table input: the port voltage, or the source EMF times the divider."""
    path = folder / "stage.dat"
    columns = read_wrdata(path)
    t = column(columns, "time", path)
    if not strictly_increasing(t):
        raise BenchError(f"{path}: time does not increase")
    found = compression.steps(t, column(columns, "level", path), F0, WINDOW_CYCLES)
    if len(found) < 3:
        raise BenchError(f"{path}: {len(found)} power steps, need at least 3")

    def phasor(vector, step):
        return compression.fundamental(t, column(columns, vector, path), F0, t[step.last], WINDOW_CYCLES)

    vin = np.array([phasor(input_name, step) for step in found]) * divider
    gain = np.array([phasor("vout", step) for step in found]) / vin
    if not strictly_increasing(np.abs(vin)):
        raise BenchError(f"{path}: the input amplitude does not rise from step to step")

    change = gain / gain[0]
    rows = [f"{abs(x):.7g} {20 * math.log10(abs(c)):.5f} {math.degrees(np.angle(c)):.4f}" for x, c in zip(vin, change)]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    text = "\n".join([
        f"# {name} at {corner}, from the stepped-power transient of the stage alone",
        f"gain_db {20 * math.log10(abs(gain[0])):.5f}",
        f"phase_deg {math.degrees(np.angle(gain[0])):.4f}",
        "# input_v compression_db phase_deg",
        *rows,
    ])
    return text + "\n", found[0].pin_dbm


def vvp(folder, image, log, *plusargs):
    with open(folder / log, "w") as output:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode or re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise BenchError(f"the model run {log} failed (exit {done.returncode}), see {folder / log}")


def read_sweep(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line}'") from None
        if len(rows[-1]) != 3:
            raise BenchError(f"{path}:{number}: {len(rows[-1])} fields, need pin_dbm pout_dbm phase_deg")
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} levels, need at least 3")
    return np.array(rows)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cpu = {}

    # SMALL-SIGNAL PORTS
    cpu["impedances"] = ngspice(run / "impedances", ROOT / "model/impedances.sp", header, netlist)
    ports = impedances(run / "impedances")

    # TRANSISTOR TABLES
    for stage in STAGES:
        extra = {}
        divider = 1
        if stage.load:
            extra["load.spice"] = load_for(ports["zin", stage.load], stage.load)
        if stage.source:
            zout, zin = ports["zout", stage.source], ports["zin", stage.name]
            extra["source.spice"] = source_for(zout, zin, stage.source)
            if stage.table_input == "vsource":
                divider = zin / (zin + zout)
        cpu[stage.name] = ngspice(run / stage.name, ROOT / f"model/{stage.name}_stage.sp", header, netlist, extra)
        table, first_level = stage_table(run / stage.name, stage.name, stage.table_input, divider)
        (run / f"{stage.name}.table").write_text(table)
        if stage.name == "driver":
            start_dbm = first_level

    # TRANSISTOR CHAIN
    cpu["chain"] = ngspice(run / "chain", ROOT / "benches/compression.sp", header, netlist)
    chain = dict(compression.figures(run / "chain", F0, CHAIN_CYCLES))

    # MODEL
    image = run / "model.vvp"
    built = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *[str(ROOT / "model" / name) for name in RTL]],
        capture_output=True, text=True,
    )
    if built.returncode:
        raise BenchError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    tables_args = [f"+{stage.name}={run / (stage.name + '.table')}" for stage in STAGES]

    vvp(run, image, "sweep.log", *tables_args, "+stimulus=sweep", f"+start_dbm={start_dbm:.4f}", "+stop_dbm=0",
        f"+step_db={SWEEP_STEP_DB}", "+out=sweep.txt")
    sweep = read_sweep(run / "sweep.txt")
    knee = compression.op1db(sweep[:, 0], sweep[:, 1])
    gain_db = sweep[0, 1] - sweep[0, 0]
    am_pm = (sweep[knee.step, 2] - sweep[0, 2] + 180) % 360 - 180

    tone_dbm = knee.pout_dbm - gain_db - TWO_TONE_BACKOFF_DB
    vvp(run, image, "twotone.log", *tables_args, "+stimulus=twotone", f"+tone_dbm={tone_dbm:.4f}",
        "+spacing_hz=100e6", "+out=twotone.txt")
    tones = dict(spectrum.two_tone(run / "twotone.txt"))

    average_dbm = knee.pout_dbm - gain_db - BPSK_BACKOFF_DB
    vvp(run, image, "bpsk.log", *tables_args, "+stimulus=bpsk", f"+average_dbm={average_dbm:.4f}",
        "+bit_rate=2e9", "+out=bpsk.txt")
    regrowth = dict(spectrum.regrowth(run / "bpsk.txt"))

    result = [
        ("op1db_dbm", knee.pout_dbm),
        ("op1db_error_db", abs(knee.pout_dbm - chain["op1db_dbm"])),
        ("transistor_op1db_dbm", chain["op1db_dbm"]),
        ("gain_db", gain_db),
        ("transistor_gain_db", chain["gain_ss_db"]),
        ("am_pm_at_op1db_deg", am_pm),
        ("oip3_dbm", tones["oip3_dbm"]),
        ("regrowth_dbc", regrowth["regrowth_dbc"]),
        ("regrowth_input_dbc", regrowth["regrowth_input_dbc"]),
        *[(f"cpu_{name}_s", seconds) for name, seconds in cpu.items()],
        ("cpu_s", sum(cpu.values())),
    ]
    figures.emit(result)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
