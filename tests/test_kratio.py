# ----------------------------------------------------------------------
# test_kratio.py   K bench figures on known logs
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from dacite.kratio import k_figures, load, read_steps
from dacite.waves import RecordError

CASES = Path(__file__).parent / "cases"


def figures_of(step, step2):
    return k_figures(read_steps(f"vp_step_mv = {step!r}\nvp2_step_mv = {step2!r}\n"))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_log_of_a_run(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "kratio_levels.log").read_text())
    figures = k_figures(load(tmp_path))
    assert figures["k_ratio"] == pytest.approx(100.0, rel=1e-9)
    assert figures["k_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_error_signed_in_per_cent():
    high = figures_of(200.0, 1.98)
    low = figures_of(200.0, 2.02)
    assert high["k_err_pct"] == pytest.approx(1.0101, rel=1e-3)
    assert low["k_err_pct"] == pytest.approx(-0.9901, rel=1e-3)
    assert low["k_err_abs_pct"] == pytest.approx(0.9901, rel=1e-3)


def test_factor_of_two_in_either_step():
    assert figures_of(400.0, 2.0)["k_ratio"] == pytest.approx(200.0)
    assert figures_of(200.0, 4.0)["k_ratio"] == pytest.approx(50.0)


def test_last_print_wins():
    steps = read_steps("vp_step_mv = 100\nvp2_step_mv = 1\nvp_step_mv = 200\nvp2_step_mv = 2.5\n")
    assert k_figures(steps)["k_ratio"] == pytest.approx(80.0)


# ----------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("step, step2", [(-200.0, 2.0), (200.0, -2.0), (2.0, 200.0), (200.0, 0.0)])
def test_swapped_or_missing_steps_fail(step, step2):
    with pytest.raises(RecordError):
        figures_of(step, step2)


def test_missing_line_fails():
    with pytest.raises(RecordError):
        read_steps("vp_step_mv = 200\n")


def test_garbled_log_fails():
    with pytest.raises(RecordError):
        read_steps((CASES / "kratio_garbled.log").read_text())


def test_not_finite_fails():
    with pytest.raises(RecordError):
        read_steps("vp_step_mv = nan\nvp2_step_mv = 2\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path)
