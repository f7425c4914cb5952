# ----------------------------------------------------------------------
# settle.py   post script of the settle bench
# ----------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cycles import logic, runs
from .waves import RecordError, constant, read_record, run_post, value_at

COLUMNS = ("vl", "nf", "vcm", "s1", "s2", "s3", "s4", "step", "rev", "c_int_v", "c_x")
RECORDS = (("", "settle_coarse.dat"), ("fine_", "settle_fine.dat"))

# charge and V_CM are read this long before a switch pin moves
SAMPLE_GUARD = 2e-9

# sensor windows after the C_O coupling: the first LATER carry its memory,
# the next one is the baseline they are read against
LATER = 4

# largest difference between the two tolerances, as a voltage on C_INT
TOLERANCE_LIMIT = 0.3e-6

# the held-open window's steady drift (leakage into the summing node) is
# fitted from this long after the nominal opening of S4 to its end
DRIFT_FROM = 250e-9


@dataclass
class Window:
    """One span with S4 closed and S3 open, sampled as charge on C_INT."""

    start: float
    stop: float
    kind: str        # 'x' or 'o'
    rising: bool
    reverse: bool
    q_open: float
    q_close: float
    vcm_open: float

    @property
    def charge(self):
        return self.q_close - self.q_open

    @property
    def q_close_time(self):
        return self.stop - SAMPLE_GUARD


def find_windows(record):
    """Integration windows in time order, with C_INT's charge at each end."""
    c_int = constant(record, "c_int_v")
    if c_int <= 0:
        raise RecordError("C_INT must be positive")
    record = dict(record)
    record["q"] = c_int * (record["vl"] - record["nf"])

    times = record["time"]
    s1, s2 = logic(record, "s1"), logic(record, "s2")
    s3, s4 = logic(record, "s3"), logic(record, "s4")
    step, rev = logic(record, "step"), logic(record, "rev")

    windows = []
    for first, last in runs(s4 & ~s3):
        if first == 0 or last == len(times) - 1:
            continue
        middle = (first + last) // 2
        if s1[middle] == s2[middle]:
            raise RecordError(f"window at {times[first]:g} s has no single plate selected")
        start, stop = float(times[first]), float(times[last])
        if step[first] == step[last]:
            raise RecordError(f"window at {start:g} s holds no VP edge")
        windows.append(Window(
            start=start,
            stop=stop,
            kind="x" if s1[middle] else "o",
            rising=bool(step[last]),
            reverse=bool(rev[middle]),
            q_open=value_at(record, "q", start - SAMPLE_GUARD),
            q_close=value_at(record, "q", stop - SAMPLE_GUARD),
            vcm_open=value_at(record, "vcm", start - SAMPLE_GUARD),
        ))
    return windows, record


def mode_figures(windows, record, reverse):
    """Figures of the C_O coupling of one mode, named by its edge."""
    mode = [window for window in windows if window.reverse == reverse]
    lengths = [window.stop - window.start for window in mode]
    if len(mode) < LATER + 5:
        raise RecordError(f"{'reverse' if reverse else 'forward'} mode has only {len(mode)} windows")
    nominal = float(np.median(lengths))
    held = [window for window in mode if window.stop - window.start > 1.5 * nominal]
    couplings = [index for index, window in enumerate(mode)
                 if window.kind == "o" and window.stop - window.start <= 1.5 * nominal]
    if len(held) != 1 or len(couplings) != 1:
        raise RecordError("each mode needs one C_O coupling and one held-open C_O window")
    index = couplings[0]
    if index < 3 or index + LATER + 1 >= len(mode):
        raise RecordError("the C_O coupling needs three sensor windows before it and five after")
    sensor = mode[index - 3:index] + mode[index + 1:index + LATER + 2]
    if any(window.kind != "x" or window.stop - window.start > 1.5 * nominal for window in sensor):
        raise RecordError("the windows around the C_O coupling must be sensor couplings")

    coupling = mode[index]
    later = mode[index + 1:index + LATER + 2]
    before = mode[index - 1]
    edge = "rise" if coupling.rising else "fall"

    # packet, less the window's own residue
    packet = coupling.charge - before.charge
    if abs(packet) < 1e-15:
        raise RecordError("the C_O coupling moved no charge")

    # memory in later windows, against the last sensor window
    baseline = later[LATER].charge
    shares = [(window.charge - baseline) / packet for window in later[:LATER]]

    # charge moved while S3 is closed, against the last sensor gap
    gaps = [mode[k + 1].q_open - mode[k].q_close for k in range(index, index + LATER + 1)]
    lost = sum(gap - gaps[LATER] for gap in gaps[:LATER]) / packet

    # residue of one sensor coupling, window and gap; the first window
    # after a reset is left out
    residue = mode[index - 1].q_open - mode[index - 2].q_open

    # V_CM at the next window, against the sensor window before the coupling
    vcm_distance = later[0].vcm_open - before.vcm_open

    # settling of the held-open window at the nominal opening of S4, against
    # the line through its late part, so that steady leakage is not counted
    window = held[0]
    opening = window.start + nominal - SAMPLE_GUARD
    times = record["time"]
    late = (times >= opening + DRIFT_FROM) & (times <= window.q_close_time)
    if np.count_nonzero(late) < 10:
        raise RecordError("the held-open window is too short to fit its drift")
    slope, offset = np.polyfit(times[late] - opening, record["q"][late], 1)
    q_at = value_at(record, "q", opening)
    step = offset - window.q_open
    settling = (q_at - offset) / step

    x_edge = "rise" if mode[index - 1].rising else "fall"
    figures = {f"settle_o_{edge}_pct": settling * 100}
    for number, share in enumerate(shares, start=1):
        figures[f"memory_o_{edge}_w{number}_pct"] = share * 100
    figures[f"memory_o_{edge}_lost_pct"] = lost * 100
    figures[f"vcm_o_{edge}_uv"] = vcm_distance * 1e6
    figures[f"residue_x_{x_edge}_ac"] = residue * 1e18
    figures[f"drift_o_{edge}_pa"] = slope * 1e12

    # each figure as a voltage on C_INT, for the tolerance check
    c_int = constant(record, "c_int_v")
    volts = {f"settle_o_{edge}_pct": abs(settling * step) / c_int,
             f"memory_o_{edge}_lost_pct": abs(lost * packet) / c_int,
             f"vcm_o_{edge}_uv": abs(vcm_distance),
             f"residue_x_{x_edge}_ac": abs(residue) / c_int}
    for number, share in enumerate(shares, start=1):
        volts[f"memory_o_{edge}_w{number}_pct"] = abs(share * packet) / c_int
    return figures, volts, edge, x_edge


def settle_figures(record):
    """Settling, memory, V_CM and residue figures of one record."""
    if constant(record, "c_x") != 0:
        raise RecordError("the settle figures need C_X removed (cx = 0)")
    windows, record = find_windows(record)
    figures, volts = {}, {}
    edges, x_edges = [], []
    for reverse in (False, True):
        mode, mode_volts, edge, x_edge = mode_figures(windows, record, reverse)
        figures.update(mode)
        volts.update(mode_volts)
        edges.append(edge)
        x_edges.append(x_edge)
    if sorted(edges) != ["fall", "rise"]:
        raise RecordError("the two modes must couple C_O on opposite edges")

    figures["settle_err_pct"] = max(abs(figures[f"settle_o_{edge}_pct"]) for edge in edges)
    figures["memory_pct"] = max(sum(abs(figures[f"memory_o_{edge}_w{number}_pct"])
                                    for number in range(1, LATER + 1)) for edge in edges)
    figures["vcm_next_uv"] = max(abs(figures[f"vcm_o_{edge}_uv"]) for edge in edges)
    figures["residue_ac"] = max(abs(figures[f"residue_x_{edge}_ac"]) for edge in x_edges)
    figures["c_int_ff"] = constant(record, "c_int_v") * 1e15
    return figures, volts


def compare(coarse_volts, fine_volts):
    """Largest difference between two tolerances, as a voltage on C_INT."""
    if set(coarse_volts) != set(fine_volts):
        raise RecordError("the two tolerances gave different figures")
    return max(abs(coarse_volts[name] - fine_volts[name]) for name in coarse_volts)


def all_figures(records):
    """Figures of both tolerances and their largest difference."""
    figures, volts = {}, []
    for (prefix, _), record in zip(RECORDS, records):
        values, voltages = settle_figures(record)
        figures.update({prefix + name: value for name, value in values.items()})
        volts.append(voltages)
    figures["tolerance_uv"] = compare(*volts) * 1e6
    return figures


def load(directory=None):
    directory = Path(directory or os.environ.get("SIGNOFF_DIR", "."))
    return [read_record(directory / name, required=COLUMNS) for _, name in RECORDS]


def tolerance_problem(figures):
    """Why the run must fail after printing, or None."""
    if figures["tolerance_uv"] > TOLERANCE_LIMIT * 1e6:
        return (f"figures differ by {figures['tolerance_uv']:.3g} uV between the two "
                f"tolerances, more than {TOLERANCE_LIMIT * 1e6:g} uV")
    return None


def main():
    return run_post(load, all_figures, tolerance_problem)


if __name__ == "__main__":
    sys.exit(main())
