import sys
from dataclasses import dataclass

import numpy as np

from .wrdata import MeasureError, column, read_wrdata, strictly_increasing

LOAD_OHMS = 100.0
POINTS_PER_CYCLE = 32
MIN_SAMPLES_PER_CYCLE = 16  # coarser transient output distorts the fundamental
LEVEL_TOLERANCE_DB = 1e-6
EXPANSION_WARNING_DB = 0.5
BACKOFF_POUT_DBM = 4.0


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


def pae(pout_dbm, pin_dbm, pdc_w):
    """Power-added efficiency in percent."""
    if pdc_w <= 0:
        raise MeasureError(f"supply power is {pdc_w:g} W")
    return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) * 1e-3 / pdc_w


def pae_at(pin_dbm, pout_dbm, pdc_w, target_dbm):
    """PAE where the output first reaches target_dbm, with input power in dB and supply power interpolated between steps."""
    pin_dbm, pout_dbm, pdc_w = (np.asarray(values, float) for values in (pin_dbm, pout_dbm, pdc_w))
    above = np.flatnonzero(pout_dbm >= target_dbm)
    if not above.size:
        raise MeasureError(f"output power stays below {target_dbm:g} dBm (highest {pout_dbm.max():.2f} dBm)")
    step = int(above[0])
    if step == 0:
        raise MeasureError(f"output power is {pout_dbm[0]:.2f} dBm at the first step, at or above {target_dbm:g} dBm")
    fraction = (target_dbm - pout_dbm[step - 1]) / (pout_dbm[step] - pout_dbm[step - 1])
    pin = pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1])
    pdc = pdc_w[step - 1] + fraction * (pdc_w[step] - pdc_w[step - 1])
    return float(pae(target_dbm, pin, pdc))


@dataclass
class Record:
    pin_dbm: np.ndarray  # per step
    pout_dbm: np.ndarray
    phase_deg: np.ndarray  # output phase against the first step
    pdc_w: np.ndarray
    vce_peak_v: np.ndarray  # highest Vce of any HBT within each step
    vce_name: list  # the HBT that reaches it
    found: list
    t: np.ndarray
    vce: dict
    ic: dict  # collector current per emitter, in A
    stages: dict


def read_record(path, f0=60e9, cycles=20):
    """Read a stepped-power transient and reduce it to one set of figures per step."""
    if f0 <= 0 or cycles < 1:
        raise MeasureError(f"need f0 > 0 and cycles >= 1, got f0 = {f0:g} Hz and {cycles} cycles")
    columns = read_wrdata(path)
    t = column(columns, "time", path)
    pin_column = column(columns, "pin_dbm", path)
    vout = column(columns, "vout", path)
    pdc = column(columns, "pdc", path)
    vce = {name: column(columns, name, path) for name in columns if name.startswith("vce_")}
    ic = {name: column(columns, name, path) for name in columns if name.startswith("ic_")}
    stages = {name: column(columns, name, path) for name in columns if name.startswith("istage_")}
    if not strictly_increasing(t):
        raise MeasureError(f"{path}: time does not increase from row to row")
    if not vce:
        raise MeasureError(f"{path}: no vce_ columns to find the collector voltage peak")

    found = steps(t, pin_column, f0, cycles)
    if len(found) < 3:
        raise MeasureError(f"{path}: {len(found)} power steps, need at least 3")
    tone = np.array([fundamental(t, vout, f0, t[step.last], cycles) for step in found])
    if not np.all(np.abs(tone) > 0):
        raise MeasureError(f"{path}: no output tone at {f0 / 1e9:g} GHz in some step")

    # HIGHEST VCE PER STEP
    names = list(vce)
    block = np.array([vce[name] for name in names])
    peak, peak_name = [], []
    for step in found:
        highest = block[:, step.first:step.stop].max(axis=1)
        peak.append(float(highest.max()))
        peak_name.append(names[int(np.argmax(highest))])

    return Record(
        pin_dbm=np.array([step.pin_dbm for step in found]),
        pout_dbm=dbm(np.abs(tone) ** 2 / (2 * LOAD_OHMS)),
        phase_deg=np.degrees(np.unwrap(np.angle(tone) - np.angle(tone[0]))),
        pdc_w=np.array([average(t, pdc, f0, t[step.last], cycles) for step in found]),
        vce_peak_v=np.array(peak),
        vce_name=peak_name,
        found=found,
        t=t,
        vce=vce,
        ic=ic,
        stages=stages,
    )


def crossing(pin_dbm, peak_v, limit_v):
    """Input power at which the per-step peak first reaches limit_v, linear between steps."""
    pin_dbm, peak_v = np.asarray(pin_dbm, float), np.asarray(peak_v, float)
    above = np.flatnonzero(peak_v >= limit_v)
    if not above.size:
        raise MeasureError(f"peak Vce stays below {limit_v:g} V up to {pin_dbm[-1]:g} dBm (highest {peak_v.max():.4g} V)")
    step = int(above[0])
    if step == 0:
        raise MeasureError(f"peak Vce is {peak_v[0]:.4g} V at the first step ({pin_dbm[0]:g} dBm), at or above {limit_v:g} V")
    fraction = (limit_v - peak_v[step - 1]) / (peak_v[step] - peak_v[step - 1])
    return float(pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1])), step


def emitter_currents(record, path):
    """The ic_ columns, one for every HBT that has a vce_ column."""
    if not record.ic:
        raise MeasureError(f"{path}: no ic_ columns to find the collector current peak")
    devices = {name[len("vce_"):] for name in record.vce}
    unmatched = devices.symmetric_difference(name[len("ic_"):] for name in record.ic)
    if unmatched:
        raise MeasureError(f"{path}: the ic_ and vce_ columns name different HBTs ({', '.join(sorted(unmatched))})")
    # Even an off HBT leaks, so a column that is exactly zero throughout was never read.
    for name, values in record.ic.items():
        if not np.any(values):
            raise MeasureError(f"{path}: column {name} is zero throughout, so its current was not read")
    return record.ic


def figures(run_dir, f0=60e9, cycles=20):
    path = run_dir / "compression.dat"
    record = read_record(path, f0, cycles)
    t, found, pin_dbm, pout_dbm, supply = record.t, record.found, record.pin_dbm, record.pout_dbm, record.pdc_w

    # COMPRESSION POINT
    knee = op1db(pin_dbm, pout_dbm)
    gain = pout_dbm - pin_dbm
    if gain[:knee.step].max() > gain[0] + EXPANSION_WARNING_DB:
        print(f"measure: warning: gain expands to {gain[:knee.step].max() - gain[0]:.2f} dB above the first step", file=sys.stderr)
    pdc_knee = supply[knee.step - 1] + knee.fraction * (supply[knee.step] - supply[knee.step - 1])
    if pdc_knee <= 0:
        raise MeasureError(f"{path}: supply power at OP1dB is {pdc_knee:g} W")
    pae_knee = pae(knee.pout_dbm, knee.pin_dbm, pdc_knee)

    # BACKED-OFF EFFICIENCY
    # A record whose output never brackets the level leaves the figure out, so that only the rows
    # that read it fail and the other figures of the run still stand.
    try:
        pae_backoff = pae_at(pin_dbm, pout_dbm, supply, BACKOFF_POUT_DBM)
    except MeasureError as error:
        pae_backoff = None
        print(f"measure: warning: no pae_backoff_pct, {error}", file=sys.stderr)

    # COLLECTOR VOLTAGE UP TO THE KNEE STEP
    stop = found[knee.step].stop
    peaks = {name: float(values[:stop].max()) for name, values in record.vce.items()}
    vce_name = max(peaks, key=peaks.get)
    print(f"measure: vce peak on {vce_name}", file=sys.stderr)
    lows = {name: float(values[:stop].min()) for name, values in record.vce.items()}
    low_name = min(lows, key=lows.get)
    print(f"measure: vce minimum on {low_name}", file=sys.stderr)

    # COLLECTOR CURRENT PER EMITTER UP TO THE KNEE STEP
    currents = emitter_currents(record, path)
    highs = {name: float(values[:stop].max()) for name, values in currents.items()}
    ic_name = max(highs, key=highs.get)
    print(f"measure: ic per emitter peak on {ic_name}", file=sys.stderr)

    result = [
        ("gain_ss_db", float(gain[0])),
        ("op1db_dbm", knee.pout_dbm),
        ("ip1db_dbm", knee.pin_dbm),
        ("psat_dbm", float(pout_dbm.max())),
        ("pae_pct", float(pae_knee)),
        ("vce_peak_v", peaks[vce_name]),
        ("ic_emitter_peak_ma", 1e3 * highs[ic_name]),
        ("vce_min_v", lows[low_name]),
    ]
    if pae_backoff is not None:
        result.append(("pae_backoff_pct", pae_backoff))
    first = found[0]
    for name, values in record.stages.items():
        result.append((f"i_{name[len('istage_'):]}_ma", 1e3 * average(t, values, f0, t[first.last], cycles)))
    return result


def overdrive(run_dir, f0=60e9, cycles=20, limit_v=1.6):
    """Input power at which the highest Vce of any HBT first reaches limit_v, and how far past IP1dB that is."""
    path = run_dir / "compression.dat"
    record = read_record(path, f0, cycles)
    knee = op1db(record.pin_dbm, record.pout_dbm)
    pin_max, step = crossing(record.pin_dbm, record.vce_peak_v, limit_v)
    print(f"measure: {limit_v:g} V first reached on {record.vce_name[step]}", file=sys.stderr)
    return [
        ("pin_max_dbm", pin_max),
        ("past_ip1db_db", pin_max - knee.pin_dbm),
        ("ip1db_dbm", knee.pin_dbm),
        ("op1db_dbm", knee.pout_dbm),
        ("vce_last_v", float(record.vce_peak_v[-1])),
    ]
