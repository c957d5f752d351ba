from pathlib import Path

import numpy as np

SMOOTHNESS = 2.0
ROWS = 25

# name: gain_db, phase_deg, saturated output in peak volts, AM-PM at full saturation in degrees
STAGES = {
    "driver": (2.0, -95.0, 0.8, 6.0),
    "interstage": (7.0, -110.0, 1.4, 8.0),
    "output": (7.0, -80.0, 1.6, 10.0),
}


def table(name, gain_db, phase_deg, saturation, am_pm):
    gain = 10 ** (gain_db / 20)
    drive = np.geomspace(0.01, 3.0, ROWS)  # linear output over saturated output
    compression = -10 / SMOOTHNESS * np.log10(1 + drive ** (2 * SMOOTHNESS))
    phase = am_pm * drive**2 / (1 + drive**2)
    lines = [
        f"# {name} with a Rapp knee, written by rapp_tables.py",
        f"gain_db {gain_db:.4f}",
        f"phase_deg {phase_deg:.2f}",
        "# input_v compression_db phase_deg",
    ]
    lines += [f"{level:.7g} {db:.6f} {deg:.4f}" for level, db, deg in zip(drive * saturation / gain, compression, phase)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    for name, values in STAGES.items():
        (here / f"rapp_{name}.txt").write_text(table(name, *values))
