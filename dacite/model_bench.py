# ----------------------------------------------------------------------
# model_bench.py   model bench: block runs, fit, 2 fF to 20 fF
# ----------------------------------------------------------------------

import os
import sys

from .blocks import RunError, report
from .fit import block_runs
from .model import sweep

CAPACITANCES = (2e-15, 3e-15, 5e-15, 7e-15, 10e-15, 14e-15, 20e-15)


def seed():
    """The sample's seed for the comparator's noise, 1 without mismatch."""
    value = os.environ.get("SIGNOFF_SEED") or "1"
    try:
        return int(value)
    except ValueError:
        raise RunError(f"SIGNOFF_SEED {value!r} is not a number") from None


def parameter_figures(parameters):
    """The fitted values worth printing, in readable units."""
    figures = {
        "c_o_ff": parameters.c_o * 1e15,
        "v_p_mv": parameters.v_p * 1e3,
        "a0": parameters.a0,
        "v_r_mv": parameters.v_r * 1e3,
        "slope_rise_af": parameters.slope[True] * 1e18,
        "slope_fall_af": parameters.slope[False] * 1e18,
        "nf_noise_uv": parameters.nf_noise * 1e6,
    }
    total, s3, s4, window = parameters.charge_noise(2e-15)
    figures.update({
        "q_noise_2f_ac": total * 1e18,
        "q_noise_s3_2f_ac": s3 * 1e18,
        "q_noise_s4_2f_ac": s4 * 1e18,
        "q_noise_window_2f_ac": window * 1e18,
    })
    for (kind, rising), edge in sorted(parameters.edges.items()):
        name = f"{kind}_{'rise' if rising else 'fall'}"
        figures[f"offset_{name}_ac"] = edge.offset * 1e18
        figures[f"memory_{name}_pct"] = sum(abs(share) for share in edge.window) * 100
        figures[f"lost_{name}_pct"] = sum(edge.lost) * 100
    return figures


def sweep_figures(parameters, number=None):
    """Error at each C_X, the worst of them and the 2 fF error, by the
    harmonic mean and (err2, two_mode) by the two-mode solution."""
    figures = {}
    results = sweep(parameters, CAPACITANCES, seed=number or seed())
    for c_x, error, d_set, n_fwd, n_rev, solved in results:
        name = f"{c_x * 1e15:g}f"
        figures[f"err_{name}_pct"] = error
        figures[f"err2_{name}_pct"] = solved
        figures[f"d_set_{name}"] = d_set
        figures[f"n_fwd_{name}"] = n_fwd
        figures[f"n_rev_{name}"] = n_rev
    figures["ratio_err_pct"] = max(abs(error) for _, error, *_ in results)
    figures["ratio_err_2f_pct"] = abs(results[0][1])
    figures["two_mode_err_pct"] = max(abs(solved) for *_, solved in results)
    figures["two_mode_err_2f_pct"] = abs(results[0][-1])
    return figures


def figures():
    parameters, measured = block_runs()
    return {**measured, **parameter_figures(parameters), **sweep_figures(parameters)}


if __name__ == "__main__":
    sys.exit(report(figures))
