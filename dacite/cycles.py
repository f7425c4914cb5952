# ----------------------------------------------------------------------
# cycles.py   coupling cycles found in a conversion record
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .waves import RecordError, value_at

# VL is read this long before S4 opens, after the integrator has settled
SAMPLE_GUARD = 2e-9

# S3 and S4 both closed for longer than this is an integrator reset; the
# switch pins overlap for picoseconds at every hand-over, and the drivers
# inside dac_sw give the break-before-make
RESET_MIN = 20e-9

# A held edge's charge is read over this span around the edge
HELD_BEFORE = 20e-9
HELD_AFTER = 110e-9
# the picofarad buffer and the OTA settle 21 pF at NF with about 85 ns
HELD_AFTER_PF = 900e-9


@dataclass
class Window:
    """One span with S4 closed and S3 open."""

    start: float
    stop: float
    kind: str        # 'x', 'o' or 'probe'
    reverse: bool
    after_reset: bool
    vl_end: float


@dataclass
class HeldEdge:
    """A VP edge that lands while S3 holds NF, so it is not integrated."""

    time: float
    kind: str        # 'x' or 'o'
    charge: float    # C, returned by the OTA through S3
    plate_step: float  # V, the selected drive plate's step


def logic(record, name):
    """A logic column as booleans, split halfway between its extremes."""
    column = record[name]
    low, high = float(np.min(column)), float(np.max(column))
    if high - low < 0.5:
        return np.zeros(column.shape, dtype=bool) if high < 0.5 else np.ones(column.shape, dtype=bool)
    return column > (low + high) / 2


def runs(flags):
    """Index pairs (first, last) of each run of True."""
    edges = np.diff(flags.astype(np.int8))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0])
    if flags[0]:
        starts.insert(0, 0)
    if flags[-1]:
        stops.append(len(flags) - 1)
    return list(zip(starts, stops))


def find_windows(record):
    """Integration windows in time order, each classified and sampled."""
    times = record["time"]
    s1, s2 = logic(record, "s1_v"), logic(record, "s2_v")
    s3, s4 = logic(record, "s3_v"), logic(record, "s4_v")
    rev = logic(record, "rev_v")
    shorted = np.zeros(times.shape, dtype=bool)
    for first, last in runs(s3 & s4):
        if times[last] - times[first] > RESET_MIN:
            shorted[first:last + 1] = True

    windows = []
    previous_stop = 0
    for first, last in runs(s4 & ~s3):
        middle = (first + last) // 2
        if s1[middle] and s2[middle]:
            raise RecordError(f"both plates selected at {times[middle]:g} s")
        kind = "x" if s1[middle] else "o" if s2[middle] else "probe"
        stop = float(times[last])
        windows.append(Window(
            start=float(times[first]),
            stop=stop,
            kind=kind,
            reverse=bool(rev[middle]),
            after_reset=(not windows) or bool(np.any(shorted[previous_stop:first + 1])),
            vl_end=value_at(record, "vl", stop - SAMPLE_GUARD),
        ))
        previous_stop = last
    return windows


def counted(kinds, starts):
    """Flags of the couplings a mode's counts see: from the first C_O
    coupling after a C_X coupling up to the next start of a mode."""
    flags, found_x, counting = [], False, False
    for kind, start in zip(kinds, starts):
        if start:
            found_x = counting = False
        counting = counting or (found_x and kind == "o")
        found_x = found_x or kind == "x"
        flags.append(counting)
    return flags


def vl_steps(windows):
    """(kind, reverse, step, counted) for each coupling whose VL start is known."""
    starts = [index == 0 or window.after_reset or window.reverse != windows[index - 1].reverse
              for index, window in enumerate(windows)]
    flags = counted([window.kind for window in windows], starts)
    steps = []
    for previous, window, start, flag in zip(windows, windows[1:], starts[1:], flags[1:]):
        if start or window.kind == "probe":
            continue
        steps.append((window.kind, window.reverse, window.vl_end - previous.vl_end, flag))
    return steps


def mode_estimate(steps, reverse, only_counted=False):
    """-mean C_X step over mean C_O step of one mode's couplings."""
    mode = "reverse" if reverse else "forward"
    chosen = [(kind, step) for kind, rev, step, flag in steps
              if rev == reverse and (flag or not only_counted)]
    x_steps = [step for kind, step in chosen if kind == "x"]
    o_steps = [step for kind, step in chosen if kind == "o"]
    if not x_steps or not o_steps:
        part = "counted " if only_counted else ""
        raise RecordError(f"{mode} mode has {len(x_steps)} {part}C_X and {len(o_steps)} {part}C_O steps")
    x_mean, o_mean = float(np.mean(x_steps)), float(np.mean(o_steps))
    if x_mean * o_mean >= 0:
        raise RecordError(f"{mode} mode: C_X and C_O steps move VL the same way")
    return -x_mean / o_mean


def held_edges(record, held_after=HELD_AFTER):
    """Every VP edge taken while S3 holds NF with one plate selected, the
    charge read held_after seconds past the edge."""
    times = record["time"]
    step = logic(record, "step_v")
    s1, s2 = logic(record, "s1_v"), logic(record, "s2_v")
    s3, s4 = logic(record, "s3_v"), logic(record, "s4_v")

    edges = []
    for index in np.nonzero(np.diff(step.astype(np.int8)))[0] + 1:
        time = float(times[index])
        if time - HELD_BEFORE < times[0] or time + held_after > times[-1]:
            continue
        span = (times >= time - HELD_BEFORE) & (times <= time + held_after)
        if not np.all(s3[span] & ~s4[span]):
            continue
        if np.all(s1[span]) and not np.any(s2[span]):
            kind, plate = "x", "xdrv_v"
        elif np.all(s2[span]) and not np.any(s1[span]):
            kind, plate = "o", "odrv"
        else:
            continue
        before, after = time - HELD_BEFORE, time + held_after
        edges.append(HeldEdge(
            time=time,
            kind=kind,
            charge=value_at(record, "q_out", after) - value_at(record, "q_out", before),
            plate_step=value_at(record, plate, after) - value_at(record, plate, before),
        ))
    return edges


def measured_capacitance(edges, kind):
    """Mean charge over plate step of the held edges of one capacitor."""
    values = [abs(edge.charge / edge.plate_step) for edge in edges
              if edge.kind == kind and abs(edge.plate_step) > 1e-3]
    if not values:
        raise RecordError(f"no held edge of C_{kind.upper()} to measure it by")
    return float(np.mean(values))
