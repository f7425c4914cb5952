# ----------------------------------------------------------------------
# xbuf.py   post script of the picofarad buffer bench
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from .settle import SAMPLE_GUARD
from .waves import RecordError, check_run_log, read_record, run_post

RECORD = "xbuf.dat"
COLUMNS = ("vp", "xdrv_v", "step_v", "s4_v", "pf_v", "vdd_v", "i_vdda")

# levels are time means over LEVEL_SPAN, which ends SAMPLE_GUARD before the
# VP edge or before the hold's end; VP at S4's opening is read SAMPLE_GUARD
# before the S4 pin moves, since the edge itself kicks XDRV through C_X
LEVEL_SPAN = 100e-9

# a hold ends at the next VP edge, window opening or PF fall, and its
# final value is read at least HOLD after its S4 opening
HOLD = 1e-6

# supply current is read over QUIET_SPAN before PF falls and at the end of
# the record, which must begin at least QUIET_SPAN after PF falls
QUIET_SPAN = 500e-9

# smallest VP step that counts as one
MIN_STEP = 1e-4


def span_mean(times, values, start, stop):
    """Time-weighted mean of a column between two times inside the record."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise RecordError(f"span {start:g} s to {stop:g} s lies outside the record")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    column = np.interp(grid, times, values)
    area = np.sum((column[1:] + column[:-1]) / 2 * np.diff(grid))
    return float(area / (stop - start))


def crossings(times, values, threshold, rising):
    """Times at which a logic column passes a threshold in one direction."""
    above = values > threshold
    indices = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in indices:
        if above[index + 1] != rising:
            continue
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        found.append(float(times[index] + fraction * (times[index + 1] - times[index])))
    return found


def settle_errors(record, column, edges, openings, ends):
    """Remaining error at each S4 opening, in % of the step, with the step."""
    times, values = record["time"], record[column]
    results = []
    for edge, opening, end in zip(edges, openings, ends):
        initial = span_mean(times, values, edge - SAMPLE_GUARD - LEVEL_SPAN, edge - SAMPLE_GUARD)
        final = span_mean(times, values, end - SAMPLE_GUARD - LEVEL_SPAN, end - SAMPLE_GUARD)
        step = final - initial
        if abs(step) < MIN_STEP:
            raise RecordError(f"{column} does not step at {edge:g} s")
        at_opening = float(np.interp(opening - SAMPLE_GUARD, times, values))
        results.append((abs(at_opening - final) / abs(step) * 100, step))
    return results


def buffer_figures(record):
    times = record["time"]
    threshold = float(np.mean(record["vdd_v"])) / 2

    pf_falls = crossings(times, record["pf_v"], threshold, rising=False)
    if record["pf_v"][0] < threshold or len(pf_falls) != 1:
        raise RecordError("PF must start high and fall once")
    pf_off = pf_falls[0]

    rises = crossings(times, record["step_v"], threshold, rising=True)
    falls = crossings(times, record["step_v"], threshold, rising=False)
    edges = sorted(rises + falls)
    if not rises or not falls:
        raise RecordError("the record needs a rising and a falling VP step")
    if edges[-1] >= pf_off:
        raise RecordError("a VP step comes after PF falls")

    s4_opens = crossings(times, record["s4_v"], threshold, rising=False)
    s4_closes = crossings(times, record["s4_v"], threshold, rising=True)
    openings, ends = [], []
    for edge, following in zip(edges, edges[1:] + [pf_off]):
        after = [time for time in s4_opens if edge < time < following]
        if not after:
            raise RecordError(f"S4 does not open after the VP step at {edge:g} s")
        end = min([following] + [time for time in s4_closes if time > after[0]])
        if end - after[0] < HOLD:
            raise RecordError(f"VP holds for less than {HOLD:g} s after S4 opens at {after[0]:g} s")
        openings.append(after[0])
        ends.append(end)

    figures = {}
    for column, name in (("vp", "vp"), ("xdrv_v", "xdrv")):
        results = settle_errors(record, column, edges, openings, ends)
        for (error, step), edge in zip(results, edges):
            rising = edge in rises
            if (step > 0) != rising:
                raise RecordError(f"{column} moves against STEP at {edge:g} s")
        rise = max(error for (error, _), edge in zip(results, edges) if edge in rises)
        fall = max(error for (error, _), edge in zip(results, edges) if edge in falls)
        figures[f"{name}_settle_rise_pct"] = rise
        figures[f"{name}_settle_fall_pct"] = fall
        figures[f"{name}_settle_pct"] = max(rise, fall)
        if name == "vp":
            steps = [step for _, step in results]
            figures["vp_step_mv"] = float(np.mean(np.abs(steps))) * 1e3

    if times[-1] - QUIET_SPAN < pf_off + QUIET_SPAN:
        raise RecordError("the record ends too soon after PF falls to read the current")
    supply = -record["i_vdda"]
    current_on = span_mean(times, supply, pf_off - QUIET_SPAN, pf_off)
    current_off = span_mean(times, supply, times[-1] - QUIET_SPAN, times[-1])
    if current_on <= 0 or current_off <= 0:
        raise RecordError("the macro draws no supply current")
    figures["i_xbuf_ua"] = (current_on - current_off) * 1e6

    power = span_mean(times, supply * record["vdd_v"], times[0], pf_off)
    figures["p_pf_mw"] = power * 1e3
    return figures


def load(directory=None):
    directory = Path(directory or os.environ.get("SIGNOFF_DIR", "."))
    record = read_record(directory / RECORD, required=COLUMNS)
    check_run_log(directory)
    return record


if __name__ == "__main__":
    sys.exit(run_post(load, buffer_figures))
