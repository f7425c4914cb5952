# ----------------------------------------------------------------------
# test_spread.py   error spread over noise seeds
# ----------------------------------------------------------------------

import numpy as np
import pytest

from dacite import model, model_bench, spread
from dacite.model import ModelError

SPLIT = [-1.0] * 15 + [1.0] * 15


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_split_errors_known_answer():
    mean, sigma, figure = spread.three_sigma(SPLIT)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(1.01710, abs=1e-5)
    assert figure == pytest.approx(3.0513, abs=1e-4)


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_mean_adds_by_its_size(shift):
    mean, sigma, figure = spread.three_sigma([value + shift for value in SPLIT])
    assert mean == pytest.approx(shift)
    assert sigma == pytest.approx(1.01710, abs=1e-5)
    assert figure == pytest.approx(0.5 + 3.0513, abs=1e-4)


def test_doubled_spread_shows():
    _, sigma, figure = spread.three_sigma(SPLIT)
    _, doubled, doubled_figure = spread.three_sigma([2 * value for value in SPLIT])
    assert doubled == pytest.approx(2 * sigma)
    assert doubled_figure == pytest.approx(2 * figure)


def test_flipped_mean_shows():
    values = np.random.default_rng(3).normal(0.2, 0.05, 30)
    mean, sigma, figure = spread.three_sigma(values)
    flipped = spread.three_sigma(-values)
    assert mean > 0.1
    assert flipped == (pytest.approx(-mean), pytest.approx(sigma), pytest.approx(figure))


@pytest.mark.parametrize("pairs", [[(2e-15, 1.2), (10e-15, 0.4), (20e-15, 0.3)],
                                   [(2e-15, 0.3), (10e-15, 0.4), (20e-15, 1.2)]])
def test_worst_in_both_orders(pairs):
    c_x, figure = spread.worst(pairs)
    assert figure == 1.2
    assert c_x == max(pairs, key=lambda pair: pair[1])[0]


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("errors", [SPLIT[:29], SPLIT[:-1] + [float("nan")], SPLIT[:-1] + [float("inf")],
                                    [], SPLIT[:-1] + [None], [SPLIT]])
def test_short_or_garbled_errors_fail(errors):
    with pytest.raises(ModelError):
        spread.three_sigma(errors)


@pytest.mark.parametrize("pairs", [[], [(2e-15, float("nan")), (20e-15, 0.3)]])
def test_worst_of_nothing_or_garbled_fails(pairs):
    with pytest.raises(ModelError):
        spread.worst(pairs)


# ----------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------

def seeded_sweeps(seeds, spreads):
    """Results as the model's sweep gives them: the 2 fF error alternates
    by seed, the 20 fF one is fixed."""
    def sweep(parameters, capacitances, seed=1, mode="ff"):
        seeds.append(seed)
        sign = 1 if seed % 2 else -1
        return [(2e-15, spreads * sign, 10, 30000, 30000, 0.0), (20e-15, 0.1, 3000, 30000, 30000, 0.0)]
    return sweep


def test_spread_row_over_thirty_seeds(monkeypatch):
    seeds = []
    monkeypatch.setattr(model_bench, "sweep", seeded_sweeps(seeds, 1.0))
    figures = model_bench.sweep_figures(model.ideal(), 5)
    assert seeds == list(range(5, 35))
    assert figures["ratio_err_2f_pct"] == pytest.approx(1.0)
    assert figures["err_2f_pct"] == pytest.approx(1.0)
    assert figures["err_mean_2f_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["err_sigma_2f_pct"] == pytest.approx(1.01710, abs=1e-5)
    assert figures["err_3sigma_20f_pct"] == pytest.approx(0.1)
    assert figures["ratio_err_3sigma_pct"] == pytest.approx(3.0513, abs=1e-4)
    assert figures["ratio_err_3sigma_2f_pct"] == figures["ratio_err_3sigma_pct"]


def test_spread_row_picks_the_worse_c_x(monkeypatch):
    monkeypatch.setattr(model_bench, "sweep", seeded_sweeps([], 0.01))
    figures = model_bench.sweep_figures(model.ideal(), 1)
    assert figures["ratio_err_3sigma_2f_pct"] == pytest.approx(0.030513, abs=1e-6)
    assert figures["ratio_err_3sigma_pct"] == pytest.approx(0.1)


def test_sweeps_of_other_capacitances_fail():
    first = [(2e-15, 0.1, 10, 1, 1, 0.0)]
    with pytest.raises(ModelError):
        model_bench.spread_figures([first] * 29 + [[(3e-15, 0.1, 10, 1, 1, 0.0)]])
    with pytest.raises(ModelError):
        model_bench.spread_figures([first] * 29)
