# ----------------------------------------------------------------------
# ratio.py   counts and packets to C_X/C_O
# ----------------------------------------------------------------------

import math
from numbers import Real

# V_P over V_P2 as designed: with PF high a C_X coupling steps VP by V_P/K
# and a C_O coupling by V_P, so the counts give C_X/(K*C_O)
K = 100

MODES = {"ff": 1, "pf": K}


def positive(value):
    """A finite real number above zero; bools and strings are no count."""
    return (isinstance(value, Real) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def check_counts(d_set, n_fwd, n_rev):
    if not positive(d_set):
        raise ValueError(f"d_set must be positive, not {d_set!r}")
    if not (positive(n_fwd) and positive(n_rev)):
        raise ValueError(f"a mode gave no count (n_fwd={n_fwd!r}, n_rev={n_rev!r})")


def check_estimates(forward, reverse):
    if not (positive(forward) and positive(reverse)):
        raise ValueError(f"estimates must be positive ({forward!r}, {reverse!r})")


def mode_scale(mode):
    """C_X/C_O per unit of the packet ratio: 1 femtofarad, K picofarad."""
    try:
        return MODES[mode]
    except (KeyError, TypeError):
        raise ValueError(f"mode must be one of {', '.join(MODES)}, not {mode!r}") from None


# ----------------------------------------------------------------------
# Harmonic mean
# ----------------------------------------------------------------------

def ratio_from_counts(d_set, n_fwd, n_rev, mode="ff"):
    """C_X/C_O from the harmonic mean of the two modes, 2*D/(N_f + N_r),
    times K in the picofarad mode."""
    check_counts(d_set, n_fwd, n_rev)
    return mode_scale(mode) * 2.0 * d_set / (n_fwd + n_rev)


def harmonic_mean(forward, reverse):
    """Harmonic mean of the two modes' estimates of C_X/C_O."""
    check_estimates(forward, reverse)
    return 2.0 / (1.0 / forward + 1.0 / reverse)


# ----------------------------------------------------------------------
# Two-mode solution
# ----------------------------------------------------------------------
# A charge e common to every coupling gives N_f*(Q_X + e) = D*(Q_O - e)
# forward and N_r*(Q_X - e) = D*(Q_O + e) reverse. Both together fix
# C_X/C_O whatever e is, where the harmonic mean keeps -(e/Q_X)^2. The
# solution is one of Q_X/Q_O, so K scales it in the picofarad mode.

def two_mode_from_counts(d_set, n_fwd, n_rev, mode="ff"):
    """C_X/C_O = (2 + a + b)/(a + b + 2*a*b), a = N_f/D and b = N_r/D,
    times K in the picofarad mode."""
    check_counts(d_set, n_fwd, n_rev)
    a, b = n_fwd / d_set, n_rev / d_set
    return mode_scale(mode) * (2.0 + a + b) / (a + b + 2.0 * a * b)


def two_mode(forward, reverse):
    """The same from the modes' estimates f = D/N_f and g = D/N_r."""
    check_estimates(forward, reverse)
    f, g = forward, reverse
    return (f + g + 2.0 * f * g) / (f + g + 2.0)


# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------

def count_errors(d_set, n_fwd, n_rev, ideal_ratio):
    """Each mode's count error against D*C_O/C_X, and the worse of the two."""
    if ideal_ratio <= 0:
        raise ValueError("C_X/C_O must be positive")
    ideal = d_set / ideal_ratio
    forward = abs(n_fwd - ideal)
    reverse = abs(n_rev - ideal)
    return forward, reverse, max(forward, reverse)
