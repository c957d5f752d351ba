import numpy as np
import pytest

from helpers import FIGURE, run_measure, write_wrdata
from test_compression import make_record

FREQ = np.linspace(1e9, 120e9, 120)
SHORT_PIN = [-20, -10, -5, 0, 3]


def sweep(path, freq=FREQ, skip=None, once=None):
    rng = np.random.default_rng(1)
    columns = [("frequency", freq)]
    for row in range(1, 5):
        for col in range(1, 5):
            name = f"S_{row}_{col}"
            values = 0.1 * (rng.normal(size=len(freq)) + 1j * rng.normal(size=len(freq)))
            if name != skip:
                columns.append((name, values.real if name == once else values))
    write_wrdata(path, columns)


def spoil(path, line, column, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def rename(path, old, new):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


# SPARAMS
SPARAMS_CASES = {
    "missing file": (lambda path: None, "not found"),
    "missing column": (lambda path: sweep(path, skip="S_3_4"), "s_3_4"),
    "real only": (lambda path: sweep(path, once="S_2_1"), "twice"),
    "garbled line": (lambda path: (sweep(path), spoil(path, 40, 5, "1.2e-0x3")), "1.2e-0x3"),
    "not a number": (lambda path: (sweep(path), spoil(path, 7, 3, "nan")), "nan"),
    "short row": (lambda path: (sweep(path), spoil(path, 9, 0, "")), "fields"),
    "one point": (lambda path: sweep(path, freq=FREQ[59:60]), "at least 2"),
    "below 60 ghz": (lambda path: sweep(path, freq=FREQ[:50]), "outside the sweep"),
    "band cut short": (lambda path: sweep(path, freq=FREQ[:62]), "does not cover"),
    "low band cut short": (lambda path: sweep(path, freq=FREQ[4:]), "1 to 45 ghz"),
    "no header": (lambda path: (sweep(path), path.write_text(path.read_text().split("\n", 1)[1])), "vector names"),
}

# COMPRESSION
COMPRESSION_CASES = {
    "missing file": (lambda path: None, "not found"),
    "missing column": (lambda path: (make_record(path, SHORT_PIN), rename(path, "vout", "vdif")), "vout"),
    "no vce columns": (lambda path: (make_record(path, SHORT_PIN), rename(path, "vce_", "vbe_")), "vce_"),
    "garbled line": (lambda path: (make_record(path, SHORT_PIN), spoil(path, 300, 2, "0.1V")), "0.1v"),
    "not a number": (lambda path: (make_record(path, SHORT_PIN), spoil(path, 500, 3, "NaN")), "nan"),
    "short step": (lambda path: make_record(path, SHORT_PIN, [22, 22, 5, 22, 22]), "5.00 cycles"),
    "two steps": (lambda path: make_record(path, SHORT_PIN[:2]), "at least 3"),
    "never compresses": (lambda path: make_record(path, SHORT_PIN, vsat=100.0), "never falls"),
    "falling power": (lambda path: make_record(path, SHORT_PIN[::-1]), "falls from"),
}


def check_failure(result, expected):
    assert result.returncode != 0
    assert expected in result.stderr.lower()
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]


@pytest.mark.parametrize("case", SPARAMS_CASES)
def test_sparams_failure(tmp_path, case):
    build, expected = SPARAMS_CASES[case]
    build(tmp_path / "sparams.dat")
    check_failure(run_measure("sparams", tmp_path), expected)


@pytest.mark.parametrize("case", COMPRESSION_CASES)
def test_compression_failure(tmp_path, case):
    build, expected = COMPRESSION_CASES[case]
    build(tmp_path / "compression.dat")
    check_failure(run_measure("compression", tmp_path, "--f0", "60e9", "--cycles", "20"), expected)


def test_bad_option_fails(tmp_path):
    make_record(tmp_path / "compression.dat", SHORT_PIN)
    result = run_measure("compression", tmp_path, "--cycles", "twenty")
    assert result.returncode != 0 and not result.stdout.strip()
