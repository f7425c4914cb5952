# ----------------------------------------------------------------------
# cx.py   forward and reverse counts to C_X
# ----------------------------------------------------------------------

import argparse
import sys

from .coupling import NetlistError, value
from .ratio import K, MODES, ratio_from_counts, two_mode_from_counts

COUNT_MAX = 32767

# printed unit of C_X in each mode
UNITS = {"ff": ("ff", 1e15), "pf": ("pf", 1e12)}


class InputError(ValueError):
    """Counts or a capacitance that cannot give C_X."""


def count(text, name):
    """A 15-bit count, at least 1."""
    try:
        number = int(text, 0)
    except ValueError:
        raise InputError(f"{name} must be a whole number, not {text!r}") from None
    if not 1 <= number <= COUNT_MAX:
        raise InputError(f"{name} must lie from 1 to {COUNT_MAX}, not {number}")
    return number


def capacitance(text):
    """C_O in farads, plain or with a SPICE scale (200f, 200e-15)."""
    try:
        farads = value(text.strip())
    except NetlistError:
        raise InputError(f"C_O {text!r} is not a capacitance") from None
    if not 1e-15 <= farads <= 1e-9:
        raise InputError(f"C_O {text!r} lies outside 1 fF to 1 nF")
    return farads


def c_x(n_fwd, n_rev, d_set, c_o, mode="ff"):
    """C_X = 2*D*C_O/(N_f + N_r), the harmonic mean of the two modes, and
    K times that in the picofarad mode."""
    return ratio_from_counts(d_set, n_fwd, n_rev, mode) * c_o


def c_x_two_mode(n_fwd, n_rev, d_set, c_o, mode="ff"):
    """C_X from both modes solved for a charge common to every coupling."""
    return two_mode_from_counts(d_set, n_fwd, n_rev, mode) * c_o


def parse(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m dacite.cx",
        description="C_X from a conversion's counts, by the harmonic mean of both modes, "
                    "and beside it by the two-mode solution for a charge common to every coupling.")
    parser.add_argument("--n-fwd", required=True, help="forward count N_f")
    parser.add_argument("--n-rev", required=True, help="reverse count N_r")
    parser.add_argument("--d-set", required=True, help="C_O couplings D of each mode")
    parser.add_argument("--c-o", default="200f", help="C_O, e.g. 200f (default) or 2.08e-13")
    parser.add_argument("--mode", default="ff", choices=sorted(MODES),
                        help=f"ff (default), or pf for the picofarad mode, whose counts are "
                             f"scaled by K = {K}; C_X is printed in fF or pF to match")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        n_fwd = count(options.n_fwd, "n_fwd")
        n_rev = count(options.n_rev, "n_rev")
        d_set = count(options.d_set, "d_set")
        farads = capacitance(options.c_o)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    result = c_x(n_fwd, n_rev, d_set, farads, options.mode)
    solved = c_x_two_mode(n_fwd, n_rev, d_set, farads, options.mode)
    unit, scale = UNITS[options.mode]
    print(f"c_x_{unit} = {result * scale:.6g}")
    print(f"ratio = {result / farads:.8g}")
    print(f"ratio_two_mode = {solved / farads:.8g}")
    print(f"c_x_two_mode_{unit} = {solved * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
