"""Command line for benches: ring frequency from a wrdata file, degrees from codes.

    korro freq OUT.txt --lo 0.6 --hi 1.2 [--column 1] [--edge rise] [--periods N]
    korro degrees --trim CODE20 CODE60 CODE [CODE ...] [--f-ref 4e6]

Prints one number a line.  Any bad input prints ``korro: error: ...`` on
stderr and exits with status 1, so a bench that cannot measure fails.
"""

import argparse
import sys

from .fit import FitError, code_to_degrees, trim_from_codes
from .waveform import WaveformError, frequency, read_wrdata


def _parser():
    p = argparse.ArgumentParser(prog="korro", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("freq", help="ring frequency in Hz from an ngspice wrdata file")
    f.add_argument("path")
    f.add_argument("--lo", type=float, required=True, help="comparator low threshold, V")
    f.add_argument("--hi", type=float, required=True, help="comparator high threshold, V")
    f.add_argument("--column", type=int, default=1, help="2k+1 for vector k (default 1)")
    f.add_argument("--edge", choices=("rise", "fall"), default="rise")
    f.add_argument("--periods", type=int, default=None, help="exact number of periods to use")
    d = sub.add_parser("degrees", help="degrees C from controller codes after a 20/60 C trim")
    d.add_argument("--trim", type=int, nargs=2, required=True, metavar=("CODE20", "CODE60"))
    d.add_argument("--f-ref", type=float, default=4e6, help="reference clock, Hz")
    d.add_argument("codes", type=int, nargs="+")
    return p


def main(argv=None):
    """Run the command line; returns the exit status."""
    args = _parser().parse_args(argv)
    try:
        if args.cmd == "freq":
            t, v = read_wrdata(args.path, args.column)
            print(f"{frequency(t, v, args.lo, args.hi, args.edge, args.periods):.9g}")
        else:
            a_T, b_T = trim_from_codes(*args.trim, f_ref_hz=args.f_ref)
            for code in args.codes:
                print(f"{code_to_degrees(code, a_T, b_T, args.f_ref):.4f}")
    except (WaveformError, FitError) as err:
        print(f"korro: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
