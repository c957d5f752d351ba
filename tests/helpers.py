import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(\d|\.\d|inf|nan)", re.IGNORECASE)


def write_wrdata(path, columns):
    """Write (name, array) pairs the way ngspice wrdata does, complex arrays as two columns."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        data += parts
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(data)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_measure(*args):
    return subprocess.run(
        [sys.executable, "-m", "measure", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines() if FIGURE.match(line))}
