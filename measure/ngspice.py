import os
import re
import shutil
import subprocess
from pathlib import Path

from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def run_deck(folder, deck, header, netlist, extra=None):
    """Run a deck with signoff's model header and netlist put after its title; return the log text."""
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}", *body[1:]]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode}), see run.log")
    return text
