# ----------------------------------------------------------------------
# test_coupling.py   extracted coupling on known netlists
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from dacite.coupling import NetlistError, cell_lines, coupling_figures, value

CASE = Path(__file__).parent / "cases" / "extracted_core.spice"


def figures_of(text, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return coupling_figures(cell_lines(path))


def test_known_couplings():
    figures = coupling_figures(cell_lines(CASE))
    assert figures["xdrv_nf_af"] == pytest.approx(1.0)
    assert figures["xdrv_vl_af"] == pytest.approx(2.0)
    assert figures["odrv_nf_af"] == pytest.approx(0.25)
    assert figures["odrv_vl_af"] == pytest.approx(80.0)
    assert figures["vp_nf_af"] == pytest.approx(1.0)
    assert figures["vp_vl_af"] == pytest.approx(3.0)
    assert figures["g3_nf_af"] == pytest.approx(0.09)
    assert figures["g1_vl_af"] == pytest.approx(0.3)


def test_mim_devices_are_not_coupling():
    figures = coupling_figures(cell_lines(CASE))
    assert figures["odrv_nf_af"] == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [("0.3a", "0.1a"), ("0.1a", "0.3a")])
def test_worst_gate_in_both_orders(tmp_path, first, second):
    text = CASE.read_text().replace("C8 G3 NF 0.09a", f"C8 G3 NF {first}").replace("C9 NF G1 0.02a", f"C9 NF G1 {second}")
    figures = figures_of(text, tmp_path)
    assert figures["gate_nf_af"] == pytest.approx(0.3)
    assert figures["g3_nf_af"] == pytest.approx(float(first[:-1]))
    assert figures["g1_nf_af"] == pytest.approx(float(second[:-1]))


def test_scale_suffixes():
    assert value("2f") == pytest.approx(2e-15)
    assert value("2fF") == pytest.approx(2e-15)
    assert value("2a") == pytest.approx(2e-18)
    assert value("2e-18") == pytest.approx(2e-18)
    assert value("c=1.5p") == pytest.approx(1.5e-12)
    assert value("1meg") == pytest.approx(1e6)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(NetlistError):
        figures_of(CASE.read_text().replace("C7 VL VP 3a", "C7 VL VP three"), tmp_path)


def test_missing_port_fails(tmp_path):
    with pytest.raises(NetlistError):
        figures_of(CASE.read_text().replace(" G4D XDRV", " XDRV"), tmp_path)


def test_schematic_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("C"))
    with pytest.raises(NetlistError):
        figures_of(text, tmp_path)


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(NetlistError):
        figures_of(CASE.read_text().replace("dac_core", "dac_corex"), tmp_path)
    with pytest.raises(NetlistError):
        cell_lines(tmp_path / "none.spice")
