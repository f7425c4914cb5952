# ----------------------------------------------------------------------
# test_model.py   charge-level model on known answers
# ----------------------------------------------------------------------

import numpy as np
import pytest

from dacite import model
from dacite.model import ConversionError, Edge, Integrator, ModelError


def centred_off(parameters):
    """The same blocks with both trip points at V_CM."""
    return model.with_changes(parameters, trip_fwd=0.0, trip_rev=0.0)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("c_x", [2e-15, 7e-15, 20e-15])
def test_ideal_blocks_give_d_over_n(c_x):
    parameters = model.ideal()
    error, d_set, n_fwd, n_rev, solved = model.ratio_error(parameters, c_x)
    ideal_n = d_set * parameters.c_o / c_x
    assert abs(n_fwd - ideal_n) <= 1 and abs(n_rev - ideal_n) <= 1
    assert abs(error) < 100 / n_fwd
    assert abs(solved) < 100 / n_fwd


def test_full_scale_counts_stay_below_the_limit():
    for c_x in (2e-15, 20e-15):
        _, d_set, n_fwd, n_rev, _ = model.ratio_error(model.typical(), c_x)
        assert 30000 < max(n_fwd, n_rev) < 32767


def test_finite_gain_without_centring_has_its_closed_form():
    # C_NF*C_O/(2*A0*C_INT*C_X) with C_NF = 1.2 pF + C_X
    parameters = centred_off(model.ideal(a0=3000.0))
    error = model.ratio_error(parameters, 2e-15)[0]
    expected = 1.202e-12 * 200e-15 / (2 * 3000 * 2e-12 * 2e-15) * 100
    assert error == pytest.approx(expected, rel=0.02)


def test_factor_of_two_in_finite_gain_shows():
    parameters = centred_off(model.ideal(a0=3000.0))
    halved = model.with_changes(parameters, a0=1500.0)
    first = model.ratio_error(parameters, 2e-15)[0]
    second = model.ratio_error(halved, 2e-15)[0]
    assert second / first == pytest.approx(2.0, rel=0.03)


def test_centred_trip_points_cancel_finite_gain():
    parameters = model.ideal(a0=3000.0)
    assert abs(model.ratio_error(parameters, 2e-15)[0]) < 0.02
    assert abs(model.ratio_error(centred_off(parameters), 2e-15)[0]) > 0.9


def test_injection_slope_acts_like_finite_gain():
    # a slope of C_NF/A0 adds as much as the finite gain it matches
    slope = 1.202e-12 / 3000
    parameters = centred_off(model.ideal(slope={True: slope, False: slope}))
    gain_only = centred_off(model.ideal(a0=3000.0))
    assert model.ratio_error(parameters, 2e-15)[0] == pytest.approx(
        model.ratio_error(gain_only, 2e-15)[0], rel=0.05)


def test_constant_residue_leaves_its_square():
    # -(e/Q_X)^2 after the harmonic mean, with each mode off by -/+ e/Q_X
    residue = 8e-18
    edges = {(kind, rising): Edge(offset=residue) for kind in "xo" for rising in (True, False)}
    parameters = model.ideal(edges=edges)
    q_x = 2e-15 * 0.2
    error = model.ratio_error(parameters, 2e-15)[0]
    assert error == pytest.approx(-(residue / q_x) ** 2 * 100, abs=0.01)
    figures = model.packet_ratio(parameters, 2e-15, d_set=20, conversions=5)
    assert figures["err_fwd_pct"] == pytest.approx(-figures["err_rev_pct"], rel=0.1)
    assert abs(figures["err_fwd_pct"]) == pytest.approx(residue / q_x * 100, rel=0.1)


@pytest.mark.parametrize("residue", [32e-18, -32e-18])
def test_two_mode_solution_removes_a_common_residue(residue):
    # 32 aC at 2 fF: -0.64 % by the harmonic mean, in both signs
    edges = {(kind, rising): Edge(offset=residue) for kind in "xo" for rising in (True, False)}
    parameters = model.ideal(edges=edges)
    error, _, n_fwd, n_rev, solved = model.ratio_error(parameters, 2e-15)
    assert error == pytest.approx(-0.64, abs=0.02)
    assert abs(solved) < 0.01
    assert (n_fwd < n_rev) == (residue > 0)
    figures = model.packet_ratio(parameters, 2e-15, d_set=20, conversions=2)
    assert figures["err_pct"] == pytest.approx(-0.64, abs=0.02)
    assert abs(figures["two_mode_err_pct"]) < 0.01


def test_two_mode_solution_with_unequal_residues():
    # 32 aC on every C_X coupling and -16 aC on every C_O coupling at 2 fF:
    # -0.637 % by the harmonic mean and -0.009 % by the two-mode solution
    edges = {("x", True): Edge(offset=32e-18), ("x", False): Edge(offset=32e-18),
             ("o", True): Edge(offset=-16e-18), ("o", False): Edge(offset=-16e-18)}
    error, _, _, _, solved = model.ratio_error(model.ideal(edges=edges), 2e-15)
    assert error == pytest.approx(-0.637, abs=0.01)
    assert solved == pytest.approx(-0.009, abs=0.003)


def test_counted_couplings_without_the_search():
    # the VL slope walks VL from reset to the trip point during the search,
    # so the counted couplings alone are closer at D = 2
    slope = 1.25e-15
    parameters = model.ideal(slope={True: slope, False: slope})
    figures = model.packet_ratio(parameters, 10e-15, d_set=2)
    assert figures["err_pct"] == pytest.approx(-0.125, abs=0.005)
    assert figures["counted_ratio_err_pct"] == pytest.approx(-0.064, abs=0.005)
    short = model.packet_ratio(parameters, 2e-15, d_set=2)
    assert short["err_pct"] == pytest.approx(-0.354, abs=0.005)
    assert short["counted_ratio_err_pct"] == pytest.approx(-0.042, abs=0.005)


def test_ideal_packets_are_exact_over_counted_couplings():
    figures = model.packet_ratio(model.ideal(), 10e-15, d_set=2)
    for name in ("err_pct", "two_mode_err_pct", "counted_err_fwd_pct", "counted_err_rev_pct",
                 "counted_ratio_err_pct"):
        assert abs(figures[name]) < 1e-9, name


def test_memory_share_moves_the_next_window():
    edge = Edge(window=(0.01, 0.0, 0.0, 0.0))
    parameters = model.ideal(edges={("o", False): edge})
    plant = Integrator(parameters, 10e-15)
    plant.couple("o", False)
    after_o = plant.vl
    plant.couple("x", True)
    step = plant.vl - after_o
    packet_o = 200e-15 * 0.2 / 2e-12
    packet_x = 10e-15 * 0.2 / 2e-12
    assert step == pytest.approx(-packet_x + 0.01 * packet_o, rel=1e-3)


def test_noise_is_seeded():
    parameters = model.with_changes(model.typical(), noise=2e-3)
    first = model.ratio_error(parameters, 5e-15, d_set=50, seed=3)
    again = model.ratio_error(parameters, 5e-15, d_set=50, seed=3)
    other = model.ratio_error(parameters, 5e-15, d_set=50, seed=4)
    assert first == again
    assert first[2:] != other[2:]


def charge_steps(parameters, c_x=2e-15, couplings=4000, seed=5):
    """Charge each coupling adds with the parameters' charge noise, less
    the same coupling without it."""
    noisy = Integrator(parameters, c_x, seed)
    quiet = Integrator(model.with_changes(parameters, kt=0.0, nf_noise=0.0, nf_reset=0.0), c_x, seed)
    steps = []
    for index in range(couplings):
        rising = index % 2 == 0
        before = noisy.charge - quiet.charge
        noisy.couple("x", rising)
        quiet.couple("x", rising)
        steps.append(noisy.charge - quiet.charge - before)
    return np.array(steps)


# 1.45 pF at NF with the OTA's input, beside the sensor
C_NF_EFF = 1.45e-12


@pytest.mark.parametrize("changes", [{"nf_noise": 80e-6}, {"kt": 4.14e-21}, {"nf_reset": 150e-6},
                                     {"kt": 4.14e-21, "nf_noise": 40e-6, "nf_reset": 100e-6}])
def test_charge_noise_has_the_rms_it_was_set_to(changes):
    parameters = model.with_changes(model.ideal(), c_nf_eff=C_NF_EFF, **changes)
    total, reset, s4, window = parameters.charge_noise(2e-15)
    assert total == pytest.approx(np.sqrt(reset ** 2 + s4 ** 2 + window ** 2))
    assert np.std(charge_steps(parameters)) == pytest.approx(total, rel=0.05)


def test_charge_noise_parts():
    # 1.2 pF + 2 fF at NF for the window, 1.45 pF + 2 fF for the reset and
    # S4, 2 pF of C_INT, 300 K
    parameters = model.with_changes(model.ideal(), kt=4.14e-21, nf_noise=100e-6, nf_reset=200e-6,
                                    c_nf_eff=C_NF_EFF)
    _, reset, s4, window = parameters.charge_noise(2e-15)
    assert reset == pytest.approx(1.452e-12 * 200e-6, rel=1e-6)
    assert s4 == pytest.approx(np.sqrt(4.14e-21 * 1.452e-12 * 2e-12 / 3.452e-12), rel=1e-6)
    assert window == pytest.approx(1.202e-12 * 100e-6, rel=1e-6)
    assert parameters.charge_noise(20e-15)[1] == pytest.approx(1.47e-12 * 200e-6, rel=1e-6)


@pytest.mark.parametrize("changes", [{"kt": 4.14e-21}, {"nf_reset": 200e-6}])
def test_charge_noise_without_the_capacitance_at_nf_fails(changes):
    parameters = model.with_changes(model.ideal(), **changes)
    with pytest.raises(ModelError):
        parameters.charge_noise(2e-15)
    with pytest.raises(ModelError):
        Integrator(parameters, 2e-15)


def test_typical_blocks_have_no_charge_noise():
    assert model.typical().charge_noise(2e-15) == (0.0, 0.0, 0.0, 0.0)
    assert model.ideal().charge_noise(2e-12, "pf") == (0.0, 0.0, 0.0, 0.0)


def test_charge_noise_is_seeded():
    parameters = model.with_changes(model.ideal(), kt=4.14e-21, nf_noise=80e-6, c_nf_eff=C_NF_EFF)
    first = charge_steps(parameters, couplings=50, seed=3)
    assert np.array_equal(first, charge_steps(parameters, couplings=50, seed=3))
    assert not np.array_equal(first, charge_steps(parameters, couplings=50, seed=4))


def test_block_draws_match_single_draws():
    single = np.random.default_rng(11)
    expected = [single.normal(0.0, 3e-16) for _ in range(5000)]
    draw = model.normal_draws(np.random.default_rng(11), 3e-16, block=64).__next__
    assert [draw() for _ in range(5000)] == expected


# ----------------------------------------------------------------------
# Controller sequence
# ----------------------------------------------------------------------

def test_trip_search_from_either_side():
    for v_r in (-0.03, 0.03):
        parameters = model.with_changes(model.ideal(), v_r=v_r)
        n_fwd, n_rev = model.convert(Integrator(parameters, 20e-15), 2)
        assert abs(n_fwd - 20) <= 1 and abs(n_rev - 20) <= 1


def test_overflow_and_zero_d_set_end_with_err():
    with pytest.raises(ConversionError):
        model.convert(Integrator(model.ideal(), 2e-15), 400)
    with pytest.raises(ConversionError):
        model.convert(Integrator(model.ideal(), 2e-15), 0)


def test_search_that_never_trips_ends_with_err():
    parameters = model.with_changes(model.ideal(), trip_fwd=5.0, trip_rev=5.0)
    with pytest.raises(ConversionError):
        model.convert(Integrator(parameters, 20e-15), 2)


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("a0", 0.0), ("c_o", -1e-15), ("c_int", float("nan")),
                                         ("noise", -1e-6), ("kt", -4e-21),
                                         ("nf_noise", float("nan")), ("nf_reset", -1e-6),
                                         ("c_nf_eff", float("inf"))])
def test_bad_parameter_fails(name, value):
    with pytest.raises(ModelError):
        model.with_changes(model.ideal(), **{name: value}).check()


def test_bad_coupling_fails():
    plant = Integrator(model.ideal(), 10e-15)
    with pytest.raises(ModelError):
        plant.couple("y", True)
    with pytest.raises(ModelError):
        Integrator(model.ideal(), 0.0)


# ----------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------

def test_agreement_is_a_distance_in_both_orders():
    from dacite.packet import agreement
    assert agreement(-0.15, -0.07) == pytest.approx(0.08)
    assert agreement(-0.07, -0.15) == pytest.approx(0.08)
    assert agreement(0.1, -0.1) == pytest.approx(0.2)


@pytest.mark.parametrize("errors", [(-0.3, 0.1, 0.05), (0.05, 0.1, -0.3)])
def test_worst_error_in_both_orders(monkeypatch, errors):
    from dacite import model_bench
    capacitances = (2e-15, 10e-15, 20e-15)
    results = [(c_x, error, 10, 100, 100, error / 10) for c_x, error in zip(capacitances, errors)]
    monkeypatch.setattr(model_bench, "sweep", lambda *arguments, **keywords: results)
    figures = model_bench.sweep_figures(model.ideal(), 1)
    assert figures["ratio_err_pct"] == pytest.approx(0.3)
    assert figures["ratio_err_2f_pct"] == pytest.approx(abs(errors[0]))
    assert figures["two_mode_err_pct"] == pytest.approx(0.03)
    assert figures["two_mode_err_2f_pct"] == pytest.approx(abs(errors[0]) / 10)
    assert figures["err2_2f_pct"] == pytest.approx(errors[0] / 10)
    assert figures["err_2f_pct"] == pytest.approx(errors[0])


def test_seed_must_be_a_number(monkeypatch):
    from dacite import model_bench
    from dacite.blocks import RunError
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert model_bench.seed() == 3
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model_bench.seed() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "x1")
    with pytest.raises(RunError):
        model_bench.seed()


def test_d_set_leaves_room_for_a_mode_moved_by_residue():
    # 20 aC moves each mode by 5 % at 2 fF, past the 2 % of the ideal choice
    edges = {(kind, rising): Edge(offset=20e-18) for kind in "xo" for rising in (True, False)}
    parameters = model.ideal(edges=edges)
    ideal_d = model.full_scale_d_set(2e-15, parameters.c_o)
    with pytest.raises(ConversionError):
        model.convert(Integrator(parameters, 2e-15), ideal_d)
    _, d_set, n_fwd, n_rev, _ = model.ratio_error(parameters, 2e-15)
    assert d_set < ideal_d
    assert 31000 < max(n_fwd, n_rev) <= 32767


# ----------------------------------------------------------------------
# Picofarad mode
# ----------------------------------------------------------------------

def test_picofarad_packets():
    # C_X*V_P/K against C_O*V_P: 20 pF gives 40 fC, as C_O does
    parameters = model.ideal()
    assert parameters.v_p2 == pytest.approx(2e-3)
    plant = Integrator(parameters, 20e-12, mode="pf")
    assert plant.packet("x", True) == pytest.approx(40e-15)
    assert plant.packet("x", False) == pytest.approx(-40e-15)
    assert plant.packet("o", False) == pytest.approx(-40e-15)
    assert Integrator(parameters, 20e-12).packet("x", True) == pytest.approx(4e-12)


@pytest.mark.parametrize("c_x, d_set", [(0.2e-12, 5), (2e-12, 50), (20e-12, 400)])
def test_ideal_blocks_give_k_d_over_n(c_x, d_set):
    parameters = model.ideal()
    error, _, n_fwd, n_rev, solved = model.ratio_error(parameters, c_x, d_set, mode="pf")
    ideal_n = 100 * d_set * parameters.c_o / c_x
    assert abs(n_fwd - ideal_n) <= 1 and abs(n_rev - ideal_n) <= 1
    assert abs(error) < 100 / n_fwd
    assert abs(solved) < 100 / n_fwd


def test_picofarad_full_scale_d_set():
    assert model.full_scale_d_set(20e-12, 200e-15, mode="pf") == 32111
    assert model.full_scale_d_set(0.2e-12, 200e-15, mode="pf") == 321
    assert model.full_scale_d_set(20e-15, 200e-15) == 3211


@pytest.mark.parametrize("k, expected", [(101.0, -0.990), (99.0, 1.010), (102.0, -1.961)])
def test_measured_k_shows_as_error(k, expected):
    # the counts are read with K = 100 while C_X couples V_P/k
    parameters = model.with_changes(model.ideal(), k=k)
    error = model.ratio_error(parameters, 2e-12, d_set=1000, mode="pf")[0]
    assert error == pytest.approx(expected, abs=0.02)


def test_finite_gain_follows_c_x_at_nf():
    # 20 pF at NF: C_NF/A0 = 21.2 pF/5000 = 4.24 fF/V, and the modes' dwells
    # one C_X step apart leave -k*(1 + Q_X/Q_O)/(2*C_INT); at 19.3 pF the
    # dwell walks over the whole step
    parameters = model.ideal(a0=5000.0)
    c_x = 19.3e-12
    ratio = c_x / (100 * parameters.c_o)
    slope = (parameters.c_nf + c_x) / parameters.a0
    expected = -slope * (1 + ratio) / (2 * parameters.c_int) * 100
    assert expected == pytest.approx(-0.20, abs=0.01)
    error = model.ratio_error(parameters, c_x, d_set=8000, mode="pf")[0]
    assert error == pytest.approx(expected, rel=0.15)
    halved = model.ratio_error(model.with_changes(parameters, a0=2500.0), c_x, d_set=8000, mode="pf")[0]
    assert halved == pytest.approx(2 * error, rel=0.15)


def test_slope_change_with_c_x_is_interpolated():
    parameters = model.ideal(slope={True: 1e-15, False: 1.2e-15}, slope_cx=((20e-12, 3e-15),))
    assert parameters.slope_at(0.0, True) == pytest.approx(1e-15)
    assert parameters.slope_at(10e-12, True) == pytest.approx(2.5e-15)
    assert parameters.slope_at(10e-12, False) == pytest.approx(2.7e-15)
    assert parameters.slope_at(40e-12, True) == pytest.approx(4e-15)
    assert parameters.total_slope(20e-12, True) == pytest.approx(4e-15 + (1.2e-12 + 20e-12) / 1e12)


def test_slope_change_acts_like_finite_gain():
    # a change of C_NF/A0 at 19.3 pF adds what halving A0 would
    c_x = 19.3e-12
    base = model.ideal(a0=10000.0)
    change = ((c_x, (base.c_nf + c_x) / 10000.0),)
    changed = model.ideal(a0=10000.0, slope_cx=change)
    halved = model.ideal(a0=5000.0)
    first = model.ratio_error(changed, c_x, d_set=8000, mode="pf")[0]
    second = model.ratio_error(halved, c_x, d_set=8000, mode="pf")[0]
    assert first == pytest.approx(second, rel=0.1)
    assert first == pytest.approx(2 * model.ratio_error(base, c_x, d_set=8000, mode="pf")[0], rel=0.15)


@pytest.mark.parametrize("residue", [40e-18, -40e-18])
def test_stretched_residue_leaves_its_square_in_the_picofarad_mode(residue):
    # 40 aC on every coupling against a 0.4 fC packet at 0.2 pF: -(e/Q_X)^2
    # = -1 % after the harmonic mean, removed by the two-mode solution; the
    # femtofarad mode never sees it
    parameters = model.ideal(residue_pf=((20e-12, residue),))
    assert parameters.residue_at(0.2e-12) == residue
    error, _, n_fwd, n_rev, solved = model.ratio_error(parameters, 0.2e-12, d_set=200, mode="pf")
    assert error == pytest.approx(-1.0, abs=0.03)
    assert abs(solved) < 0.02
    assert (n_fwd < n_rev) == (residue > 0)
    femto = model.ratio_error(parameters, 2e-15, d_set=300)[0]
    assert abs(femto) < 0.02


def test_stretched_residue_is_interpolated():
    parameters = model.ideal(residue_pf=((0.2e-12, -10e-18), (20e-12, -30e-18)))
    assert parameters.residue_at(10.1e-12) == pytest.approx(-20e-18)
    assert parameters.residue_at(0.1e-12) == pytest.approx(-10e-18)
    assert model.ideal().residue_at(2e-12) == 0.0


def test_picofarad_window_noise_follows_c_x():
    # power linear in C_X between the fitted points, held beyond them
    parameters = model.ideal(kt=4.14e-21, nf_noise=100e-6, nf_reset=200e-6, c_nf_eff=C_NF_EFF,
                             window_pf=((0.2e-12, 300e-18), (20e-12, 1000e-18)),
                             reset_pf=((0.2e-12, 400e-18), (20e-12, 4000e-18)))
    total, reset, s4, window = parameters.charge_noise(20e-12, "pf")
    assert window == pytest.approx(1000e-18)
    assert reset == pytest.approx(4000e-18)
    assert s4 == pytest.approx(np.sqrt(4.14e-21 * 21.45e-12 * 2e-12 / 23.45e-12), rel=1e-6)
    middle = parameters.charge_noise(10.1e-12, "pf")
    assert middle[3] == pytest.approx(np.sqrt((300e-18 ** 2 + 1000e-18 ** 2) / 2), rel=1e-6)
    assert middle[1] == pytest.approx(np.sqrt((400e-18 ** 2 + 4000e-18 ** 2) / 2), rel=1e-6)
    assert parameters.charge_noise(0.1e-12, "pf")[3] == pytest.approx(300e-18)
    assert parameters.charge_noise(0.1e-12, "pf")[1] == pytest.approx(400e-18)
    # the femtofarad mode keeps its voltages at NF
    assert parameters.charge_noise(2e-15)[3] == pytest.approx(1.202e-12 * 100e-6)
    assert parameters.charge_noise(2e-15)[1] == pytest.approx(1.452e-12 * 200e-6)


def test_picofarad_noise_has_the_rms_it_was_set_to():
    parameters = model.ideal(window_pf=((0.2e-12, 500e-18), (20e-12, 1000e-18)))
    plant = Integrator(parameters, 20e-12, seed=5, mode="pf")
    assert plant.q_noise == pytest.approx(1000e-18)


@pytest.mark.parametrize("changes", [{"nf_noise": 100e-6}, {"nf_reset": 100e-6, "c_nf_eff": C_NF_EFF}])
def test_picofarad_noise_never_fitted_fails(changes):
    parameters = model.with_changes(model.ideal(), **changes)
    with pytest.raises(ModelError):
        Integrator(parameters, 2e-12, mode="pf")
    assert Integrator(model.ideal(), 2e-12, mode="pf").q_noise == 0.0


@pytest.mark.parametrize("rising", [True, False])
def test_buffer_settling_lowers_the_c_x_packets_of_its_edge(rising):
    # 1 % of the step missing on one edge: that mode reads 1 % low, the
    # other not at all, and C_O keeps its packet
    parameters = model.ideal(vp_settle={rising: 0.01, not rising: 0.0})
    figures = model.packet_ratio(parameters, 2e-12, d_set=20, conversions=2, mode="pf")
    low, other = ("err_fwd_pct", "err_rev_pct") if rising else ("err_rev_pct", "err_fwd_pct")
    assert figures[low] == pytest.approx(-1.0, abs=0.01)
    assert figures[other] == pytest.approx(0.0, abs=0.01)
    plant = Integrator(parameters, 2e-12, mode="pf")
    assert plant.packet("o", rising) == pytest.approx((1 if rising else -1) * 40e-15)
    femto = model.packet_ratio(parameters, 10e-15, d_set=2, conversions=2)
    assert abs(femto["err_pct"]) < 1e-9


def test_picofarad_packet_ratio_of_ideal_blocks():
    for c_x in (2e-12, 20e-12):
        figures = model.packet_ratio(model.ideal(), c_x, d_set=2, mode="pf")
        for name in ("err_pct", "two_mode_err_pct", "counted_ratio_err_pct"):
            assert abs(figures[name]) < 1e-7, name


def test_picofarad_packet_ratio_two_mode_removes_a_common_residue():
    # 32 aC common to every coupling against packets of 4 fC (C_X at 2 pF)
    # and 40 fC moves each mode by +/-(e/Q_X + e/Q_O) = +/-0.88 %
    edges = {(kind, rising): Edge(offset=32e-18) for kind in "xo" for rising in (True, False)}
    figures = model.packet_ratio(model.ideal(edges=edges), 2e-12, d_set=20, conversions=2, mode="pf")
    assert figures["err_fwd_pct"] == pytest.approx(0.88, abs=0.01)
    assert figures["err_rev_pct"] == pytest.approx(-0.88, abs=0.01)
    assert abs(figures["two_mode_err_pct"]) < 1e-3


@pytest.mark.parametrize("mode", ["nf", "PF", None])
def test_unknown_mode_fails(mode):
    with pytest.raises(ModelError):
        Integrator(model.ideal(), 2e-12, mode=mode)
    with pytest.raises(ModelError):
        model.packet_ratio(model.ideal(), 2e-12, mode=mode)


@pytest.mark.parametrize("changes", [{"k": 0.0}, {"k": float("nan")},
                                     {"vp_settle": {True: 1.0, False: 0.0}},
                                     {"vp_settle": {True: 0.0}},
                                     {"window_pf": ((20e-12, 1e-15), (2e-12, 1e-15))},
                                     {"window_pf": ((2e-12, -1e-15),)},
                                     {"reset_pf": ((2e-12, -1e-15),)},
                                     {"reset_pf": ((20e-12, 1e-15), (2e-12, 1e-15))},
                                     {"slope_cx": ((0.0, 1e-15),)},
                                     {"residue_pf": ((20e-12, 1e-18), (2e-12, 1e-18))},
                                     {"slope_cx": ((2e-12,),)}])
def test_bad_picofarad_parameter_fails(changes):
    with pytest.raises(ModelError):
        model.with_changes(model.ideal(), **changes).check()


@pytest.mark.parametrize("errors", [(-0.3, 0.1, 0.05), (0.05, 0.1, -0.3)])
def test_picofarad_worst_error_in_both_orders(monkeypatch, errors):
    from dacite import model_bench
    capacitances = (0.2e-12, 2e-12, 20e-12)
    results = [(c_x, error, 10, 1000, 1000, error / 10) for c_x, error in zip(capacitances, errors)]
    calls = []

    def fake_sweep(parameters, values, seed=1, mode="ff"):
        calls.append(mode)
        return results
    monkeypatch.setattr(model_bench, "sweep", fake_sweep)
    figures = model_bench.pf_sweep_figures(model.ideal(), 1)
    assert calls == ["pf"]
    assert figures["pf_ratio_err_pct"] == pytest.approx(0.3)
    assert figures["pf_two_mode_err_pct"] == pytest.approx(0.03)
    assert figures["pf_err_0p2_pct"] == errors[0]
    assert figures["pf_err_2_pct"] == errors[1]
    assert figures["pf_err_20_pct"] == errors[2]
    assert figures["pf_err2_20_pct"] == pytest.approx(errors[2] / 10)


def test_picofarad_slope_term_at_20_pf():
    # 5 fF/V with Q_X = Q_O gives k/C_INT = 0.25 %
    total = 5e-15 - (1.2e-12 + 20e-12) / 5000.0
    parameters = model.ideal(a0=5000.0, slope={True: total, False: total},
                             window_pf=((0.2e-12, 300e-18), (20e-12, 1000e-18)))
    from dacite import model_bench
    figures = model_bench.pf_parameter_figures(parameters)
    assert figures["pf_slope_rise_20_af"] == pytest.approx(5000)
    assert figures["pf_gain_slope_20_af"] == pytest.approx(21.2e-12 / 5000 * 1e18)
    assert figures["pf_slope_term_20_pct"] == pytest.approx(0.25)
    assert figures["pf_q_noise_window_20_ac"] == pytest.approx(1000)
    assert figures["pf_q_noise_window_0p2_ac"] == pytest.approx(300)
