from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of column name to array."""
    path = Path(path)
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    names = [name.lower() for name in lines[0][1]]
    if is_number(names[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames in the deck)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # ROWS
    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            column = next(index for index, field in enumerate(fields) if not is_number(field))
            raise MeasureError(f"{path}:{number}: cannot read '{fields[column]}' in column {names[column]}") from None
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{rows[row][0]}: column {names[column]} is {rows[row][1][column]}")

    # COLUMNS
    columns = {}
    for name in dict.fromkeys(names):
        index = [position for position, other in enumerate(names) if other == name]
        if len(index) == 1:
            columns[name] = data[:, index[0]]
        elif len(index) == 2:
            columns[name] = data[:, index[0]] + 1j * data[:, index[1]]
        else:
            raise MeasureError(f"{path}: vector {name} appears {len(index)} times in the header")
    return columns


def column(columns, name, path, kind=float):
    """Return one named column, checking that it is real or complex as expected."""
    name = name.lower()
    if name not in columns:
        raise MeasureError(f"{path}: column {name} is missing")
    values = columns[name]
    if np.iscomplexobj(values) != (kind is complex):
        count = "twice (real and imaginary)" if kind is complex else "once"
        raise MeasureError(f"{path}: column {name} should appear {count} in the header")
    return values


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def strictly_increasing(values):
    return len(values) < 2 or bool(np.all(np.diff(values) > 0))
