import argparse
import sys
from pathlib import Path

from . import compression, cputime, figures, loopgain, sparams, spectrum, turnon
from .wrdata import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="Figures from Hawtern bench data.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    sweep = kinds.add_parser("sparams", help="four-port S-parameters in RUN_DIR/sparams.dat")
    sweep.add_argument("run_dir", type=Path)
    tone = kinds.add_parser("compression", help="stepped-power transient in RUN_DIR/compression.dat")
    tone.add_argument("run_dir", type=Path)
    tone.add_argument("--f0", type=float, default=60e9, help="carrier frequency in Hz (default 60e9)")
    tone.add_argument("--cycles", type=int, default=20, help="carrier cycles analysed per step (default 20)")
    drive = kinds.add_parser("overdrive", help="stepped-power transient past OP1dB in RUN_DIR/compression.dat")
    drive.add_argument("run_dir", type=Path)
    drive.add_argument("--f0", type=float, default=60e9, help="carrier frequency in Hz (default 60e9)")
    drive.add_argument("--cycles", type=int, default=20, help="carrier cycles analysed per step (default 20)")
    drive.add_argument("--limit", type=float, default=1.6, help="collector-emitter limit in V (default 1.6)")
    loop = kinds.add_parser("loopgain", help="Tian's two injection runs in RUN_DIR/voltage.dat and RUN_DIR/current.dat")
    loop.add_argument("run_dir", type=Path)
    settle = kinds.add_parser("turnon", help="enable's rising edge in RUN_DIR/enable_on.dat against RUN_DIR/enable_final.dat")
    settle.add_argument("run_dir", type=Path)
    clock = kinds.add_parser("cputime", help="ngspice analysis time in RUN_DIR/run.log")
    clock.add_argument("run_dir", type=Path)
    tones = kinds.add_parser("twotone", help="two-tone record of the model testbench")
    tones.add_argument("file", type=Path)
    channels = kinds.add_parser("regrowth", help="BPSK record of the model testbench")
    channels.add_argument("file", type=Path)
    channels.add_argument("--main-edge", type=float, default=spectrum.MAIN_EDGE_HZ, help="main channel edge in Hz (default 1.25e9)")
    channels.add_argument("--adjacent-edge", type=float, default=spectrum.ADJACENT_EDGE_HZ, help="outer edge of each adjacent channel in Hz (default 3.75e9)")
    args = parser.parse_args(argv)

    try:
        if args.kind == "sparams":
            result = sparams.figures(args.run_dir)
        elif args.kind == "overdrive":
            result = compression.overdrive(args.run_dir, args.f0, args.cycles, args.limit)
        elif args.kind == "loopgain":
            result = loopgain.figures(args.run_dir)
        elif args.kind == "turnon":
            result = turnon.figures(args.run_dir)
        elif args.kind == "cputime":
            result = cputime.figures(args.run_dir)
        elif args.kind == "twotone":
            result = spectrum.two_tone(args.file)
        elif args.kind == "regrowth":
            result = spectrum.regrowth(args.file, args.main_edge, args.adjacent_edge)
        else:
            result = compression.figures(args.run_dir, args.f0, args.cycles)
        figures.emit(result)
    except MeasureError as error:
        print(f"measure {args.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
