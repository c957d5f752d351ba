import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import cputime, figures, loopgain, ngspice  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CELL = "bias"
FOLLOWER = "xqfollow"
FOLLOWER_MODEL = "npn13g2"  # nodes c b e bn
EMITTER = 2
LOAD_NET = "vb3"
DRIVER_NODE = "bias_loop_e"  # the follower's emitter, cut from vb3
LOAD_NODE = "bias_loop_b"  # vb3, through a 0 V source
DECK = ROOT / "benches/bias_loop.sp"
FIGURE = re.compile(r"^(iref_v|vb3_v|follower_ma)\s*=\s*(\S+)\s*$")
MIN_FOLLOWER_MA = 0.01  # a follower carrying less is off, and the loop is not live


class BenchError(Exception):
    pass


def logical_lines(lines):
    """Group physical lines into SPICE lines: each '+' line continues the one before."""
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def tokens_of(lines, group):
    text = " ".join(lines[number].lstrip("+") for number in group)
    return text.split()


def break_loop(text):
    """Copy of the netlist with the follower's emitter on DRIVER_NODE and vb3 tied to LOAD_NODE.

    The loop is broken at the follower's emitter, a low-impedance point. Everything else on vb3
    stays there, and only XQFOLLOW and vb3 are relied on, so a retrim of the bias does not matter.
    """
    lines = text.splitlines()
    used = {token.lower() for token in re.split(r"[\s=(),]+", text) if token}
    taken = [name for name in (DRIVER_NODE, LOAD_NODE) if name in used]
    if taken:
        raise BenchError(f"the netlist already uses {', '.join(taken)}, the names of the break")

    inside, ends, follower = False, None, []
    for group in logical_lines(lines):
        words = tokens_of(lines, group)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            if ends is not None or inside:
                raise BenchError(f"the netlist defines .subckt {CELL} twice")
            inside = True
            if LOAD_NET not in [word.lower() for word in words[2:]]:
                raise BenchError(f".subckt {CELL} has no port {LOAD_NET}")
        elif inside and head == ".subckt":
            raise BenchError(f"a .subckt inside .subckt {CELL}; expected a flat extracted netlist")
        elif inside and head == ".ends":
            inside, ends = False, group[0]
        elif inside and head == FOLLOWER:
            follower.append((group, words))
    if ends is None:
        raise BenchError(f"no complete .subckt {CELL} in the netlist")
    if len(follower) != 1:
        raise BenchError(f"{len(follower)} instances named {FOLLOWER.upper()} in .subckt {CELL}, expected one")

    group, words = follower[0]
    positional = [word for word in words[1:] if "=" not in word]
    nodes, model = positional[:-1], positional[-1].lower()
    if model != FOLLOWER_MODEL or len(nodes) != 4:
        raise BenchError(f"{FOLLOWER.upper()} is '{' '.join(words)}', expected {FOLLOWER_MODEL} with nodes c b e bn")
    if nodes[EMITTER].lower() != LOAD_NET:
        raise BenchError(f"{FOLLOWER.upper()}'s emitter is on {nodes[EMITTER]}, not {LOAD_NET}")
    nodes[EMITTER] = DRIVER_NODE
    parameters = [word for word in words[1:] if "=" in word]
    rewritten = " ".join([words[0], *nodes, positional[-1], *parameters])

    out = []
    for number, line in enumerate(lines):
        if number == group[0]:
            out.append(f"* the follower's emitter, cut from {LOAD_NET} for the loop-gain injections")
            out.append(rewritten)
        elif number in group:
            continue
        elif number == ends:
            out.append(f"vbias_loop_link {LOAD_NET} {LOAD_NODE} dc 0")
            out.append(line)
        else:
            out.append(line)
    return "\n".join([f".global {DRIVER_NODE} {LOAD_NODE}", *out]) + "\n"


def check_includes(body):
    """The break's node names must be free in every file the deck includes, since they are global."""
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1])
            try:
                text = path.read_text().lower()
            except OSError as error:
                raise BenchError(f"cannot read {path}: {error}") from None
            for name in (DRIVER_NODE, LOAD_NODE):
                if re.search(rf"(?<![\w.]){name}(?![\w])", text):
                    raise BenchError(f"{path} already uses {name}, a name of the break")


def run(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias_loop.spice").write_text(break_loop(Path(netlist).read_text()))
    check_includes(DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()[1:])
    text = ngspice.run_deck(folder, DECK, header, folder / "bias_loop.spice")

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ("iref_v", "vb3_v", "follower_ma") if name not in found]
    if missing:
        raise BenchError(f"{folder / 'run.log'}: no operating point value for {', '.join(missing)}")
    if not found["follower_ma"] > MIN_FOLLOWER_MA:
        raise BenchError(f"the follower carries {found['follower_ma']:.4g} mA at the operating point, the loop is off")
    return [(name, found[name]) for name in ("iref_v", "vb3_v", "follower_ma")]


def environment_path(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set; signoff runs this bench")
    return Path(os.environ[name])


def main():
    folder = environment_path("SIGNOFF_DIR")
    operating_point = run(folder, environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"))
    figures.emit([*loopgain.figures(folder), *operating_point, *cputime.figures(folder)])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"bias_loop bench: error: {error}", file=sys.stderr)
        sys.exit(1)
