# ----------------------------------------------------------------------
# test_packet.py   packet ratio and count figures on known records
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from dacite.conversion import count_figures, load, packet_figures
from dacite.cycles import counted
from dacite.ratio import count_errors, harmonic_mean, ratio_from_counts
from dacite.waves import RecordError
from synthetic import make_record, write_record


# ----------------------------------------------------------------------
# Packet ratio
# ----------------------------------------------------------------------

def test_exact_packets_give_zero_error():
    figures = packet_figures(make_record())
    assert figures["c_o_ff"] == pytest.approx(200.0, rel=1e-6)
    assert figures["ratio_fwd"] == pytest.approx(0.05, rel=1e-6)
    assert figures["ratio_rev"] == pytest.approx(0.05, rel=1e-6)
    assert figures["ratio_err_pct"] < 1e-4


def test_switch_overlap_at_hand_over_is_no_reset():
    # S3 still high for one sample as S4 closes, as the pins do at tt
    record = make_record()
    s3, s4 = record["s3_v"], record["s4_v"]
    closing = [index for index in range(1, len(s4)) if s4[index] > 0.9 and s4[index - 1] < 0.9]
    for index in closing:
        s3[index] = 1.8
    figures = packet_figures(record)
    assert figures["ratio_fwd"] == pytest.approx(0.05, rel=1e-6)
    assert figures["ratio_err_pct"] < 1e-4


def test_known_ratio_error():
    # each mode 0.4 % high: the mean keeps it
    figures = packet_figures(make_record(gain_fwd=1.004, gain_rev=1.004))
    assert figures["ratio_err_pct"] == pytest.approx(0.4, rel=1e-3)
    assert figures["residue_pct"] == pytest.approx(0.0, abs=1e-6)


def test_factor_of_two_in_c_x_is_seen():
    figures = packet_figures(make_record(gain_fwd=2.0, gain_rev=2.0))
    assert figures["ratio_err_pct"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("forward, reverse", [(1.02, 0.99), (0.99, 1.02)])
def test_unequal_modes_in_both_orders(forward, reverse):
    figures = packet_figures(make_record(gain_fwd=forward, gain_rev=reverse))
    assert figures["err_fwd_pct"] == pytest.approx((forward - 1) * 100, rel=1e-3)
    assert figures["err_rev_pct"] == pytest.approx((reverse - 1) * 100, rel=1e-3)
    assert figures["residue_pct"] == pytest.approx((reverse - forward) / 2 * 100, rel=1e-3)
    expected = 2 / (1 / forward + 1 / reverse) - 1
    assert figures["ratio_err_pct"] == pytest.approx(abs(expected) * 100, rel=1e-3)


def test_constant_residue_splits_between_modes():
    # a step added to every coupling raises one mode and lowers the other
    figures = packet_figures(make_record(residue=20e-6))
    assert figures["err_fwd_pct"] * figures["err_rev_pct"] < 0
    assert abs(figures["residue_pct"]) > 1.0
    assert figures["ratio_err_pct"] < abs(figures["residue_pct"]) / 10


def test_packets_moving_vl_the_same_way_fail():
    with pytest.raises(RecordError):
        packet_figures(make_record(gain_fwd=-1.0))


@pytest.mark.parametrize("moves", [{1: 1e-6, 3: 3e-6}, {1: 3e-6, 3: 1e-6}])
def test_vcm_movement_is_the_largest(moves):
    figures = packet_figures(make_record(vcm_moves=moves))
    assert figures["vcm_move_uv"] == pytest.approx(3.0, rel=1e-3)


# ----------------------------------------------------------------------
# Two-mode solution and counted couplings
# ----------------------------------------------------------------------

def test_two_mode_removes_a_common_residue():
    # 40 uV on every coupling is 80 aC, 4 % of a 10 fF packet and 0.2 % of
    # C_O's: the harmonic mean keeps about -(4 %)^2, the two-mode solution nothing
    figures = packet_figures(make_record(residue=40e-6))
    assert figures["err_fwd_pct"] == pytest.approx((0.96 / 1.002 - 1) * 100, rel=1e-3)
    assert figures["err_rev_pct"] == pytest.approx((1.04 / 0.998 - 1) * 100, rel=1e-3)
    assert figures["ratio_err_pct"] == pytest.approx(0.168, rel=0.01)
    assert abs(figures["two_mode_err_pct"]) < 1e-3


def test_two_mode_keeps_a_common_gain():
    figures = packet_figures(make_record(gain_fwd=1.004, gain_rev=1.004))
    assert figures["two_mode_err_pct"] == pytest.approx(0.4, rel=1e-3)


def test_search_couplings_are_not_counted():
    # each mode searches with five C_X couplings 10 % large, then counts
    # one C_O and two C_X couplings: 7.14 % over all, nothing over the counted
    figures = packet_figures(make_record(search_gain=1.1))
    assert figures["err_fwd_pct"] == pytest.approx(100 * 0.5 / 7, rel=1e-3)
    assert figures["err_rev_pct"] == pytest.approx(100 * 0.5 / 7, rel=1e-3)
    assert abs(figures["counted_err_fwd_pct"]) < 1e-4
    assert abs(figures["counted_err_rev_pct"]) < 1e-4
    assert abs(figures["counted_ratio_err_pct"]) < 1e-4


@pytest.mark.parametrize("forward, reverse", [(1.02, 0.99), (0.99, 1.02)])
def test_counted_modes_in_both_orders(forward, reverse):
    figures = packet_figures(make_record(gain_fwd=forward, gain_rev=reverse, search_gain=1.1))
    assert figures["counted_err_fwd_pct"] == pytest.approx((forward - 1) * 100, rel=1e-3)
    assert figures["counted_err_rev_pct"] == pytest.approx((reverse - 1) * 100, rel=1e-3)
    expected = 2 / (1 / forward + 1 / reverse) - 1
    assert figures["counted_ratio_err_pct"] == pytest.approx(expected * 100, rel=1e-3)


def test_counted_part_starts_at_the_first_c_o_after_c_x():
    kinds = ["probe", "o", "o", "x", "x", "o", "x", "o", "probe", "x", "o", "x"]
    starts = [True] + [False] * 7 + [True] + [False] * 3
    assert counted(kinds, starts) == [False] * 5 + [True] * 3 + [False] * 2 + [True] * 2


@pytest.mark.parametrize("pattern, missing", [
    (["probe", "o", "x", "x", "x", "x"], "counted C_X and 0 counted C_O"),
    (["probe", "x", "x", "o", "o", "o"], "0 counted C_X"),
])
def test_mode_without_counted_couplings_fails(pattern, missing):
    with pytest.raises(RecordError, match=missing):
        packet_figures(make_record(pattern=pattern))


# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("n_fwd, n_rev, forward, reverse", [(41, 39, 1, 1), (42, 40, 2, 0), (40, 42, 0, 2)])
def test_count_errors_pick_the_worse(n_fwd, n_rev, forward, reverse):
    figures = count_figures(make_record(n_fwd=n_fwd, n_rev=n_rev))
    assert figures["count_err_fwd"] == pytest.approx(forward, abs=1e-3)
    assert figures["count_err_rev"] == pytest.approx(reverse, abs=1e-3)
    assert figures["count_err"] == pytest.approx(max(forward, reverse), abs=1e-3)


def test_active_power():
    figures = count_figures(make_record(power=0.85e-3))
    assert figures["p_active_mw"] == pytest.approx(0.85, rel=1e-6)


def test_ratio_from_counts():
    assert ratio_from_counts(2, 20, 20) == pytest.approx(0.1)
    assert ratio_from_counts(2, 18, 22) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        ratio_from_counts(2, 0, 20)
    with pytest.raises(ValueError):
        ratio_from_counts(0, 20, 20)


def test_harmonic_mean_and_count_errors():
    assert harmonic_mean(0.1, 0.1) == pytest.approx(0.1)
    assert harmonic_mean(0.1, 0.3) == pytest.approx(0.15)
    assert count_errors(2, 21, 19, 0.1) == pytest.approx((1, 1, 1))
    with pytest.raises(ValueError):
        harmonic_mean(-0.1, 0.1)


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_written_record_reads_back(tmp_path):
    write_record(make_record(), tmp_path / "wave.dat")
    (tmp_path / "run.log").write_text((CASES / "cosim_in_step.log").read_text())
    figures = packet_figures(load(tmp_path))
    assert figures["ratio_err_pct"] < 1e-3


def test_cosim_out_of_step_fails(tmp_path):
    write_record(make_record(), tmp_path / "wave.dat")
    (tmp_path / "run.log").write_text((CASES / "cosim_out_of_step.log").read_text())
    with pytest.raises(RecordError, match="out of step"):
        load(tmp_path)


def test_missing_run_log_fails(tmp_path):
    write_record(make_record(), tmp_path / "wave.dat")
    with pytest.raises(RecordError, match="log"):
        load(tmp_path)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_header.dat"])
def test_garbled_records(tmp_path, case):
    source = CASES / case
    (tmp_path / "wave.dat").write_text(source.read_text())
    with pytest.raises(RecordError):
        load(tmp_path)


def test_missing_column(tmp_path):
    record = make_record()
    del record["q_out"]
    write_record(record, tmp_path / "wave.dat")
    with pytest.raises(RecordError):
        load(tmp_path)


@pytest.mark.parametrize("done, err", [(False, False), (True, True)])
def test_unfinished_conversion_fails(tmp_path, done, err):
    write_record(make_record(done=done, err=err), tmp_path / "wave.dat")
    with pytest.raises(RecordError):
        load(tmp_path)


# ----------------------------------------------------------------------
# Memory
# ----------------------------------------------------------------------

def test_no_memory_on_exact_packets():
    figures = packet_figures(make_record())
    assert abs(figures["memory_pct"]) < 1e-6


@pytest.mark.parametrize("forward, reverse", [(0.04, 0.09), (0.09, 0.04)])
def test_memory_growth_of_each_mode_in_both_orders(forward, reverse):
    figures = packet_figures(make_record(growth_fwd=forward, growth_rev=reverse))
    assert figures["memory_fwd_pct"] == pytest.approx(forward * 100, rel=1e-3)
    assert figures["memory_rev_pct"] == pytest.approx(reverse * 100, rel=1e-3)
    assert figures["memory_pct"] == pytest.approx(9.0, rel=1e-3)


def test_memory_shrinking_step_keeps_its_sign():
    figures = packet_figures(make_record(growth_fwd=-0.02))
    assert figures["memory_fwd_pct"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["memory_pct"] == pytest.approx(2.0, rel=1e-3)


def test_memory_needs_steady_steps():
    with pytest.raises(RecordError):
        packet_figures(make_record(pattern=["probe", "o", "x", "x", "o", "x"]))


@pytest.mark.parametrize("residue", [32e-18, -32e-18])
def test_full_scale_figure_of_a_sample(residue):
    # the 2 fF figure of a mismatch sample: -0.64 % for 32 aC, its size
    # as the row's figure, and the two-mode solution near zero
    from dacite import model
    from dacite.model import Edge
    from dacite.packet import full_scale
    edges = {(kind, rising): Edge(offset=residue) for kind in "xo" for rising in (True, False)}
    figures = full_scale(model.ideal(edges=edges))
    assert figures["full_2f_signed_pct"] == pytest.approx(-0.64, abs=0.02)
    assert figures["full_2f_pct"] == pytest.approx(0.64, abs=0.02)
    assert abs(figures["full_2f_two_mode_pct"]) < 0.01
    assert 250 < figures["full_2f_d_set"] < 330
# ----------------------------------------------------------------------
# Picofarad mode
# ----------------------------------------------------------------------

def test_picofarad_packets_are_read_with_k():
    # packets of 2 pF at V_P/100 look like 20 fF packets at V_P
    record = make_record(c_x=20e-15, half=500e-9, step=5e-9)
    record["c_x"] = record["c_x"] * 100
    figures = packet_figures(record, "pf")
    assert abs(figures["ratio_err_pct"]) < 1e-6
    assert figures["ratio_ideal"] == pytest.approx(0.1, rel=1e-3)
    assert packet_figures(record)["ratio_err_pct"] == pytest.approx(99.0, rel=1e-6)


def test_packet_bench_with_an_unknown_mode_fails(monkeypatch):
    from dacite import packet
    from dacite.model import ModelError
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        packet.figures("packet.sp", "nf")


@pytest.mark.parametrize("n_fwd, n_rev, forward, reverse", [(42, 40, 2, 0), (40, 42, 0, 2)])
def test_picofarad_counts_are_read_with_k(n_fwd, n_rev, forward, reverse):
    # 1 pF in the picofarad mode counts as 10 fF does in the femtofarad
    # mode: 100*2*200 fF/1 pF = 40 with D = 2
    record = make_record(c_x=10e-15, n_fwd=n_fwd, n_rev=n_rev, half=500e-9, step=5e-9)
    record["c_x"] = record["c_x"] * 100
    figures = count_figures(record, "pf")
    assert figures["count_err_fwd"] == pytest.approx(forward, abs=1e-3)
    assert figures["count_err_rev"] == pytest.approx(reverse, abs=1e-3)
    assert figures["cx_over_co"] == pytest.approx(100 * 4 / (n_fwd + n_rev))
    with pytest.raises(ValueError):
        count_figures(record, "nf")


def test_given_c_o_sets_the_ideal_ratio():
    # the picofarad packet takes C_O from the block runs; twice C_O halves
    # the ideal ratio, and a C_O of zero fails
    record = make_record(c_x=20e-15, half=500e-9, step=5e-9)
    record["c_x"] = record["c_x"] * 100
    figures = packet_figures(record, "pf", c_o=400e-15)
    assert figures["ratio_ideal"] == pytest.approx(0.05, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(100.0, rel=1e-3)
    with pytest.raises(RecordError):
        packet_figures(record, "pf", c_o=0.0)


def test_picofarad_held_edges_need_the_stretched_timing():
    # at M = 1 no C_O edge stays held for 900 ns
    record = make_record(c_x=20e-15)
    with pytest.raises(RecordError):
        count_figures(record, "pf")
