# ----------------------------------------------------------------------
# wake.py   post script of the wake bench
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from .waves import RecordError, check_run_log, read_record, run_post

COLUMNS = ("bias", "vcm", "vl", "ready_v", "pd_n_v", "start_v", "i_vdda")

# final values are the mean of the last stretch before the conversion
# starts, which must itself be flat to half the tolerance over FLAT_SPAN
FINAL_SPAN = 200e-9
FLAT_SPAN = 1e-6

# powered-down current is the mean over the record's last PD_READ, which
# must begin at least PD_WAIT after PD_N falls again, so that every string
# filter and hold has discharged
PD_WAIT = 10e-6
PD_READ = 1e-6


def crossing(times, values, rising=True, after=None):
    """Time at which a logic column first passes half its swing, rising or
    falling, after a given time."""
    high = float(np.max(values))
    if high - float(np.min(values)) < 0.5:
        raise RecordError("logic column never switches")
    side = values > high / 2 if rising else values < high / 2
    if after is not None:
        side = side & (times > after)
    elif side[0]:
        raise RecordError("logic column is already past half swing at the start")
    if not np.any(side):
        raise RecordError("logic column never passes half swing there")
    index = int(np.argmax(side))
    fraction = (high / 2 - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def final_value(times, values):
    return float(np.mean(values[times >= times[-1] - FINAL_SPAN]))


def settle_time(times, values, tolerance):
    """Time after which values stay within tolerance of their final value."""
    final = final_value(times, values)
    tail = times >= times[-1] - FLAT_SPAN
    if np.any(np.abs(values[tail] - final) > tolerance / 2):
        raise RecordError("column still moves at the end of the record")
    outside = np.abs(values - final) > tolerance
    if not np.any(outside):
        return float(times[0])
    return float(times[np.nonzero(outside)[0][-1] + 1])


def wake_figures(record):
    times = record["time"]
    release = crossing(times, record["pd_n_v"])
    activity = crossing(times, record["start_v"], after=release)
    awake = times < activity
    if times[awake][-1] - release < FLAT_SPAN:
        raise RecordError("the conversion starts too soon after the wake to read it")

    wake_times = times[awake]
    bias_final = final_value(wake_times, record["bias"][awake])
    if bias_final <= 0:
        raise RecordError("the bias did not start")
    settled = {
        "t_bias_us": settle_time(wake_times, record["bias"][awake], 0.01 * abs(bias_final)),
        "t_vcm_us": settle_time(wake_times, record["vcm"][awake], 1e-4),
        "t_vl_us": settle_time(wake_times, record["vl"][awake], 1e-4),
        "t_flag_us": crossing(wake_times, record["ready_v"][awake]),
    }
    figures = {name: (time - release) * 1e6 for name, time in settled.items()}
    figures["t_ready_us"] = max(figures.values())

    asleep = crossing(times, record["pd_n_v"], rising=False, after=activity)
    if times[-1] - PD_READ < asleep + PD_WAIT:
        raise RecordError("the record ends too soon after the power-down to read its current")
    span = times >= times[-1] - PD_READ
    figures["i_pd_ua"] = abs(float(np.mean(record["i_vdda"][span]))) * 1e6
    return figures


def load():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_record(directory / "wake.dat", required=COLUMNS)
    check_run_log(directory)
    return record


if __name__ == "__main__":
    sys.exit(run_post(load, wake_figures))
