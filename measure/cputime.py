import re
from pathlib import Path

from .wrdata import MeasureError

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def figures(run_dir, log="run.log"):
    """ngspice's own analysis time, summed over the 'rusage time' lines of the run's log."""
    path = Path(run_dir) / log
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    times = [LINE.match(line.strip()) for line in text.splitlines()]
    times = [float(match.group(1)) for match in times if match]
    if not times:
        raise MeasureError(f"{path}: no 'Total analysis time' line (end the deck with 'rusage time')")
    # The count runs up until a 'reset' clears it, so add each run's last value.
    total = sum(value for value, following in zip(times, times[1:]) if following < value) + times[-1]
    return [("cpu_s", total)]
