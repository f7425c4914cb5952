# ----------------------------------------------------------------------
# packet.py   packet bench: transistors and model at 10 fF
# ----------------------------------------------------------------------

import sys

from . import blocks
from .chip import reset_offset, same_chip
from .conversion import load, packet_figures
from .fit import block_runs, picofarad_runs
from .model import check_mode, packet_ratio, ratio_error, with_changes
from .model_bench import seed
from .ratio import harmonic_mean
from .waves import constant


SMALLEST = 2e-15


def full_scale(parameters, c_x=SMALLEST, number=1):
    """The model's conversion of c_x with full-scale counts and its charge
    noise, as the model bench sweeps it: harmonic-mean error (signed and
    its size) and the two-mode solution's error, in %."""
    error, d_set, n_fwd, n_rev, solved = ratio_error(parameters, c_x, seed=number)
    return {
        "full_2f_pct": abs(error),
        "full_2f_signed_pct": error,
        "full_2f_two_mode_pct": solved,
        "full_2f_d_set": d_set,
    }


def agreement(transistor, model):
    """Model against transistors on the packet ratio, in % of C_X/C_O."""
    return abs(model - transistor)


def figures(deck="packet.sp", mode="ff"):
    check_mode(mode)
    env = blocks.environment()
    folder, _ = blocks.run("packet", deck, env=env)
    record = load(folder)
    parameters, measured = block_runs(env)
    if mode == "pf":
        parameters, pf_measured = picofarad_runs(parameters, env)
        measured.update(pf_measured)

    # With 20 pF at NF a held C_O edge is still settling when the selection
    # moves (about 199 fF against 200.3 fF at 900 ns, tt), so the picofarad
    # packet takes C_O from the history block run of the same chip.
    found = packet_figures(record, mode, c_o=parameters.c_o if mode == "pf" else None)
    c_x = constant(record, "c_x")
    d_set = int(round(constant(record, "d_set")))

    # the transistors' transient is noiseless, so the model's charge
    # noise stays out of the comparison
    quiet = with_changes(parameters, kt=0.0, nf_noise=0.0, nf_reset=0.0, window_pf=(), reset_pf=())
    model = packet_ratio(quiet, c_x, d_set, seed=seed(), mode=mode)
    mean = harmonic_mean(found["ratio_fwd"], found["ratio_rev"])
    transistor = (mean / found["ratio_ideal"] - 1) * 100

    # a mismatch sample's chip at 2 fF, on the fit of its own block runs
    if mode == "ff":
        found.update(full_scale(parameters, number=seed()))

    offset = reset_offset(record, "s3_v", "s4_v")
    found.update({
        **{f"model_{name}": value for name, value in model.items()},
        "transistor_err_pct": transistor,
        "agree_pct": agreement(transistor, model["err_pct"]),
        "agree_fwd_pct": agreement(found["err_fwd_pct"], model["err_fwd_pct"]),
        "agree_rev_pct": agreement(found["err_rev_pct"], model["err_rev_pct"]),
        "vl_reset_mv": offset,
        **{f"block_{name}": value for name, value in measured.items()},
    })
    found["vl_reset_diff_mv"] = same_chip(offset, measured["vl_reset_mv"])
    return found


if __name__ == "__main__":
    deck = sys.argv[1] if len(sys.argv) > 1 else "packet.sp"
    mode = sys.argv[2] if len(sys.argv) > 2 else "ff"
    sys.exit(blocks.report(lambda: figures(deck, mode)))
