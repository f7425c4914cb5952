# ----------------------------------------------------------------------
# test_settle.py   settle bench figures on known records
# ----------------------------------------------------------------------

import pytest

from dacite import settle
from dacite.settle import all_figures, load, settle_figures
from dacite.waves import RecordError
from synthetic import make_settle_record, write_record


def figures_of(**known):
    return settle_figures(make_settle_record(**known))[0]


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_residue_is_window_and_gap_together():
    figures = figures_of(residue_window=2e-18, residue_gap=1e-18)
    assert figures["residue_x_rise_ac"] == pytest.approx(3.0, rel=1e-3)
    assert figures["residue_x_fall_ac"] == pytest.approx(3.0, rel=1e-3)
    assert figures["residue_ac"] == pytest.approx(3.0, rel=1e-3)


def test_residue_factor_of_two_and_sign():
    assert figures_of(residue_window=4e-18, residue_gap=2e-18)["residue_ac"] == pytest.approx(6.0, rel=1e-3)
    figures = figures_of(residue_window=-2e-18, residue_gap=-1e-18)
    assert figures["residue_x_rise_ac"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["residue_ac"] == pytest.approx(3.0, rel=1e-3)


def test_clean_record_has_no_memory():
    figures = figures_of()
    assert figures["memory_pct"] < 1e-9
    assert abs(figures["memory_o_fall_lost_pct"]) < 1e-9
    assert figures["settle_err_pct"] < 1e-9
    assert figures["vcm_next_uv"] < 1e-9


def test_memory_shares_of_each_window():
    figures = figures_of(shares={"fall": [4e-4, 2e-4, 1e-4, 0.5e-4]})
    expected = [0.04, 0.02, 0.01, 0.005]
    for number, share in enumerate(expected, start=1):
        assert figures[f"memory_o_fall_w{number}_pct"] == pytest.approx(share, rel=1e-3)
    assert figures["memory_pct"] == pytest.approx(sum(expected), rel=1e-3)


def test_memory_against_the_packet_is_negative():
    figures = figures_of(shares={"rise": [-3e-4, 0, 0, 0]})
    assert figures["memory_o_rise_w1_pct"] == pytest.approx(-0.03, rel=1e-3)
    assert figures["memory_pct"] == pytest.approx(0.03, rel=1e-3)


def test_lost_share():
    figures = figures_of(lost={"fall": -3.5e-3, "rise": -1e-3})
    assert figures["memory_o_fall_lost_pct"] == pytest.approx(-0.35, rel=1e-3)
    assert figures["memory_o_rise_lost_pct"] == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("fall, rise", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_settling_worst_edge_in_both_orders(fall, rise):
    figures = figures_of(settling={"fall": fall, "rise": rise})
    assert figures["settle_o_fall_pct"] == pytest.approx(-fall * 100, rel=1e-3)
    assert figures["settle_o_rise_pct"] == pytest.approx(-rise * 100, rel=1e-3)
    assert figures["settle_err_pct"] == pytest.approx(0.05, rel=1e-3)


def test_steady_drift_is_not_settling():
    figures = figures_of(settling={"fall": 2e-4}, drift=30e-12)
    assert figures["settle_o_fall_pct"] == pytest.approx(-0.02, rel=1e-2)
    assert figures["drift_o_fall_pa"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("fall, rise", [(1e-6, -3e-6), (-3e-6, 1e-6)])
def test_vcm_worst_edge_in_both_orders(fall, rise):
    figures = figures_of(vcm_shift={"fall": fall, "rise": rise})
    assert figures["vcm_o_fall_uv"] == pytest.approx(fall * 1e6, rel=1e-3)
    assert figures["vcm_o_rise_uv"] == pytest.approx(rise * 1e6, rel=1e-3)
    assert figures["vcm_next_uv"] == pytest.approx(3.0, rel=1e-3)


# ----------------------------------------------------------------------
# Two tolerances
# ----------------------------------------------------------------------

def test_tolerance_difference_as_voltage():
    figures = all_figures([make_settle_record(), make_settle_record(residue_gap=1.4e-18)])
    # 0.4 aC on 2 pF
    assert figures["tolerance_uv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["fine_residue_ac"] == pytest.approx(3.4, rel=1e-3)


@pytest.mark.parametrize("fine_gap, status", [(1.4e-18, 0), (1.8e-18, 1)])
def test_run_fails_when_tolerances_disagree(tmp_path, monkeypatch, fine_gap, status):
    write_record(make_settle_record(), tmp_path / "settle_coarse.dat")
    write_record(make_settle_record(residue_gap=fine_gap), tmp_path / "settle_fine.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == status


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

def test_c_x_present_fails():
    with pytest.raises(RecordError):
        settle_figures(make_settle_record(c_x=10e-15))


def test_missing_coupling_fails():
    record = make_settle_record()
    # drop S2 from the first C_O coupling, which becomes a window with no plate
    times = record["time"]
    record["s2"][(times > 2.0e-6) & (times < 2.5e-6)] = 0.0
    with pytest.raises(RecordError):
        settle_figures(record)


def test_missing_record(tmp_path):
    write_record(make_settle_record(), tmp_path / "settle_coarse.dat")
    with pytest.raises(RecordError):
        load(tmp_path)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_header.dat"])
def test_garbled_records(tmp_path, monkeypatch, case):
    from pathlib import Path
    source = Path(__file__).parent / "cases" / case
    write_record(make_settle_record(), tmp_path / "settle_coarse.dat")
    (tmp_path / "settle_fine.dat").write_text(source.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
