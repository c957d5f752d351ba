from pathlib import Path

import numpy as np

from .wrdata import MeasureError, column, read_wrdata, strictly_increasing

BAND = 0.05
AGREEMENT = 0.01
HOLD = 3
ENABLE = "v(enable)"
PREFIX = "istage_"


def figures(run_dir, band=BAND, agreement=AGREEMENT):
    """Time from enable's rising edge until every stage current stays within band of its final value."""
    record_path = Path(run_dir) / "enable_on.dat"
    final_path = Path(run_dir) / "enable_final.dat"
    record = read_wrdata(record_path)
    final = read_wrdata(final_path)

    time = column(record, "time", record_path)
    if len(time) < 3:
        raise MeasureError(f"{record_path}: {len(time)} samples, too few for a transient")
    if not strictly_increasing(time):
        raise MeasureError(f"{record_path}: time does not rise")
    edge = rising_edge(time, column(record, ENABLE, record_path), record_path)

    stages = [name for name in record if name.startswith(PREFIX)]
    if not stages:
        raise MeasureError(f"{record_path}: no {PREFIX}* column")
    result, offsets = [], []
    for name in stages:
        target = column(final, name, final_path)
        if len(target) != 1:
            raise MeasureError(f"{final_path}: {len(target)} rows, an operating point has one")
        target = target[0]
        if target <= 0:
            raise MeasureError(f"{final_path}: {name} is {target:g} A, a stage that is on draws current")
        current = column(record, name, record_path)
        before = current[time < edge]
        if len(before) < 2:
            raise MeasureError(f"{record_path}: {len(before)} samples before enable rises, too few to show the off state")
        if np.ptp(before) > agreement * target:
            raise MeasureError(
                f"{record_path}: {name} moves by {1e3*np.ptp(before):.3g} mA before enable rises, "
                "so the record does not start in a settled off state"
            )
        offset = abs(current[-1] - target) / target
        if offset > agreement:
            raise MeasureError(
                f"{record_path}: {name} ends {100*offset:.3g}% from its operating point, more than {100*agreement:g}%, "
                "so the record is not settled or the operating point is another state"
            )
        settled = settle_time(time, current, target, band, name, record_path)
        if settled <= edge:
            raise MeasureError(f"{record_path}: {name} is within {100*band:g}% before enable rises")
        if time[-1] - settled < HOLD * (settled - edge):
            raise MeasureError(
                f"{record_path}: {name} settles {1e9*(settled - edge):.4g} ns after the edge, and the record "
                f"must run {HOLD} times as long again to show that it stays there"
            )
        result.append((f"turn_on_{name[len(PREFIX):]}_ns", 1e9 * (settled - edge)))
        offsets.append(offset)

    return [
        ("turn_on_ns", max(value for _, value in result)),
        *result,
        ("enable_edge_ns", 1e9 * edge),
        ("end_offset_pct", 100 * max(offsets)),
    ]


def rising_edge(time, enable, path):
    """Time at which enable crosses half its swing, which must be one rising crossing."""
    low, high = enable[0], enable[-1]
    if high - low <= 0:
        raise MeasureError(f"{path}: enable goes from {low:g} to {high:g} V, it must rise")
    above = enable > 0.5 * (low + high)
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise MeasureError(f"{path}: enable crosses half its swing {len(changes)} times, a single rising edge crosses it once")
    return crossing(time, enable - 0.5 * (low + high), changes[0])


def settle_time(time, current, target, band, name, path):
    """Time after which the current stays within band of target, interpolated linearly."""
    excess = np.abs(current - target) - band * target
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        raise MeasureError(f"{path}: {name} never leaves {100*band:g}% of its final value, so enable does not switch it")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"{path}: {name} is more than {100*band:g}% from its final value at the end of the record")
    return crossing(time, excess, last)


def crossing(time, values, index):
    """Zero crossing of values between samples index and index + 1."""
    share = values[index] / (values[index] - values[index + 1])
    return time[index] + share * (time[index + 1] - time[index])
