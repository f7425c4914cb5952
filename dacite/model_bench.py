# ----------------------------------------------------------------------
# model_bench.py   model bench: block runs, fit, both modes' sweeps
# ----------------------------------------------------------------------

import os
import sys

from .blocks import RunError, environment, report
from .fit import block_runs, label, picofarad_runs
from .model import ModelError, sweep
from .spread import SEEDS, three_sigma, worst

CAPACITANCES = (2e-15, 3e-15, 5e-15, 7e-15, 10e-15, 14e-15, 20e-15)
PF_CAPACITANCES = (0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12, 20e-12)

# C_X of the picofarad terms' printout
PF_TOP = 20e-12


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
        "nf_reset_uv": parameters.nf_reset * 1e6,
        "c_nf_eff_ff": parameters.c_nf_eff * 1e15,
    }
    total, reset, s4, window = parameters.charge_noise(2e-15)
    figures.update({
        "q_noise_2f_ac": total * 1e18,
        "q_noise_reset_2f_ac": reset * 1e18,
        "q_noise_s4_2f_ac": s4 * 1e18,
        "q_noise_window_2f_ac": window * 1e18,
    })
    for (kind, rising), edge in sorted(parameters.edges.items()):
        name = f"{kind}_{'rise' if rising else 'fall'}"
        figures[f"offset_{name}_ac"] = edge.offset * 1e18
        figures[f"memory_{name}_pct"] = sum(abs(share) for share in edge.window) * 100
        figures[f"lost_{name}_pct"] = sum(edge.lost) * 100
    return figures


def table(results, prefix, name):
    """Each C_X's errors, D and counts, and the worst errors, by the
    harmonic mean and (err2, two_mode) by the two-mode solution."""
    figures = {}
    for c_x, error, d_set, n_fwd, n_rev, solved in results:
        part = name(c_x)
        figures[f"{prefix}err_{part}_pct"] = error
        figures[f"{prefix}err2_{part}_pct"] = solved
        figures[f"{prefix}d_set_{part}"] = d_set
        figures[f"{prefix}n_fwd_{part}"] = n_fwd
        figures[f"{prefix}n_rev_{part}"] = n_rev
    figures[f"{prefix}ratio_err_pct"] = max(abs(error) for _, error, *_ in results)
    figures[f"{prefix}two_mode_err_pct"] = max(abs(solved) for *_, solved in results)
    return figures


def femto(c_x):
    return f"{c_x * 1e15:g}f"


def spread_figures(sweeps):
    """Mean, sigma and |mean| + 3 sigma of each C_X's error over the
    seeds' sweeps, the worst of the last and the first C_X's."""
    capacitances = [c_x for c_x, *_ in sweeps[0]] if sweeps else []
    if any([c_x for c_x, *_ in results] != capacitances for results in sweeps):
        raise ModelError("the seeds' sweeps hold different C_X")
    figures, found = {}, []
    for index, c_x in enumerate(capacitances):
        mean, sigma, figure = three_sigma([results[index][1] for results in sweeps])
        part = femto(c_x)
        figures[f"err_mean_{part}_pct"] = mean
        figures[f"err_sigma_{part}_pct"] = sigma
        figures[f"err_3sigma_{part}_pct"] = figure
        found.append((c_x, figure))
    figures["ratio_err_3sigma_pct"] = worst(found)[1]
    figures["ratio_err_3sigma_2f_pct"] = found[0][1]
    return figures


def sweep_figures(parameters, number=None):
    """Error at each C_X from 2 fF to 20 fF on the sample's seed, the worst
    of them and the 2 fF error, and their spread over the following seeds."""
    first = number or seed()
    sweeps = [sweep(parameters, CAPACITANCES, seed=first + k) for k in range(SEEDS)]
    results = sweeps[0]
    figures = table(results, "", femto)
    figures["ratio_err_2f_pct"] = abs(results[0][1])
    figures["two_mode_err_2f_pct"] = abs(results[0][-1])
    figures.update(spread_figures(sweeps))
    return figures


def pf_parameter_figures(parameters, c_x=PF_TOP):
    """The picofarad terms at 20 pF: the slope against VL with finite gain,
    the error it leaves between the mode-centred dwells,
    k*(1 + Q_X/Q_O)/(2*C_INT), and the charge noise per coupling."""
    name = label(c_x)
    rise, fall = parameters.total_slope(c_x, True), parameters.total_slope(c_x, False)
    q_x, q_o = c_x * parameters.v_p2, parameters.c_o * parameters.v_p
    term = (rise + fall) / 2 * (1 + q_x / q_o) / (2 * parameters.c_int)
    figures = {
        "pf_k": parameters.k,
        "v_p2_mv": parameters.v_p2 * 1e3,
        f"pf_slope_rise_{name}_af": rise * 1e18,
        f"pf_slope_fall_{name}_af": fall * 1e18,
        f"pf_gain_slope_{name}_af": parameters.gain_slope(c_x) * 1e18,
        f"pf_slope_term_{name}_pct": term * 100,
        "vp_settle_rise_pct": parameters.vp_settle[True] * 100,
        "vp_settle_fall_pct": parameters.vp_settle[False] * 100,
    }
    for point in (PF_CAPACITANCES[0], c_x):
        total, reset, s4, window = parameters.charge_noise(point, "pf")
        figures.update({
            f"pf_q_noise_{label(point)}_ac": total * 1e18,
            f"pf_q_noise_reset_{label(point)}_ac": reset * 1e18,
            f"pf_q_noise_s4_{label(point)}_ac": s4 * 1e18,
            f"pf_q_noise_window_{label(point)}_ac": window * 1e18,
        })
    return figures


def pf_sweep_figures(parameters, number=None):
    """The picofarad sweep's error at each C_X from 0.2 pF to 20 pF, with
    K as designed, and the worst of them."""
    results = sweep(parameters, PF_CAPACITANCES, seed=number or seed(), mode="pf")
    return table(results, "pf_", label)


def figures():
    env = environment()
    parameters, measured = block_runs(env)
    parameters, pf_measured = picofarad_runs(parameters, env)
    return {**measured, **parameter_figures(parameters), **sweep_figures(parameters),
            **pf_measured, **pf_parameter_figures(parameters), **pf_sweep_figures(parameters)}


if __name__ == "__main__":
    sys.exit(report(figures))
