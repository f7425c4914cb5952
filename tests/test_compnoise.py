# ----------------------------------------------------------------------
# test_compnoise.py   regeneration fit of the comparator noise bench
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from dacite import compnoise
from dacite.compnoise import Decision
from dacite.waves import RecordError

CASES = Path(__file__).resolve().parent / "cases"

INPUTS = (4e-3, -4e-3, 1.3e-3, -1.3e-3, 0.4e-3, -0.4e-3)


def decisions(tau=600e-12, balance=0.7e-3, offset=1e-9, inputs=INPUTS, calls=True):
    return [Decision(input=value, delay=offset - tau * math.log(abs(value - balance)),
                     high=(value > balance) if calls else None) for value in inputs]


def log_text(tau=600e-12, balance=0.0, pre_uv=88.0, latch_nv=2.0):
    lines = [f"decision {d.input:g} {d.delay:.6e} {int(d.high)}"
             for d in decisions(tau=tau, balance=balance)]
    lines += [f"vn_pre_uv = {pre_uv}", f"latch_nv_rthz = {latch_nv}", "t_pulse_ps = 15500"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("balance", [0.0, 0.7e-3, -2.7e-3, 6e-3])
def test_tau_and_balance_from_delays(balance):
    fit = compnoise.regeneration(decisions(balance=balance))
    assert fit.tau == pytest.approx(600e-12, rel=1e-3)
    assert fit.balance == pytest.approx(balance, abs=1e-6)


def test_double_tau_is_seen():
    fit = compnoise.regeneration(decisions(tau=1.2e-9))
    assert fit.tau == pytest.approx(1.2e-9, rel=1e-3)


def test_order_of_the_decisions_does_not_matter():
    forward = compnoise.regeneration(decisions())
    backward = compnoise.regeneration(decisions()[::-1])
    assert forward.tau == pytest.approx(backward.tau, rel=1e-6)
    assert forward.balance == pytest.approx(backward.balance, abs=1e-9)


def test_noise_adds_latch_over_its_bandwidth():
    found = compnoise.noise_figures(log_text(tau=600e-12, pre_uv=88.0, latch_nv=2.0))
    latch = 2e-9 * math.sqrt(1 / (4 * 600e-12)) * 1e6
    assert found["vn_latch_uv"] == pytest.approx(latch, rel=1e-3)
    assert found["vn_uv"] == pytest.approx(math.hypot(88.0, latch), rel=1e-3)
    assert found["tau_ps"] == pytest.approx(600, rel=1e-3)


def test_old_order_sample_with_a_latch_offset():
    # the old deck's four decisions of sample 42420003 at tt, 4 mV and
    # 0.4 mV either side of the preamp's balance: the latch balanced near
    # +3 mV, so the old difference of the two pairs' delays came out
    # negative and the run stopped
    times = {"t_strobe": [], "t_split": []}
    for line in (CASES / "compnoise_old_order_42420003.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in times:
            times[words[0]].append(float(words[2]))
    delays = [split - strobe for strobe, split in zip(times["t_strobe"], times["t_split"])]
    assert len(delays) == 4
    old_tau = (delays[2] + delays[3] - delays[0] - delays[1]) / (2 * math.log(10))
    assert old_tau < 0
    found = [Decision(input=value, delay=delay, high=None)
             for value, delay in zip((4e-3, -4e-3, 0.4e-3, -0.4e-3), delays)]
    fit = compnoise.regeneration(found)
    assert fit.tau == pytest.approx(647e-12, rel=0.01)
    assert fit.balance == pytest.approx(3.01e-3, abs=0.02e-3)


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def test_too_few_decisions_fail():
    with pytest.raises(RecordError):
        compnoise.regeneration(decisions()[:3])


def test_calls_that_cross_twice_fail():
    found = decisions()
    found[0] = Decision(input=found[0].input, delay=found[0].delay, high=False)
    with pytest.raises(RecordError):
        compnoise.regeneration(found)


def test_delays_off_the_law_fail():
    found = decisions()
    found[2] = Decision(input=found[2].input, delay=found[2].delay + 2e-9, high=found[2].high)
    with pytest.raises(RecordError):
        compnoise.regeneration(found)


@pytest.mark.parametrize("line", ["decision 4e-3 3.8e-09", "decision 4e-3 x 1",
                                  "decision 4e-3 3.8e-09 0.5", "decision 4e-3 nan 1"])
def test_garbled_decision_fails(line):
    with pytest.raises(RecordError):
        compnoise.read_decisions(line + "\n")


def test_missing_printed_figure_fails():
    text = log_text().replace("latch_nv_rthz = 2.0\n", "")
    with pytest.raises(RecordError):
        compnoise.noise_figures(text)
