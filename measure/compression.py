import sys
from dataclasses import dataclass

import numpy as np

from .wrdata import MeasureError, column, read_wrdata, strictly_increasing

LOAD_OHMS = 100.0
POINTS_PER_CYCLE = 32
MIN_SAMPLES_PER_CYCLE = 16  # coarser transient output distorts the fundamental
LEVEL_TOLERANCE_DB = 1e-6
EXPANSION_WARNING_DB = 0.5


@dataclass
class Step:
    pin_dbm: float
    first: int  # first sample on the plateau
    last: int  # last sample on the plateau
    stop: int  # one past the last sample that belongs to the step, edge samples included


@dataclass
class Knee:
    pout_dbm: float
    pin_dbm: float
    step: int  # first step at or below G0 - 1 dB
    fraction: float  # position between step - 1 and step


def window(f0, t_end, cycles, points=POINTS_PER_CYCLE):
    """Uniform time grid over exactly `cycles` carrier cycles ending at t_end."""
    return t_end - cycles / f0 + np.arange(cycles * points) / (points * f0)


def fundamental(t, v, f0, t_end, cycles, points=POINTS_PER_CYCLE):
    """Complex amplitude at f0 over the last `cycles` cycles before t_end."""
    grid = window(f0, t_end, cycles, points)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid))


def average(t, v, f0, t_end, cycles, points=POINTS_PER_CYCLE):
    return float(np.mean(np.interp(window(f0, t_end, cycles, points), t, v)))


def steps(t, pin_dbm, f0, cycles):
    """Split the record into input power plateaus, each long enough for the analysis."""
    period = 1 / f0
    edges = np.flatnonzero(np.abs(np.diff(pin_dbm)) > LEVEL_TOLERANCE_DB) + 1
    found = []
    for first, stop in zip(np.r_[0, edges], np.r_[edges, len(t)]):
        # Runs shorter than a carrier cycle are samples caught on a step edge, so they join the step before.
        if t[stop - 1] - t[first] < period:
            if found:
                found[-1].stop = stop
            continue
        found.append(Step(float(pin_dbm[first]), int(first), int(stop - 1), int(stop)))

    # LENGTH AND ORDER
    for index, step in enumerate(found):
        end = t[found[index + 1].first] if index + 1 < len(found) else t[-1]
        length = (end - t[step.first]) / period
        # Plateau edges are only known to the nearest sample, so a tenth of a cycle is forgiven.
        if length < cycles + 0.9:
            raise MeasureError(f"step at {step.pin_dbm:g} dBm lasts {length:.2f} cycles, need at least {cycles} + 1")
        inside = np.count_nonzero(t[step.first:step.last + 1] >= t[step.last] - cycles * period)
        if inside < MIN_SAMPLES_PER_CYCLE * cycles:
            raise MeasureError(f"step at {step.pin_dbm:g} dBm has {inside / cycles:.1f} samples a cycle, need {MIN_SAMPLES_PER_CYCLE}")
        if index and step.pin_dbm <= found[index - 1].pin_dbm:
            raise MeasureError(f"pin_dbm falls from {found[index - 1].pin_dbm:g} to {step.pin_dbm:g} dBm")
    return found


def op1db(pin_dbm, pout_dbm, drop_db=1.0):
    """Find where the gain first falls drop_db below the first step's gain."""
    pin_dbm, pout_dbm = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    gain = pout_dbm - pin_dbm
    target = gain[0] - drop_db
    below = np.flatnonzero(gain <= target)
    if not below.size:
        raise MeasureError(f"gain never falls {drop_db:g} dB below {gain[0]:.2f} dB (it ends at {gain[-1]:.2f} dB)")

    step = int(below[0])
    fraction = float((target - gain[step - 1]) / (gain[step] - gain[step - 1]))
    return Knee(
        pout_dbm=float(pout_dbm[step - 1] + fraction * (pout_dbm[step] - pout_dbm[step - 1])),
        pin_dbm=float(pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1])),
        step=step,
        fraction=fraction,
    )


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def figures(run_dir, f0=60e9, cycles=20):
    path = run_dir / "compression.dat"
    if f0 <= 0 or cycles < 1:
        raise MeasureError(f"need f0 > 0 and cycles >= 1, got f0 = {f0:g} Hz and {cycles} cycles")
    columns = read_wrdata(path)
    t = column(columns, "time", path)
    pin_column = column(columns, "pin_dbm", path)
    vout = column(columns, "vout", path)
    pdc = column(columns, "pdc", path)
    vce = {name: column(columns, name, path) for name in columns if name.startswith("vce_")}
    stages = {name: column(columns, name, path) for name in columns if name.startswith("istage_")}
    if not strictly_increasing(t):
        raise MeasureError(f"{path}: time does not increase from row to row")
    if not vce:
        raise MeasureError(f"{path}: no vce_ columns to find the collector voltage peak")

    # PER STEP
    found = steps(t, pin_column, f0, cycles)
    if len(found) < 3:
        raise MeasureError(f"{path}: {len(found)} power steps, need at least 3")
    pin_dbm = np.array([step.pin_dbm for step in found])
    pout_dbm = np.array([dbm(abs(fundamental(t, vout, f0, t[step.last], cycles)) ** 2 / (2 * LOAD_OHMS)) for step in found])
    supply = np.array([average(t, pdc, f0, t[step.last], cycles) for step in found])

    # COMPRESSION POINT
    knee = op1db(pin_dbm, pout_dbm)
    gain = pout_dbm - pin_dbm
    if gain[:knee.step].max() > gain[0] + EXPANSION_WARNING_DB:
        print(f"measure: warning: gain expands to {gain[:knee.step].max() - gain[0]:.2f} dB above the first step", file=sys.stderr)
    pdc_knee = supply[knee.step - 1] + knee.fraction * (supply[knee.step] - supply[knee.step - 1])
    if pdc_knee <= 0:
        raise MeasureError(f"{path}: supply power at OP1dB is {pdc_knee:g} W")
    pae = 100 * (10 ** (knee.pout_dbm / 10) - 10 ** (knee.pin_dbm / 10)) * 1e-3 / pdc_knee

    # COLLECTOR VOLTAGE UP TO THE KNEE STEP
    stop = found[knee.step].stop
    peaks = {name: float(values[:stop].max()) for name, values in vce.items()}
    vce_name = max(peaks, key=peaks.get)
    print(f"measure: vce peak on {vce_name}", file=sys.stderr)

    result = [
        ("gain_ss_db", float(gain[0])),
        ("op1db_dbm", knee.pout_dbm),
        ("ip1db_dbm", knee.pin_dbm),
        ("psat_dbm", float(pout_dbm.max())),
        ("pae_pct", float(pae)),
        ("vce_peak_v", peaks[vce_name]),
    ]
    first = found[0]
    for name, values in stages.items():
        result.append((f"i_{name[len('istage_'):]}_ma", 1e3 * average(t, values, f0, t[first.last], cycles)))
    return result
