# ----------------------------------------------------------------------
# test_residue.py   residue bench figures on known records
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from dacite import residue
from dacite.residue import load, residue_figures
from dacite.waves import RecordError
from synthetic import make_residue_record, write_record

CASES = Path(__file__).parent / "cases"


def figures_of(**known):
    return residue_figures(make_residue_record(**known))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_signed_residue_of_each_edge():
    figures = figures_of(rise=3e-18, fall=-2e-18)
    assert figures["residue_rise_ac"] == pytest.approx(3.0, rel=1e-3)
    assert figures["residue_fall_ac"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["residue_ac"] == pytest.approx(0.5, rel=1e-3)


def test_factor_of_two_and_sign():
    assert figures_of(rise=6e-18, fall=6e-18)["residue_ac"] == pytest.approx(6.0, rel=1e-3)
    assert figures_of(rise=-6e-18, fall=-6e-18)["residue_ac"] == pytest.approx(-6.0, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(4e-18, 1e-18), (1e-18, 4e-18)])
def test_edges_kept_apart_in_both_orders(rise, fall):
    figures = figures_of(rise=rise, fall=fall)
    assert figures["residue_rise_ac"] == pytest.approx(rise * 1e18, rel=1e-3)
    assert figures["residue_fall_ac"] == pytest.approx(fall * 1e18, rel=1e-3)
    assert figures["residue_ac"] == pytest.approx(2.5, rel=1e-3)


def test_first_window_of_each_edge_left_out():
    figures = figures_of(rise=1e-18, fall=1e-18, first=50e-18)
    assert figures["residue_rise_ac"] == pytest.approx(1.0, rel=1e-3)
    assert figures["residue_fall_ac"] == pytest.approx(1.0, rel=1e-3)


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

def test_c_x_present_fails():
    with pytest.raises(RecordError):
        figures_of(c_x=10e-15)


@pytest.mark.parametrize("cycles", [[False] * 2 + [True] * 3, [False] * 3 + [True] * 4,
                                    [False] * 3])
def test_wrong_window_count_fails(cycles):
    with pytest.raises(RecordError):
        figures_of(cycles=cycles)


def test_falling_window_with_rev_low_fails():
    record = make_residue_record()
    record["rev"][:] = 0.0
    record["rev"][-1] = 1.8
    with pytest.raises(RecordError):
        residue_figures(record)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_header.dat"])
def test_garbled_records(tmp_path, monkeypatch, case):
    (tmp_path / "residue.dat").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main() == 1


def test_run_prints_figures(tmp_path, monkeypatch, capsys):
    write_record(make_residue_record(rise=2e-18, fall=4e-18), tmp_path / "residue.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main() == 0
    assert "residue_ac = 3" in capsys.readouterr().out
