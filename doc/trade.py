import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import compression  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

# DESIGN POINT
R_OPT_OHM = 25.0  # per side
R_HALF_LOAD_OHM = 50.0
SERIES_MIM_UM = 8.51
SHUNT_COIL_PH = 130.0

# The stage current at tt follows V / (R_tail + R_fixed), with R_fixed fitted to a first sweep at tt.
# It also holds the emitter resistance and the base feeds seen through beta, which make it about
# twice the coil and wire resistance of the tail path.
R_FIXED_OHM = 3.3

# rppd in the kit: rsh l / (w + 6 nm) plus two heads of 35 ohm um / w
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_M = 40e-6
RPPD_HEADS_OHM = 2 * 35e-6 / RPPD_WIDTH_M
R_TAIL_LENGTH_M = 1.005e-6
R_TAIL_OHM = RPPD_SHEET_OHM * R_TAIL_LENGTH_M / (RPPD_WIDTH_M + 6e-9) + RPPD_HEADS_OHM

SCALES = (0.8, 0.9, 1.0, 1.1, 1.25)

# Corner, supply and the figure read there
RUNS = {
    "supply": ("tt", None),
    "op1db": ("slow_hot", None),
    "vce": ("slow_hot", "2.625"),
}


def point_values(scale):
    """R_tail, R_opt and the L-match for an output current of scale times the design current."""
    r_tail = (R_TAIL_OHM + R_FIXED_OHM) / scale - R_FIXED_OHM
    length = (r_tail - RPPD_HEADS_OHM) * (RPPD_WIDTH_M + 6e-9) / RPPD_SHEET_OHM

    # Current-limited power I^2 R / 2 held constant
    r_opt = R_OPT_OHM / scale**2
    q = math.sqrt(R_HALF_LOAD_OHM / r_opt - 1)
    q_design = math.sqrt(R_HALF_LOAD_OHM / R_OPT_OHM - 1)
    shunt_ph = SHUNT_COIL_PH * (R_HALF_LOAD_OHM / q) / (R_HALF_LOAD_OHM / q_design)
    mim_um = SERIES_MIM_UM * math.sqrt((q_design * R_OPT_OHM) / (q * r_opt))
    return {"scale": scale, "r_tail": r_tail, "length": length, "r_opt": r_opt, "shunt_ph": shunt_ph, "mim_um": mim_um}


def replace_once(text, pattern, new, where):
    text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"trade: expected one match of {pattern!r} in {where}, found {count}")
    return text


def write_point(point, folder):
    folder.mkdir(parents=True, exist_ok=True)
    core = (ROOT / "build/netlist/output_core.spice").read_text()
    core = replace_once(core, r"^(XR3 tail gnd gnd rppd w=40e-6 l=)\S+", rf"\g<1>{point['length']:.4e}", "output_core.spice")
    for name in ("XC5", "XC6"):
        core = replace_once(core, rf"^({name} \S+ \S+ cap_cmim) w=\S+ l=\S+", rf"\1 w={point['mim_um']:.3f}e-6 l={point['mim_um']:.3f}e-6", "output_core.spice")
    (folder / "output_core.spice").write_text(core)

    level = (ROOT / "spice/output.spice").read_text()
    for name in ("xlshp", "xlshn"):
        level = replace_once(level, rf"^({name} \S+ gnd coil l=)\S+", rf"\g<1>{point['shunt_ph']:.1f}p", "output.spice")
    (folder / "output.spice").write_text(level)

    deck = (ROOT / "benches/output_stage.sp").read_text()
    deck = replace_once(deck, r"^\.include \$ROOT/spice/output\.spice", f".include $ROOT/{folder.relative_to(ROOT)}/output.spice", "output_stage.sp")
    (folder / "output_stage.sp").write_text(deck)

    relative = folder.relative_to(ROOT)
    (folder / "trade.toml").write_text(
        'include = "signoff/output_core.limits.toml"\n'
        f'name = "trade-{folder.name}"\n\n'
        "[library]\n"
        'cells = ["output_core"]\n'
        'layout = "build/layout/{cell}.gds"\n'
        f'schematic = "{relative}/output_core.spice"\n\n'
        "[spice]\n"
        'options = "reltol=1e-4"\n\n'
        "[[bench]]\n"
        'name = "output_stage"\n'
        f'deck = "{relative}/output_stage.sp"\n'
        'post = "python3 -m measure compression $SIGNOFF_DIR --f0 60e9 --cycles 16"\n'
    )


def simulate(folder, figure):
    corner, vdd = RUNS[figure]
    out = folder / figure
    command = ["signoff", "sim", "-j", "1", str(folder / "trade.toml"), "output_stage", "--schematic",
               "--corner", corner, "--samples", "0", "--out", str(out)]
    if vdd:
        command += ["--at", f"vdd={vdd}"]
    with open(folder / f"{figure}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    # A point off the design may miss the output stage's own row; that is a result of the sweep.
    # Any other failure stops it.
    text = (folder / f"{figure}.log").read_text(errors="replace")
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    measured = rows and all(line.startswith(("row output_stage_op1db, met", "row output_stage_op1db, missed")) for line in rows)
    if done.returncode and not measured:
        raise SystemExit(f"trade: {' '.join(command)} failed, see {folder / f'{figure}.log'}")
    return run_folder(out)


def run_folder(out):
    found = sorted(out.glob("spec/output_stage/*/compression.dat"))
    if len(found) != 1:
        raise SystemExit(f"trade: expected one compression.dat under {out}, found {len(found)}")
    return found[0].parent


def vce_at_knee(run):
    """Highest Vce per step, interpolated at the input 1-dB point."""
    record = compression.read_record(run / "compression.dat", 60e9, 16)
    knee = compression.op1db(record.pin_dbm, record.pout_dbm)
    return float(np.interp(knee.pin_dbm, record.pin_dbm, record.vce_peak_v))


def measure_point(point, runs):
    try:
        supply = dict(compression.figures(runs["supply"], 60e9, 16))
        idle = compression.read_record(runs["supply"] / "compression.dat", 60e9, 16).pdc_w[0]
        slow = dict(compression.figures(runs["op1db"], 60e9, 16))
        vce = vce_at_knee(runs["vce"])
    except MeasureError as error:
        raise SystemExit(f"trade: {error}") from None
    return dict(point, current_ma=supply["i_output_ma"], pdc_mw=1e3 * idle, op1db_dbm=slow["op1db_dbm"],
                gain_db=slow["gain_ss_db"], vce_v=vce, op1db_tt_dbm=supply["op1db_dbm"])


def table(rows):
    lines = [
        "| Current scale | R_tail | Output current, tt | R_opt per side | Series MIM | Shunt coil | Gain, slow_hot | OP1dB, slow_hot | OP1dB, tt | Peak Vce, slow, 2.625 V, 85 C | Supply power, tt |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        mark = " (design)" if row["scale"] == 1.0 else ""
        lines.append(
            f"| {row['scale']:.2f}{mark} | {row['r_tail']:.2f} ohm | {row['current_ma']:.1f} mA | {row['r_opt']:.1f} ohm "
            f"| {row['mim_um']:.2f} um | {row['shunt_ph']:.0f} pH | {row['gain_db']:.1f} dB | {row['op1db_dbm']:.2f} dBm "
            f"| {row['op1db_tt_dbm']:.2f} dBm | {row['vce_v']:.3f} V | {row['pdc_mw']:.1f} mW |"
        )
    return "\n".join(lines)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    current = [row["current_ma"] for row in rows]
    figure, axes = plt.subplots(3, 1, figsize=(4.4, 5.6), sharex=True, dpi=90)
    axes[0].plot(current, [row["op1db_dbm"] for row in rows], "o-")
    axes[0].axhline(5, color="grey", lw=0.8, ls="--")
    axes[0].set_ylabel("OP1dB at slow_hot, dBm")
    axes[1].plot(current, [row["vce_v"] for row in rows], "o-", color="C3")
    axes[1].axhline(1.6, color="grey", lw=0.8, ls="--")
    axes[1].set_ylabel("peak Vce, slow 2.625 V 85 C")
    axes[2].plot(current, [row["pdc_mw"] for row in rows], "o-", color="C2")
    axes[2].set_ylabel("supply at tt, mW")
    axes[2].set_xlabel("output stage current at tt, mA")
    design = next(row["current_ma"] for row in rows if row["scale"] == 1.0)
    for axis in axes:
        axis.axvline(design, color="black", lw=0.6)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Output stage current against swing: OP1dB, peak Vce and supply power.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--png", type=Path, help="also draw the trade into this PNG")
    parser.add_argument("--measure-only", action="store_true", help="read the runs already in build/trade instead of simulating")
    arguments = parser.parse_args()

    points = [point_values(scale) for scale in SCALES]
    folders = [ROOT / "build/trade" / f"x{round(100 * point['scale']):03d}" for point in points]
    for point, folder in zip(points, folders):
        write_point(point, folder)

    jobs = [(folder, figure) for folder in folders for figure in RUNS]
    if arguments.measure_only:
        found = [run_folder(folder / figure) for folder, figure in jobs]
    else:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            found = list(pool.map(lambda job: simulate(*job), jobs))
    runs = {job: run for job, run in zip(jobs, found)}

    rows = [measure_point(point, {figure: runs[(folder, figure)] for figure in RUNS}) for point, folder in zip(points, folders)]
    text = table(rows)
    (ROOT / "build/trade/trade.md").write_text(text + "\n")
    print(text)
    if arguments.png:
        plot(rows, arguments.png)


if __name__ == "__main__":
    main()
