from pathlib import Path

import numpy as np

from .wrdata import MeasureError, is_number, read_text

SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
COLUMNS = ("time_s", "in_i", "in_q", "out_i", "out_q")
MAIN_EDGE_HZ = 1.25e9  # 2 Gb/s raised cosine with roll-off 0.25
ADJACENT_EDGE_HZ = 3.75e9  # one channel spacing of 2.5 GHz beyond the main edge
WHOLE_TOLERANCE = 1e-6  # how far a count of periods may sit from a whole number
REPEAT_TOLERANCE = 1e-6  # of the largest sample, between one period and the next
IM3_FLOOR_DBC = -150.0  # products below this are rounding noise of the record


def read_envelope(path):
    """Read a model record into (header, columns): '# key number' lines and rows of COLUMNS."""
    path = Path(path)
    text = read_text(path)

    header, rows = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            words = line.lstrip()[1:].split()
            if len(words) == 2 and words[0].isidentifier() and is_number(words[1]) and np.isfinite(float(words[1])):
                if words[0] in header:
                    raise MeasureError(f"{path}:{number}: {words[0]} given twice")
                header[words[0]] = float(words[1])
            continue
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, need {len(COLUMNS)} ({' '.join(COLUMNS)})")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            field = next(field for field in fields if not is_number(field))
            raise MeasureError(f"{path}:{number}: cannot read '{field}'") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: {line.strip()} is not finite")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if header.get("sample_rate_hz", 0) <= 0:
        raise MeasureError(f"{path}: no positive '# sample_rate_hz' line")
    data = np.array(rows)
    rate = header["sample_rate_hz"]
    offset = data[:, 0] - data[0, 0] - np.arange(len(data)) / rate
    if np.max(np.abs(offset)) * rate > 1e-3:
        row = int(np.argmax(np.abs(offset)))
        raise MeasureError(f"{path}: time_s of row {row + 1} is off the {rate:g} Hz sample grid")
    return header, {name: data[:, index] for index, name in enumerate(COLUMNS)}


def require(header, name, path):
    if header.get(name, 0) <= 0:
        raise MeasureError(f"{path}: no positive '# {name}' line")
    return header[name]


def whole(count, what, path):
    """Return count as an int, failing unless it is a whole number of at least 1."""
    if abs(count - round(count)) > WHOLE_TOLERANCE * max(1.0, count) or round(count) < 1:
        raise MeasureError(f"{path}: the record holds {count:.6g} {what}, not a whole number")
    return int(round(count))


def spectrum(envelope):
    """Power of each DFT bin as a fraction of |peak|^2, so a tone of peak A gives A^2 in its bin."""
    return np.abs(np.fft.fft(envelope) / len(envelope)) ** 2


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts, float) / 1e-3)


# TWO TONES
def two_tone(path):
    """OIP3 from two equal tones at +-spacing/2, taken per side from the tone and its neighbouring IM3."""
    header, columns = read_envelope(path)
    rate = header["sample_rate_hz"]
    spacing = require(header, "spacing_hz", path)
    samples = len(columns["time_s"])
    tone_bin = whole(samples / rate * spacing / 2, "periods of the tones", path)
    if 3 * tone_bin >= samples / 2:
        raise MeasureError(f"{path}: {rate:g} Hz sampling does not reach the third-order products at {1.5 * spacing:g} Hz")

    output = spectrum(columns["out_i"] + 1j * columns["out_q"])
    source = spectrum(columns["in_i"] + 1j * columns["in_q"])
    lower, upper = output[-tone_bin], output[tone_bin]
    im3_lower, im3_upper = output[-3 * tone_bin], output[3 * tone_bin]
    if lower + upper < 0.5 * output.sum():
        raise MeasureError(f"{path}: the tones at +-{spacing / 2:g} Hz hold only {100 * (lower + upper) / output.sum():.3g}% of the output power")
    for name, tone, product in (("lower", lower, im3_lower), ("upper", upper, im3_upper)):
        if product == 0 or 10 * np.log10(product / tone) < IM3_FLOOR_DBC:
            raise MeasureError(f"{path}: no {name} third-order product above {IM3_FLOOR_DBC:g} dBc")

    tone_lower_dbm, tone_upper_dbm = dbm(lower / (2 * LOAD_OHMS)), dbm(upper / (2 * LOAD_OHMS))
    im3_lower_dbm, im3_upper_dbm = dbm(im3_lower / (2 * LOAD_OHMS)), dbm(im3_upper / (2 * LOAD_OHMS))
    oip3_lower = tone_lower_dbm + (tone_lower_dbm - im3_lower_dbm) / 2
    oip3_upper = tone_upper_dbm + (tone_upper_dbm - im3_upper_dbm) / 2
    tone_in_dbm = dbm((source[-tone_bin] + source[tone_bin]) / 2 / (8 * SOURCE_OHMS))
    return [
        ("oip3_dbm", float(min(oip3_lower, oip3_upper))),
        ("oip3_lower_dbm", float(oip3_lower)),
        ("oip3_upper_dbm", float(oip3_upper)),
        ("tone_in_dbm", float(tone_in_dbm)),
        ("tone_lower_dbm", float(tone_lower_dbm)),
        ("tone_upper_dbm", float(tone_upper_dbm)),
        ("im3_lower_dbm", float(im3_lower_dbm)),
        ("im3_upper_dbm", float(im3_upper_dbm)),
    ]


# SPECTRAL REGROWTH
def channels(envelope, rate, main_edge=MAIN_EDGE_HZ, adjacent_edge=ADJACENT_EDGE_HZ):
    """Return (main, lower, upper) channel powers in |peak|^2 units over a periodic record."""
    power = spectrum(envelope)
    freq = np.fft.fftfreq(len(envelope), 1 / rate)
    slack = 1e-9 * rate / len(envelope)  # bins that sit on an edge go with the inner channel
    main = power[np.abs(freq) <= main_edge + slack].sum()
    upper = power[(freq > main_edge + slack) & (freq <= adjacent_edge + slack)].sum()
    lower = power[(freq < -main_edge - slack) & (freq >= -adjacent_edge - slack)].sum()
    return main, lower, upper


def regrowth(path, main_edge=MAIN_EDGE_HZ, adjacent_edge=ADJACENT_EDGE_HZ):
    """Adjacent-channel power of the worse side relative to the main channel, at the output and at the input."""
    if not 0 < main_edge < adjacent_edge:
        raise MeasureError(f"need 0 < main edge < adjacent edge, got {main_edge:g} and {adjacent_edge:g} Hz")
    header, columns = read_envelope(path)
    rate = header["sample_rate_hz"]
    bit_rate = require(header, "bit_rate_hz", path)
    period_bits = require(header, "period_bits", path)
    samples = len(columns["time_s"])
    periods = whole(samples / rate * bit_rate / period_bits, "PRBS periods", path)
    if rate / 2 <= adjacent_edge:
        raise MeasureError(f"{path}: {rate:g} Hz sampling does not reach the adjacent channel edge at {adjacent_edge:g} Hz")

    envelopes = {
        "input": columns["in_i"] + 1j * columns["in_q"],
        "output": columns["out_i"] + 1j * columns["out_q"],
    }
    period = samples // periods
    for name, envelope in envelopes.items():
        if periods > 1 and np.max(np.abs(envelope[period:] - envelope[:-period])) > REPEAT_TOLERANCE * np.max(np.abs(envelope)):
            raise MeasureError(f"{path}: the {name} does not repeat every {period_bits:g} bits")

    figures = {}
    for name, envelope in envelopes.items():
        main, lower, upper = channels(envelope, rate, main_edge, adjacent_edge)
        if main == 0 or lower == 0 or upper == 0:
            raise MeasureError(f"{path}: the {name} has no power in a channel (main {main:g}, lower {lower:g}, upper {upper:g})")
        figures[name] = (main, 10 * np.log10(lower / main), 10 * np.log10(upper / main))

    main, lower_dbc, upper_dbc = figures["output"]
    return [
        ("regrowth_dbc", float(max(lower_dbc, upper_dbc))),
        ("regrowth_lower_dbc", float(lower_dbc)),
        ("regrowth_upper_dbc", float(upper_dbc)),
        ("regrowth_input_dbc", float(max(figures["input"][1:]))),
        ("channel_dbm", float(dbm(main / (2 * LOAD_OHMS)))),
    ]
