# ----------------------------------------------------------------------
# plots.py   generates the datasheet's plots from a sign-off run
# ----------------------------------------------------------------------
# Generates doc/model_error.png, doc/conversion_vl.png and doc/wake.png
# from the run folders that `signoff run signoff/dacite.toml` leaves under
# build/signoff/dacite/spec (`make plots`). It fails when a run is missing.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dacite.blocks import figures  # noqa: E402
from dacite.cycles import logic  # noqa: E402
from dacite.waves import read_record  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.0, 3.2)
DPI = 100


def model_error(runs, out):
    """The model's mean ratio error against C_X at each corner, with the
    band of three standard deviations over the noise seeds."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        printed = figures((runs / "model" / corner / "command.log").read_text())
        points = []
        for name, mean in printed.items():
            match = re.fullmatch(r"err_mean_(\d+(?:\.\d+)?)f_pct", name)
            if match:
                sigma = printed.get(f"err_sigma_{match[1]}f_pct")
                if sigma is None:
                    raise SystemExit(f"model run at {corner} printed no sigma at {match[1]} fF")
                points.append((float(match[1]), mean, sigma))
        if len(points) < 5:
            raise SystemExit(f"model run at {corner} printed {len(points)} spreads")
        c_x, mean, sigma = (np.array(column) for column in zip(*sorted(points)))
        line, = axes.plot(c_x, mean, marker="o", label=corner)
        axes.fill_between(c_x, mean - 3 * sigma, mean + 3 * sigma, color=line.get_color(), alpha=0.15)
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("C_X (fF)")
    axes.set_ylabel("C_X/C_O error (%)")
    axes.set_ylim(-1.4, 1.4)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_error.png")


def conversion(runs, out):
    """VL through one conversion at 20 fF, D = 2, tt."""
    record = read_record(runs / "convert" / "tt" / "wave.dat", required=("vl", "vcm", "rev_v"))
    times = record["time"] * 1e6
    reverse = logic(record, "rev_v")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(times, (record["vl"] - record["vcm"]) * 1e3, linewidth=0.6)
    if np.any(reverse):
        axes.axvline(times[np.argmax(reverse)], color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("VL − V_CM (mV)")
    axes.set_ylim(-60, 60)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "conversion_vl.png")


def wake(runs, out):
    """Bias, V_CM and ready after PD_N is released, at each corner."""
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=DPI, sharex=True)
    for corner in CORNERS:
        record = read_record(runs / "wake" / corner / "wake.dat",
                             required=("vcm", "pd_n_v", "ready_v"))
        times = record["time"]
        release = times[np.argmax(logic(record, "pd_n_v"))]
        shown = (times >= release - 0.5e-6) & (times <= release + 5e-6)
        axes[0].plot((times[shown] - release) * 1e6, record["vcm"][shown], label=corner, linewidth=0.8)
        axes[1].plot((times[shown] - release) * 1e6, record["ready_v"][shown], label=corner,
                     linewidth=0.8)
    axes[0].set_ylabel("V_CM (V)")
    axes[1].set_ylabel("ready (V)")
    axes[1].set_xlabel("time from PD_N release (µs)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/dacite/spec"
    if not runs.is_dir():
        raise SystemExit(f"{runs}: no sign-off run")
    out = ROOT / "doc"
    model_error(runs, out)
    conversion(runs, out)
    wake(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
