import sys

import numpy as np

from .wrdata import MeasureError, column, read_wrdata, strictly_increasing

CENTER_HZ = 60e9
BAND_HZ = (57e9, 64e9)
LOW_BAND_HZ = (1e9, 45e9)
ISOLATED = 1e-30  # |S12 S21| below this leaves k undefined

# MIXED-MODE PROJECTIONS (PORTS INP, INN, OUTP, OUTN)
DIFFERENTIAL = np.array([[1, -1, 0, 0], [0, 0, 1, -1]]) / np.sqrt(2)
COMMON = np.array([[1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def load(path):
    """Read a four-port sweep and return (freq, s4) sorted by frequency."""
    columns = read_wrdata(path)
    freq = column(columns, "frequency", path)
    s4 = np.empty((len(freq), 4, 4), complex)
    for row in range(4):
        for col in range(4):
            s4[:, row, col] = column(columns, f"S_{row + 1}_{col + 1}", path, kind=complex)

    order = np.argsort(freq, kind="stable")
    freq, s4 = freq[order], s4[order]
    if len(freq) < 2:
        raise MeasureError(f"{path}: {len(freq)} frequency point, need at least 2")
    if not strictly_increasing(freq):
        raise MeasureError(f"{path}: frequency {freq[np.argmin(np.diff(freq))] / 1e9:g} GHz appears twice")
    return freq, s4


def mixed_mode(s4):
    """Split single-ended four-ports [nf, 4, 4] into (sdd, scc) two-ports."""
    return DIFFERENTIAL @ s4 @ DIFFERENTIAL.T, COMMON @ s4 @ COMMON.T


def rollett(s2):
    """Return (k, |delta|) per frequency, with k = inf where the two-port is isolated."""
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2

    k = np.full(len(loop), np.inf)
    coupled = loop >= ISOLATED
    k[coupled] = numerator[coupled] / (2 * loop[coupled])
    return k, np.abs(delta)


def worst(freq, values, pick="min"):
    """Return (value, freq) of the lowest or highest finite value."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    freq, values = np.asarray(freq, float), np.asarray(values, float)
    usable = np.flatnonzero(np.isfinite(values))
    if not usable.size:
        raise MeasureError("no finite value to pick from")
    choose = np.argmin if pick == "min" else np.argmax
    index = usable[choose(values[usable])]
    return float(values[index]), float(freq[index])


def at_frequency(freq, values, target):
    """Interpolate a complex trace linearly at one frequency inside the sweep."""
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target / 1e9:g} GHz lies outside the sweep ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    return np.interp(target, freq, values.real) + 1j * np.interp(target, freq, values.imag)


def flatness_db(freq, s21_db, band=BAND_HZ):
    """Peak over the whole sweep less the lowest point inside the band."""
    freq, s21_db = np.asarray(freq, float), np.asarray(s21_db, float)
    inside = covered(freq, band)
    return float(s21_db.max() - s21_db[inside].min())


def covered(freq, span):
    """Mask of the points inside span, which the sweep must cover with at least 2 points."""
    # A linear sweep can land a hair off the edges, so the edges get a relative margin.
    margin = 1e-9 * span[1]
    inside = (freq >= span[0] - margin) & (freq <= span[1] + margin)
    if freq.min() > span[0] + margin or freq.max() < span[1] - margin or inside.sum() < 2:
        raise MeasureError(f"sweep does not cover {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz with at least 2 points")
    return inside


def low_band_margin_db(freq, s21_db, band=BAND_HZ, low_band=LOW_BAND_HZ):
    """Lowest S21 inside the band less the highest S21 in the low band."""
    freq, s21_db = np.asarray(freq, float), np.asarray(s21_db, float)
    if freq.shape != s21_db.shape:
        raise MeasureError(f"{freq.size} frequencies against {s21_db.size} gains")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(s21_db)):
        raise MeasureError("S21 or frequency holds a value that is not finite")
    inside, low = covered(freq, band), covered(freq, low_band)
    return float(s21_db[inside].min() - s21_db[low].max())


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def phase_deg(value):
    """Angle of a complex value in degrees, from -180 to 180."""
    return float(np.degrees(np.angle(value)))


def figures(run_dir):
    freq, s4 = load(run_dir / "sparams.dat")
    sdd, scc = mixed_mode(s4)
    s21_db = db(sdd[:, 1, 0])
    s21_center = at_frequency(freq, sdd[:, 1, 0], CENTER_HZ)

    # STABILITY, BOTH MODES
    k_dd, delta_dd = rollett(sdd)
    k_cc, delta_cc = rollett(scc)
    both = np.concatenate([freq, freq])
    try:
        k_min, k_min_hz = worst(both, np.concatenate([k_dd, k_cc]), "min")
    except MeasureError:
        raise MeasureError(f"|S12 S21| is below {ISOLATED:g} at every point of both modes, k is undefined") from None
    delta_max, delta_max_hz = worst(both, np.concatenate([delta_dd, delta_cc]), "max")

    # Common mode alone, for the loop through the supply feeds; a perfectly isolated common mode has no k.
    common = []
    if np.isfinite(k_cc).any():
        common = [("k_cm_min", worst(freq, k_cc, "min")[0])]
    else:
        print("measure: common mode is isolated at every point, no k_cm_min", file=sys.stderr)

    return [
        ("s21_db", float(db(s21_center))),
        ("s21_phase_deg", phase_deg(s21_center)),
        ("s11_db", float(db(at_frequency(freq, sdd[:, 0, 0], CENTER_HZ)))),
        ("flatness_db", flatness_db(freq, s21_db)),
        ("low_band_margin_db", low_band_margin_db(freq, s21_db)),
        ("s21_peak_ghz", float(freq[np.argmax(s21_db)] / 1e9)),
        ("k_min", k_min),
        ("k_min_ghz", k_min_hz / 1e9),
        ("delta_max", delta_max),
        ("delta_max_ghz", delta_max_hz / 1e9),
    ] + common
