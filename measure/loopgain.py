import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wrdata import MeasureError, column, read_wrdata, strictly_increasing

# The phase is unwrapped from the lowest frequency up to the crossing, so neighbouring points
# must lie closer than this in phase for the unwrapping to be unambiguous.
MAX_PHASE_STEP_DEG = 90


@dataclass
class Crossing:
    f_hz: float
    phase_deg: float

    @property
    def margin_deg(self):
        return 180 + self.phase_deg


def return_ratio(v_driver, v_load, i_driver, injected=1.0):
    """Return ratio T at a break, from Tian's two injections (Middlebrook's double injection).

    The break lies between a driver side and a load side. The series voltage source is driven in the
    first run with the current source open, and the shunt current source, `injected` amperes into the
    load side, in the second run with the voltage source at zero.
    v_driver, v_load: voltages on both sides of the series source in the voltage run.
    i_driver: current through the series source into the driver side in the current run.
    A negative feedback loop has T near a positive real number at low frequency.
    """
    v_driver, v_load, i_driver = (np.asarray(x, dtype=complex) for x in (v_driver, v_load, i_driver))
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -v_driver / v_load
        t_current = i_driver / (injected - i_driver)
        return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def crossings(freq, t):
    """Every descending crossing of |T| = 1, interpolated in log |T| and log f.

    The phase is unwrapped from the lowest frequency, where it must lie within 90 degrees of zero
    (a negative feedback loop), and is interpolated linearly in log f.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or t.shape != freq.shape:
        raise MeasureError(f"{freq.size} frequencies but {t.size} loop gain values")
    if freq.size < 2:
        raise MeasureError(f"{freq.size} frequency points, need at least 2")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(t)):
        raise MeasureError("the frequency or the loop gain holds a value that is not finite")
    if freq[0] <= 0 or not strictly_increasing(freq):
        raise MeasureError("the frequencies must be positive and strictly increasing")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasureError(f"the loop gain is zero at {freq[np.argmax(magnitude == 0)]:.4g} Hz")

    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"the loop gain's phase is {phase[0]:.1f} deg at {freq[0]:.4g} Hz, not a negative feedback loop there"
        )

    x = np.log(freq)
    y = np.log(magnitude)
    found = []
    for k in np.flatnonzero((y[:-1] >= 0) & (y[1:] < 0)):
        steps = np.abs(np.diff(phase[: k + 2]))
        if steps.max(initial=0) > MAX_PHASE_STEP_DEG:
            worst = int(np.argmax(steps))
            raise MeasureError(
                f"the phase steps by {steps[worst]:.0f} deg from {freq[worst]:.4g} to {freq[worst + 1]:.4g} Hz, "
                f"too coarse a sweep to unwrap it"
            )
        fraction = y[k] / (y[k] - y[k + 1])
        f_hz = math.exp(x[k] + fraction * (x[k + 1] - x[k]))
        found.append(Crossing(f_hz, phase[k] + fraction * (phase[k + 1] - phase[k])))
    return found


def phase_margin(freq, t):
    """Figures of a loop gain T(f). The margin is taken at the first descending crossing of |T| = 1."""
    freq = np.asarray(freq, dtype=float)
    found = crossings(freq, t)
    magnitude = np.abs(np.asarray(t, dtype=complex))
    if not found:
        if magnitude[-1] >= 1:
            raise MeasureError(f"|T| stays at or above 1 up to {freq[-1]:.4g} Hz, the last point of the sweep")
        raise MeasureError(f"|T| never falls through 1 (highest {20 * math.log10(magnitude.max()):.1f} dB)")
    first = found[0]
    return [
        ("phase_margin_deg", first.margin_deg),
        ("unity_mhz", first.f_hz / 1e6),
        ("loop_gain_db", 20 * math.log10(magnitude[0])),
        ("crossings", len(found)),
        ("phase_margin_min_deg", min(crossing.margin_deg for crossing in found)),
    ]


def read_run(path, wanted):
    """Frequency and the complex columns of one injection run written by wrdata."""
    path = Path(path)
    columns = read_wrdata(path)
    freq = column(columns, "frequency", path)
    return freq, [column(columns, name, path, complex) for name in wanted]


def figures(run_dir):
    """Loop gain figures from RUN_DIR/voltage.dat and RUN_DIR/current.dat (columns vp, vq, ip)."""
    run_dir = Path(run_dir)
    freq, (v_driver, v_load) = read_run(run_dir / "voltage.dat", ["vp", "vq"])
    freq_current, (i_driver,) = read_run(run_dir / "current.dat", ["ip"])
    if freq.shape != freq_current.shape or not np.allclose(freq, freq_current, rtol=1e-9, atol=0):
        raise MeasureError(f"{run_dir}: voltage.dat and current.dat hold different frequencies")
    return phase_margin(freq, return_ratio(v_driver, v_load, i_driver))
