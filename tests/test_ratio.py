# ----------------------------------------------------------------------
# test_ratio.py   harmonic mean and two-mode solution of the counts
# ----------------------------------------------------------------------

import pytest

from dacite.ratio import K, harmonic_mean, mode_scale, ratio_from_counts, two_mode, two_mode_from_counts

Q_O = 200e-15 * 0.2


def counts(ratio, residue, d_set=1.0):
    """N_f and N_r of a charge residue common to every coupling."""
    epsilon = residue / Q_O
    return d_set * (1 - epsilon) / (ratio + epsilon), d_set * (1 + epsilon) / (ratio - epsilon)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_whole_counts_of_a_known_residue():
    # C_X/C_O = 0.1 and e = 0.02*Q_O give N_f = 98 and N_r = 153 for D = 12
    assert counts(0.1, 0.02 * Q_O, 12) == pytest.approx((98, 153), rel=1e-12)
    assert two_mode_from_counts(12, 98, 153) == pytest.approx(0.1, rel=1e-12)
    assert ratio_from_counts(12, 98, 153) == pytest.approx(24 / 251, rel=1e-12)


def test_32_ac_at_2_ff():
    # the harmonic mean keeps -(e/Q_X)^2 = -0.64 %, the two-mode solution nothing
    n_fwd, n_rev = counts(0.01, 32e-18, d_set=300)
    harmonic = ratio_from_counts(300, n_fwd, n_rev)
    assert (harmonic / 0.01 - 1) * 100 == pytest.approx(-0.64, abs=0.01)
    assert two_mode_from_counts(300, n_fwd, n_rev) == pytest.approx(0.01, rel=1e-12)


@pytest.mark.parametrize("ratio, residue", [(0.01, 10e-18), (0.05, -50e-18), (0.1, 0.0)])
def test_estimates_give_the_same_solution(ratio, residue):
    n_fwd, n_rev = counts(ratio, residue)
    assert two_mode(1 / n_fwd, 1 / n_rev) == pytest.approx(ratio, rel=1e-12)
    assert two_mode(1 / n_fwd, 1 / n_rev) == pytest.approx(two_mode_from_counts(1, n_fwd, n_rev))
    assert harmonic_mean(1 / n_fwd, 1 / n_rev) == pytest.approx(ratio_from_counts(1, n_fwd, n_rev))


def test_factor_of_two_in_d_is_seen():
    assert two_mode_from_counts(24, 98, 153) == pytest.approx(0.2, rel=0.05)


def test_equal_modes_agree_with_the_harmonic_mean():
    assert two_mode_from_counts(2, 20, 20) == pytest.approx(0.1, rel=1e-12)
    assert two_mode(0.1, 0.1) == pytest.approx(0.1, rel=1e-12)


# ----------------------------------------------------------------------
# Both orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("residue", [32e-18, -32e-18])
def test_swapped_modes(residue):
    # swapping the modes' counts is the same chip with -e
    n_fwd, n_rev = counts(0.01, residue, d_set=300)
    assert counts(0.01, -residue, d_set=300) == pytest.approx((n_rev, n_fwd), rel=1e-12)
    assert two_mode_from_counts(300, n_fwd, n_rev) == pytest.approx(0.01, rel=1e-12)
    assert two_mode_from_counts(300, n_rev, n_fwd) == pytest.approx(0.01, rel=1e-12)
    assert two_mode(300 / n_rev, 300 / n_fwd) == pytest.approx(0.01, rel=1e-12)


# ----------------------------------------------------------------------
# Bad counts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("d_set, n_fwd, n_rev", [
    (2, 0, 20), (2, 20, 0), (2, -20, 20), (2, 20, -1), (0, 20, 20), (-2, 20, 20),
    (2, float("nan"), 20), (2, 20, float("inf")), (float("nan"), 20, 20),
    (2, "20", 20), (2, None, 20), (2, 20, True),
])
def test_bad_counts_fail(d_set, n_fwd, n_rev):
    with pytest.raises(ValueError):
        two_mode_from_counts(d_set, n_fwd, n_rev)
    with pytest.raises(ValueError):
        ratio_from_counts(d_set, n_fwd, n_rev)


@pytest.mark.parametrize("forward, reverse", [
    (0.0, 0.1), (0.1, -0.1), (float("nan"), 0.1), (0.1, "0.1"), (None, 0.1),
])
def test_bad_estimates_fail(forward, reverse):
    with pytest.raises(ValueError):
        two_mode(forward, reverse)
    with pytest.raises(ValueError):
        harmonic_mean(forward, reverse)


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

def test_picofarad_mode_scales_both_solutions_by_k():
    assert mode_scale("ff") == 1 and mode_scale("pf") == K == 100
    assert ratio_from_counts(12, 98, 153, "pf") == pytest.approx(100 * 24 / 251, rel=1e-12)
    assert two_mode_from_counts(12, 98, 153, "pf") == pytest.approx(10, rel=1e-12)
    assert two_mode_from_counts(12, 153, 98, "pf") == pytest.approx(10, rel=1e-12)


@pytest.mark.parametrize("mode", ["nf", "PF", None, 100])
def test_unknown_mode_fails(mode):
    with pytest.raises(ValueError):
        mode_scale(mode)
    with pytest.raises(ValueError):
        ratio_from_counts(2, 20, 20, mode)
    with pytest.raises(ValueError):
        two_mode_from_counts(2, 20, 20, mode)
