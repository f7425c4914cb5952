# ----------------------------------------------------------------------
# spread.py   ratio error spread over noise seeds
# ----------------------------------------------------------------------

import numpy as np

from .model import ModelError

SEEDS = 30


def three_sigma(errors, least=SEEDS):
    """Mean and standard deviation (ddof = 1) of the errors, and
    |mean| + 3 sigma."""
    try:
        values = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"errors that are not numbers: {errors!r}") from None
    if values.ndim != 1 or values.size < least:
        raise ModelError(f"{values.size} errors, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise ModelError("an error that is not finite")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def worst(figures):
    """The (C_X, figure) pair with the largest figure."""
    pairs = list(figures)
    if not pairs:
        raise ModelError("no figure to pick the worst from")
    if not all(np.isfinite(figure) for _, figure in pairs):
        raise ModelError(f"a figure that is not finite among {pairs!r}")
    return max(pairs, key=lambda pair: pair[1])
