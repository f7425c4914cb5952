# ----------------------------------------------------------------------
# compnoise.py   comparator noise from the noise bench's decisions
# ----------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .blocks import figures as printed_figures
from .waves import RecordError, run_post

# figures the deck prints for this script
PRINTED = ("vn_pre_uv", "latch_nv_rthz", "t_pulse_ps")

# the latch's balance is searched this far beyond the outermost decisions
SEARCH_SPAN = 20e-3

# largest rms misfit of the delays, as a share of tau
MISFIT_LIMIT = 0.1


@dataclass(frozen=True)
class Decision:
    """One strobe from a settled input."""

    input: float         # V, against the preamp's balance
    delay: float         # s, from STRB to the latch outputs splitting
    high: bool | None    # the call, or None where the log does not say


@dataclass(frozen=True)
class Regeneration:
    """Fit of delay = offset - tau*ln|input - balance|."""

    tau: float           # s
    balance: float       # V, the latch's own balance input
    offset: float        # s
    misfit: float        # s rms


def read_decisions(text):
    """The 'decision INPUT DELAY HIGH' lines of a noise bench log."""
    decisions = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "decision":
            continue
        if len(words) != 4:
            raise RecordError(f"line {number}: a decision needs input, delay and call: {line.strip()}")
        try:
            value, delay, high = (float(word) for word in words[1:])
        except ValueError:
            raise RecordError(f"line {number}: garbled decision: {line.strip()}") from None
        if not all(math.isfinite(number) for number in (value, delay, high)) or high not in (0, 1):
            raise RecordError(f"line {number}: garbled decision: {line.strip()}")
        decisions.append(Decision(input=value, delay=delay, high=bool(high)))
    return decisions


def bracket(decisions):
    """The span that the calls leave for the latch's balance."""
    inputs = [decision.input for decision in decisions]
    low, high = min(inputs) - SEARCH_SPAN, max(inputs) + SEARCH_SPAN
    for decision in decisions:
        if decision.high is True:
            high = min(high, decision.input)
        elif decision.high is False:
            low = max(low, decision.input)
    if low >= high:
        calls = ", ".join(f"{d.input * 1e3:+.3g} mV {'high' if d.high else 'low'}" for d in decisions)
        raise RecordError(f"the calls do not change sign once along the input ({calls})")
    return low, high


def misfit(inputs, delays, balance):
    """Least-squares offset and tau for one balance, and the rms misfit."""
    basis = np.column_stack([np.ones_like(inputs), -np.log(np.abs(inputs - balance))])
    (offset, tau), *_ = np.linalg.lstsq(basis, delays, rcond=None)
    residue = basis @ np.array([offset, tau]) - delays
    return float(np.sqrt(np.mean(residue ** 2))), float(offset), float(tau)


def regeneration(decisions):
    """Regeneration time constant of the latch, and the input that
    balances it, from decisions on both sides of it or, where the calls
    are unknown, anywhere that fits."""
    if len(decisions) < 4:
        raise RecordError(f"{len(decisions)} decisions, at least 4 needed to fit tau")
    inputs = np.array([decision.input for decision in decisions])
    delays = np.array([decision.delay for decision in decisions])
    if np.any(delays <= 0):
        raise RecordError("a decision came before its strobe")
    low, high = bracket(decisions)

    # the misfit has a pole at every input, so each gap between them is
    # scanned and the best point refined
    edges = np.unique(np.clip(np.concatenate([[low, high], inputs]), low, high))
    best = None
    for left, right in zip(edges, edges[1:]):
        gap = right - left
        if gap <= 2e-9:
            continue
        grid = np.linspace(left + 1e-9, right - 1e-9, 401)
        scores = [misfit(inputs, delays, balance)[0] for balance in grid]
        index = int(np.argmin(scores))
        lower, upper = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        for _ in range(60):
            first, second = lower + (upper - lower) / 3, upper - (upper - lower) / 3
            if misfit(inputs, delays, first)[0] < misfit(inputs, delays, second)[0]:
                upper = second
            else:
                lower = first
        balance = (lower + upper) / 2
        score, offset, tau = misfit(inputs, delays, balance)
        if best is None or score < best.misfit:
            best = Regeneration(tau=tau, balance=balance, offset=offset, misfit=score)

    if best is None or not math.isfinite(best.tau) or best.tau <= 0:
        raise RecordError("regeneration time constant not found")
    if best.misfit > MISFIT_LIMIT * best.tau:
        raise RecordError(f"the delays miss the regeneration law by {best.misfit * 1e12:.3g} ps rms "
                          f"against tau = {best.tau * 1e12:.3g} ps")
    return best


def noise_figures(text):
    """Input-referred noise of the comparator from a noise bench log."""
    printed = printed_figures(text)
    missing = [name for name in PRINTED if name not in printed]
    if missing:
        raise RecordError(f"the noise bench printed no {', '.join(missing)}")
    decisions = read_decisions(text)
    fit = regeneration(decisions)

    # the latch's density over the noise bandwidth of its regeneration
    vn_latch = printed["latch_nv_rthz"] * 1e-9 * math.sqrt(1 / (4 * fit.tau))
    vn_pre = printed["vn_pre_uv"] * 1e-6
    if vn_pre <= 0:
        raise RecordError(f"preamp noise of {vn_pre:g} V")
    return {
        "tau_ps": fit.tau * 1e12,
        "latch_balance_mv": fit.balance * 1e3,
        "tau_misfit_ps": fit.misfit * 1e12,
        "vn_latch_uv": vn_latch * 1e6,
        "vn_uv": math.hypot(vn_pre, vn_latch) * 1e6,
    }


def load():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.is_file():
        raise RecordError(f"{path}: no simulator log")
    return path.read_text(errors="replace")


if __name__ == "__main__":
    sys.exit(run_post(load, noise_figures))
