# ----------------------------------------------------------------------
# test_wake.py   wake-up times on known records
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from dacite.waves import RecordError, read_record
from dacite.wake import wake_figures

VDD = 1.8
RELEASE = 0.5e-6
START = 12e-6
SLEEP = 16.5e-6
STOP = 28e-6


def make_record(tau_bias=0.2e-6, tau_vcm=0.3e-6, tau_vl=0.25e-6, ready=3.0e-6, i_pd=0.4e-6,
                i_pd_before=2e-6, sleep=SLEEP, stop=STOP):
    times = np.arange(0, stop, 1e-9)
    after = np.clip(times - RELEASE, 0, None)
    on = (times >= RELEASE) & (times < sleep)

    def settling(final, tau):
        return np.where(times >= RELEASE, final * (1 - np.exp(-after / tau)), 0.0)

    # the activity after START moves VL, which the wake figures must not see
    vl = settling(0.6, tau_vl) + np.where(times >= START, 0.02 * np.sin(times / 1e-7), 0.0)
    discharge = i_pd + (300e-6 - i_pd) * np.exp(-np.clip(times - sleep, 0, None) / 0.5e-6)
    return {
        "time": times,
        "bias": settling(0.2, tau_bias),
        "vcm": settling(0.6, tau_vcm),
        "vl": vl,
        "ready_v": np.where(times >= RELEASE + ready, VDD, 0.0),
        "pd_n_v": np.where(on, VDD, 0.0),
        "start_v": np.where((times >= START) & (times < START + 250e-9), VDD, 0.0),
        "i_vdda": np.where(times < RELEASE, -i_pd_before, np.where(on, -300e-6, -discharge)),
    }


def test_known_settling_times():
    figures = wake_figures(make_record())
    assert figures["t_bias_us"] == pytest.approx(0.2 * math.log(100), abs=2e-3)
    assert figures["t_vcm_us"] == pytest.approx(0.3 * math.log(0.6 / 1e-4), abs=2e-3)
    assert figures["t_vl_us"] == pytest.approx(0.25 * math.log(0.6 / 1e-4), abs=2e-3)
    assert figures["t_flag_us"] == pytest.approx(3.0, abs=2e-3)
    assert figures["t_ready_us"] == pytest.approx(3.0, abs=2e-3)
    assert figures["i_pd_ua"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("tau_bias, tau_vcm", [(0.7e-6, 0.3e-6), (0.3e-6, 0.7e-6)])
def test_latest_time_wins_in_both_orders(tau_bias, tau_vcm):
    figures = wake_figures(make_record(tau_bias=tau_bias, tau_vcm=tau_vcm))
    expected = max(tau_bias * 1e6 * math.log(100), tau_vcm * 1e6 * math.log(0.6 / 1e-4), 3.0)
    assert figures["t_ready_us"] == pytest.approx(expected, abs=2e-3)


def test_ringing_counts_until_it_stays_inside():
    record = make_record()
    times = record["time"]
    record["bias"] = record["bias"] + np.where(np.abs(times - 4.0e-6) < 5e-9, 0.01, 0.0)
    figures = wake_figures(record)
    assert figures["t_bias_us"] == pytest.approx(3.5, abs=0.01)


def test_dead_bias_fails():
    record = make_record()
    record["bias"] = np.zeros_like(record["bias"])
    with pytest.raises(RecordError):
        wake_figures(record)


def test_unsettled_node_fails():
    record = make_record()
    record["vl"] = record["vl"] + 1e-4 * record["time"] / 1e-6
    with pytest.raises(RecordError):
        wake_figures(record)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "wake.dat")


def test_powered_down_current_is_read_after_activity():
    # the current before the first release differs, so reading it would show
    figures = wake_figures(make_record(i_pd=0.4e-6, i_pd_before=2e-6))
    assert figures["i_pd_ua"] == pytest.approx(0.4, rel=1e-3)
    figures = wake_figures(make_record(i_pd=0.8e-6, i_pd_before=0.1e-6))
    assert figures["i_pd_ua"] == pytest.approx(0.8, rel=1e-3)


def test_record_too_short_after_power_down_fails():
    with pytest.raises(RecordError):
        wake_figures(make_record(stop=SLEEP + 5e-6))


def test_no_power_down_after_activity_fails():
    with pytest.raises(RecordError):
        wake_figures(make_record(sleep=STOP + 1e-6))


def test_activity_too_soon_after_wake_fails():
    record = make_record()
    times = record["time"]
    record["start_v"] = np.where((times >= 1.0e-6) & (times < 1.25e-6), VDD, 0.0)
    with pytest.raises(RecordError):
        wake_figures(record)
