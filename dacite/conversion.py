# ----------------------------------------------------------------------
# conversion.py   figures of one recorded conversion
# ----------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from .cycles import (HELD_AFTER, HELD_AFTER_PF, find_windows, held_edges, measured_capacitance,
                     mode_estimate, vl_steps)
from .ratio import count_errors, harmonic_mean, mode_scale, ratio_from_counts, two_mode
from .waves import RecordError, check_run_log, constant, read_record, value_at

# a C_X step counts as steady when this many sensor windows come before it
STEADY_AFTER = 3

COLUMNS = ("vl", "vcm", "odrv", "xdrv_v", "s1_v", "s2_v", "s3_v", "s4_v",
           "step_v", "rev_v", "done_v", "err_v", "n_fwd", "n_rev", "q_out",
           "e_vdda", "c_x", "d_set")


def load(directory=None):
    """The record of a run folder, checked to have ended with done."""
    directory = Path(directory or os.environ.get("SIGNOFF_DIR", "."))
    record = read_record(directory / "wave.dat", required=COLUMNS)
    check_run_log(directory)
    high = float(np.max(record["s3_v"])) / 2
    if record["err_v"][-1] > high:
        raise RecordError("the controller raised err")
    if record["done_v"][-1] < high:
        raise RecordError("the conversion did not reach done within the record")
    return record


def memory_growth(windows, reverse):
    """Growth of the first C_X step after a C_O coupling over the steady step."""
    first, steady = [], []
    sensor_run = 0
    for previous, window in zip(windows, windows[1:]):
        usable = (window.reverse == reverse and previous.reverse == reverse
                  and not window.after_reset and "probe" not in (window.kind, previous.kind))
        if not usable:
            sensor_run = 0
            continue
        sensor_run = sensor_run + 1 if previous.kind == "x" else 0
        if window.kind != "x":
            continue
        step = window.vl_end - previous.vl_end
        if previous.kind == "o":
            first.append(step)
        elif sensor_run >= STEADY_AFTER:
            steady.append(step)
    mode = "reverse" if reverse else "forward"
    if not first or not steady:
        raise RecordError(f"{mode} mode has {len(first)} C_X steps after C_O and {len(steady)} steady ones")
    return float(np.mean(first)) / float(np.mean(steady)) - 1


def packet_figures(record, mode="ff", c_o=None):
    """Packet ratio of each mode, their harmonic mean and its error, the
    two-mode solution, and the same over the couplings the counts see.
    The ratios are of the packets, Q_X/Q_O, which is C_X/(K*C_O) in the
    picofarad mode. C_O is read from the record's held edges unless the
    caller gives it."""
    c_x = constant(record, "c_x")
    if c_o is None:
        c_o = measured_capacitance(held_edges(record, held_after(mode)), "o")
    elif not c_o > 0:
        raise RecordError(f"C_O must be positive, not {c_o!r}")
    ideal = c_x / (mode_scale(mode) * c_o)

    windows = find_windows(record)
    steps = vl_steps(windows)
    forward, reverse = mode_estimate(steps, False), mode_estimate(steps, True)
    counted_fwd = mode_estimate(steps, False, only_counted=True)
    counted_rev = mode_estimate(steps, True, only_counted=True)

    mean = harmonic_mean(forward, reverse)
    error_fwd = forward / ideal - 1
    error_rev = reverse / ideal - 1
    vcm_moves = [abs(value_at(record, "vcm", window.stop) - value_at(record, "vcm", window.start))
                 for window in windows if window.kind != "probe"]
    figures = {
        "ratio_err_pct": abs(mean / ideal - 1) * 100,
        "err_fwd_pct": error_fwd * 100,
        "err_rev_pct": error_rev * 100,
        "residue_pct": (error_rev - error_fwd) / 2 * 100,
        "two_mode_err_pct": (two_mode(forward, reverse) / ideal - 1) * 100,
        "counted_err_fwd_pct": (counted_fwd / ideal - 1) * 100,
        "counted_err_rev_pct": (counted_rev / ideal - 1) * 100,
        "counted_ratio_err_pct": (harmonic_mean(counted_fwd, counted_rev) / ideal - 1) * 100,
        "vcm_move_uv": max(vcm_moves) * 1e6,
        "c_o_ff": c_o * 1e15,
        "ratio_ideal": ideal,
        "ratio_fwd": forward,
        "ratio_rev": reverse,
    }

    # At 20 pF the picofarad couplings alternate, so no C_X step follows
    # three sensor windows and the memory figures are left out of that mode.
    if mode == "ff":
        growth_fwd = memory_growth(windows, False)
        growth_rev = memory_growth(windows, True)
        figures.update({
            "memory_fwd_pct": growth_fwd * 100,
            "memory_rev_pct": growth_rev * 100,
            "memory_pct": max(abs(growth_fwd), abs(growth_rev)) * 100,
        })
    return figures


def held_after(mode):
    """Time after a held edge at which its charge is read."""
    return HELD_AFTER_PF if mode == "pf" else HELD_AFTER


def count_figures(record, mode="ff"):
    """Counts of both modes against D*C_O/C_X (K*D*C_O/C_X in the
    picofarad mode), and the macro's power."""
    c_x = constant(record, "c_x")
    d_set = int(round(constant(record, "d_set")))
    n_fwd = int(round(record["n_fwd"][-1]))
    n_rev = int(round(record["n_rev"][-1]))
    edges = held_edges(record, held_after(mode))
    c_o = measured_capacitance(edges, "o")
    scale = mode_scale(mode)
    forward, reverse, worse = count_errors(d_set, n_fwd, n_rev, c_x / (scale * c_o))

    windows = find_windows(record)
    start, stop = windows[0].start, windows[-1].stop
    energy = value_at(record, "e_vdda", stop) - value_at(record, "e_vdda", start)
    return {
        "n_fwd": n_fwd,
        "n_rev": n_rev,
        "cx_over_co": ratio_from_counts(d_set, n_fwd, n_rev, mode),
        "ratio_ideal": c_x / c_o,
        "c_o_ff": c_o * 1e15,
        "count_err_fwd": forward,
        "count_err_rev": reverse,
        "count_err": worse,
        "p_active_mw": energy / (stop - start) * 1e3,
    }
