# ----------------------------------------------------------------------
# kratio.py   post script of the K bench
# ----------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from .waves import RecordError, run_post

K_DESIGN = 100

STEPS = ("vp_step_mv", "vp2_step_mv")

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_steps(text):
    """The two VP steps that the deck prints, in mV; the last print wins."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1].lower() not in STEPS:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"unreadable line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"value that is not finite in {line.strip()!r}")
        found[match[1].lower()] = value
    missing = [name for name in STEPS if name not in found]
    if missing:
        raise RecordError(f"no {', '.join(missing)} in the log")
    return found


def k_figures(steps):
    """K = (V_HI - V_LO)/(V_HI2 - V_LO) and its error against K_DESIGN."""
    step, step2 = steps["vp_step_mv"], steps["vp2_step_mv"]
    if step <= 0 or step2 <= 0:
        raise RecordError("VP does not rise with STEP at both amplitudes")
    if step2 >= step:
        raise RecordError("AMP does not select the smaller amplitude")
    k = step / step2
    error = (k / K_DESIGN - 1) * 100
    return {"k_ratio": k, "k_err_pct": error, "k_err_abs_pct": abs(error)}


def load(directory=None):
    path = Path(directory or os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.is_file():
        raise RecordError(f"{path}: no simulator log")
    return read_steps(path.read_text(errors="replace"))


if __name__ == "__main__":
    sys.exit(run_post(load, k_figures))
