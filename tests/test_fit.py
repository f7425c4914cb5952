# ----------------------------------------------------------------------
# test_fit.py   model parameters from known block records
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dacite import blocks, fit
from dacite.waves import RecordError
from synthetic import make_history_record, make_slope_record, write_record

GAIN = {"gain_db": 80.0, "vout_dc": 0.6005, "vcm_dc": 0.6}
TRIP = {"trip_fwd_mv": -10.0, "trip_rev_mv": 10.0}
NOISE = {"vn_uv": 150.0}
CHARGE = {"window_uv": 120.0, "reset_uv": 180.0, "nf_ratio": 0.72, "cx_ff": 2.0, "temp_c": 27.0}


def fitted(**known):
    return fit.parameters(GAIN, make_history_record(**known), TRIP, NOISE, CHARGE)


def white_spectrum(density=20e-9, start=1e3, stop=10e9, points=141):
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    return {"frequency": frequency, "onoise_spectrum": np.full(points, density),
            "c_x": np.full(points, 2e-15)}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_printed_figures_become_parameters():
    parameters = fitted()
    assert parameters.a0 == pytest.approx(1e4, rel=1e-6)
    assert parameters.v_r == pytest.approx(0.5e-3, rel=1e-6)
    assert parameters.trip_fwd == pytest.approx(-0.01)
    assert parameters.trip_rev == pytest.approx(0.01)
    assert parameters.noise == pytest.approx(150e-6)


def test_c_o_and_step_from_held_edges():
    parameters = fitted(c_o=210e-15, v_p=0.19)
    assert parameters.c_o == pytest.approx(210e-15, rel=1e-3)
    assert parameters.v_p == pytest.approx(0.19, rel=1e-3)
    assert parameters.c_nf == pytest.approx(1e-12 + 210e-15, rel=1e-6)


def test_residue_becomes_the_sensor_offset():
    # 2 aC in the window and 1 aC in the gap raise C_INT*(VL - NF), which
    # is charge out of NF
    parameters = fitted(residue_window=2e-18, residue_gap=1e-18)
    for rising in (True, False):
        assert parameters.edge("x", rising).offset == pytest.approx(-3e-18, abs=0.05e-18)
    doubled = fitted(residue_window=4e-18, residue_gap=2e-18)
    assert doubled.edge("x", True).offset == pytest.approx(-6e-18, abs=0.05e-18)


def test_c_o_coupling_offset_is_its_residue():
    # the record holds no finite gain, so the fit finds its opposite: the
    # C_O window ends one packet (20 mV) from V_R, down on a rising edge
    parameters = fitted(residue_window=2e-18, residue_gap=1e-18)
    finite_gain = parameters.c_nf * 0.02 / parameters.a0
    assert parameters.edge("o", True).offset == pytest.approx(-3e-18 + finite_gain, abs=0.1e-18)
    assert parameters.edge("o", False).offset == pytest.approx(-3e-18 - finite_gain, abs=0.1e-18)


def test_slope_against_vl_less_finite_gain():
    # a slope of 1 fF/V into NF, read one C_O packet away
    parameters = fitted(slope=1e-15)
    finite_gain = parameters.c_nf / parameters.a0
    for rising in (True, False):
        assert parameters.slope[rising] + finite_gain == pytest.approx(1e-15, rel=0.02)
    flipped = fitted(slope=-1e-15)
    assert flipped.slope[True] + finite_gain == pytest.approx(-1e-15, rel=0.02)


def test_memory_shares_land_on_their_edge():
    parameters = fitted(shares={"fall": [4e-4, 2e-4, 1e-4, 0.5e-4]}, lost={"rise": -1e-3})
    assert parameters.edge("o", False).window == pytest.approx((4e-4, 2e-4, 1e-4, 0.5e-4), rel=1e-2)
    assert parameters.edge("x", False).window == parameters.edge("o", False).window
    assert parameters.edge("o", True).window == pytest.approx((0, 0, 0, 0), abs=1e-7)
    assert parameters.edge("o", True).lost[0] == pytest.approx(-1e-3, rel=1e-2)
    assert parameters.edge("o", False).lost[0] == pytest.approx(0, abs=1e-7)


def test_capacitance_beside_c_int_scales_charges():
    record = make_history_record(residue_window=2e-18, residue_gap=1e-18)
    plain = fit.parameters(GAIN, record, TRIP, NOISE, CHARGE)
    beside = fit.parameters(GAIN, record, TRIP, NOISE, CHARGE, stray=(0.0, 20e-15))
    assert beside.c_int == pytest.approx(plain.c_int + 20e-15)
    assert beside.edge("x", True).offset == pytest.approx(plain.edge("x", True).offset * 1.01, rel=1e-3)


def test_charge_noise_figures_become_parameters():
    parameters = fitted()
    assert parameters.kt == pytest.approx(1.380649e-23 * 300.15, rel=1e-9)
    c_nf = parameters.c_nf + 2e-15
    assert parameters.nf_noise == pytest.approx(parameters.c_int * 120e-6 / c_nf, rel=1e-6)
    doubled = fit.parameters(GAIN, make_history_record(), TRIP, NOISE, {**CHARGE, "window_uv": 240.0})
    assert doubled.nf_noise == pytest.approx(2 * parameters.nf_noise, rel=1e-9)


def test_reset_noise_and_capacitance_at_nf_become_parameters():
    # 0.72 of C_INT at NF with 2 fF of it the sensor's
    parameters = fitted()
    assert parameters.nf_reset == pytest.approx(180e-6, rel=1e-9)
    assert parameters.c_nf_eff == pytest.approx(0.72 * parameters.c_int - 2e-15, rel=1e-9)
    reset = parameters.charge_noise(2e-15)[1]
    assert reset == pytest.approx(0.72 * parameters.c_int * 180e-6, rel=1e-9)
    doubled = fit.parameters(GAIN, make_history_record(), TRIP, NOISE, {**CHARGE, "reset_uv": 360.0})
    assert doubled.charge_noise(2e-15)[1] == pytest.approx(2 * reset, rel=1e-9)


def test_white_window_noise():
    # a flat density d gives d^2 times the band, since 1 - cos averages 1
    found = fit.window_noise(white_spectrum(20e-9))
    band = 10e9 - 1e3
    assert found == pytest.approx(20e-9 * np.sqrt(band), rel=0.01)
    assert fit.window_noise(white_spectrum(40e-9)) == pytest.approx(2 * found, rel=1e-9)


def test_reset_takes_away_slow_noise():
    # a density confined far below the window's 5 MHz barely counts, one
    # near it counts about twice over
    spectrum = white_spectrum(1e-12, points=4001)
    frequency = spectrum["frequency"]
    slow = dict(spectrum, onoise_spectrum=np.where(frequency < 10e3, 1e-6, 1e-15))
    assert fit.window_noise(slow) < 1e-6 * np.sqrt(10e3) * 0.01
    peak = 1 / (2 * fit.WINDOW)
    near = dict(spectrum, onoise_spectrum=np.where(abs(frequency / peak - 1) < 0.05, 1e-6, 1e-15))
    inside = (frequency > peak * 0.95) & (frequency < peak * 1.05)
    band = frequency[inside][-1] - frequency[inside][0]
    assert fit.window_noise(near) ** 2 == pytest.approx(2e-12 * band, rel=0.15)


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def test_record_with_c_x_fails():
    with pytest.raises(RecordError):
        fit.parameters(GAIN, make_history_record(c_x=10e-15), TRIP, NOISE, CHARGE)


def test_record_without_held_edges_fails():
    record = make_history_record()
    record["q_out"] = record["q_out"] * 0
    with pytest.raises(RecordError):
        fit.parameters(GAIN, record, TRIP, NOISE, CHARGE)


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        fit.parameters({"gain_db": 80.0}, make_history_record(), TRIP, NOISE, CHARGE)


@pytest.mark.parametrize("name", ["window_uv", "reset_uv", "nf_ratio", "cx_ff", "temp_c"])
def test_missing_charge_noise_figure_fails(name):
    charge = {key: value for key, value in CHARGE.items() if key != name}
    with pytest.raises(RecordError):
        fit.parameters(GAIN, make_history_record(), TRIP, NOISE, charge)


@pytest.mark.parametrize("name, value", [("window_uv", 0.0), ("window_uv", float("nan")),
                                         ("window_uv", -120.0), ("window_uv", 1e6),
                                         ("reset_uv", 0.0), ("reset_uv", float("nan")),
                                         ("nf_ratio", 0.0), ("nf_ratio", float("inf")),
                                         ("nf_ratio", 1e-3), ("cx_ff", -2.0), ("temp_c", 1e4)])
def test_garbled_charge_noise_figure_fails(name, value):
    with pytest.raises(RecordError):
        fit.parameters(GAIN, make_history_record(), TRIP, NOISE, {**CHARGE, name: value})


def test_narrow_or_empty_spectrum_fails():
    with pytest.raises(RecordError):
        fit.window_noise(white_spectrum(stop=100e6))
    spectrum = white_spectrum()
    spectrum["onoise_spectrum"][5] = 0.0
    with pytest.raises(RecordError):
        fit.window_noise(spectrum)


def test_stray_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt dac_core VDD VSS NF VL OUTS XDRV\n"
        "C1 NF VSS 30f\nC2 VL NF 9f\nC3 NF OUTS 1f\nC4 XDRV VSS 5f\n.ends\n")
    ground, beside = fit.nf_stray(netlist)
    assert ground == pytest.approx(30e-15)
    assert beside == pytest.approx(10e-15)
    with pytest.raises(RecordError):
        fit.nf_stray(tmp_path / "none.spice")


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

def noise_log(trip_fwd=-9.5, trip_rev=10.3, tau=600e-12):
    lines = [f"decision {value:g} {1e-9 - tau * math.log(abs(value)):.6e} {int(value > 0)}"
             for value in (4e-3, -4e-3, 1.3e-3, -1.3e-3, 0.4e-3, -0.4e-3)]
    lines += ["vn_pre_uv = 88.0", "latch_nv_rthz = 2.0", "t_pulse_ps = 15500"]
    if trip_fwd is not None:
        lines.append(f"trip_fwd_mv = {trip_fwd}")
    if trip_rev is not None:
        lines.append(f"trip_rev_mv = {trip_rev}")
    return "\n".join(lines) + "\n"


def fake_ngspice(made, compnoise, ratio_line="nf_ratio = 0.72\n", reset=None):
    """Stands in for ngspice: each block run's log and records by its folder."""
    def run(command, cwd, stdout, **_):
        name = cwd.name
        made.append(name)
        if name == "ota":
            stdout.write("gain_db = 80\nvout_dc = 0.6005\nvcm_dc = 0.6\n")
        elif name == "history":
            write_record(make_history_record(), cwd / "history.dat")
        elif name == "compnoise":
            stdout.write(compnoise)
        elif name == "chargenoise":
            write_record(white_spectrum(), cwd / "chargenoise.dat")
            stdout.write(ratio_line)
        elif name == "resetnoise":
            if reset is not None:
                write_record(reset, cwd / "resetnoise.dat")
        else:
            stdout.write(f"Error: no such block run {name}\n")
        return SimpleNamespace(returncode=0)
    return run


def block_environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt dac_core VDD VSS NF VL OUTS\nC1 NF VSS 30f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return {"header": header, "netlist": netlist, "folder": tmp_path / "runs"}


def test_trip_points_come_from_the_noise_run(tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice(made, noise_log(), reset=white_spectrum()))
    parameters, figures = fit.block_runs(block_environment(tmp_path, monkeypatch))
    assert made == ["ota", "history", "compnoise", "chargenoise", "resetnoise"]
    assert parameters.trip_fwd == pytest.approx(-9.5e-3)
    assert parameters.trip_rev == pytest.approx(10.3e-3)
    assert (figures["trip_fwd_mv"], figures["trip_rev_mv"]) == (-9.5, 10.3)


@pytest.mark.parametrize("missing", ["trip_fwd", "trip_rev"])
def test_noise_run_without_a_trip_point_fails(tmp_path, monkeypatch, missing):
    log = noise_log(**{missing: None})
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice([], log, reset=white_spectrum()))
    with pytest.raises(blocks.RunError):
        fit.block_runs(block_environment(tmp_path, monkeypatch))


def test_reset_run_through_the_window(tmp_path, monkeypatch):
    # 2 nV/rtHz flat to 10 GHz: 200 uV at NF, since 1 - cos averages 1,
    # moving 0.72*C_INT*200 uV a coupling at 2 fF
    reset = white_spectrum(2e-9)
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice([], noise_log(), reset=reset))
    parameters, figures = fit.block_runs(block_environment(tmp_path, monkeypatch))
    assert figures["reset_uv"] == pytest.approx(200.0, rel=0.01)
    assert figures["nf_ratio"] == pytest.approx(0.72)
    assert parameters.nf_reset == pytest.approx(fit.window_noise(reset), rel=1e-6)
    assert parameters.charge_noise(2e-15)[1] == pytest.approx(0.72 * parameters.c_int * 200e-6, rel=0.01)


def garbled(spectrum):
    spectrum = dict(spectrum)
    spectrum["onoise_spectrum"] = spectrum["onoise_spectrum"].copy()
    spectrum["onoise_spectrum"][40] = 0.0
    return spectrum


@pytest.mark.parametrize("reset", [None, dict(white_spectrum(), c_x=np.full(141, 20e-15)),
                                   garbled(white_spectrum())])
def test_missing_or_garbled_reset_run_fails(tmp_path, monkeypatch, reset):
    monkeypatch.setattr(blocks.subprocess, "run", fake_ngspice([], noise_log(), reset=reset))
    with pytest.raises(RecordError):
        fit.block_runs(block_environment(tmp_path, monkeypatch))


@pytest.mark.parametrize("line", ["", "nf_ratio = 0\n", "nf_ratio = 0.0005\n"])
def test_charge_noise_run_without_its_ratio_fails(tmp_path, monkeypatch, line):
    monkeypatch.setattr(blocks.subprocess, "run",
                        fake_ngspice([], noise_log(), ratio_line=line, reset=white_spectrum()))
    with pytest.raises((blocks.RunError, RecordError)):
        fit.block_runs(block_environment(tmp_path, monkeypatch))


# ----------------------------------------------------------------------
# Picofarad fit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slope, residue", [(5e-15, 2e-18), (-5e-15, 2e-18), (10e-15, -40e-18)])
def test_slope_run_known_answer(slope, residue):
    c_x, found, at_v_r = fit.slope_run(make_slope_record(slope=slope, residue=residue))
    assert c_x == pytest.approx(20e-12)
    assert found == pytest.approx(slope, rel=1e-3)
    assert at_v_r == pytest.approx(residue, abs=0.01e-18)


def test_slope_run_on_the_other_side_of_v_r():
    # a C_O packet of the other sign moves VL up instead of down
    assert fit.slope_run(make_slope_record(packet=-40e-15))[1] == pytest.approx(5e-15, rel=1e-3)


def test_slope_run_scales_to_the_capacitance_beside_c_int():
    plain = fit.slope_run(make_slope_record())[1]
    assert fit.slope_run(make_slope_record(), beside=20e-15)[1] == pytest.approx(plain * 1.01, rel=1e-6)


@pytest.mark.parametrize("changes", [{"c_x": 0.0}, {"kinds": "xxxxox"}, {"kinds": "xxoxxx"},
                                     {"sensor_edge": 4}, {"packet": 0.0}, {"stop": 12e-6}])
def test_bad_slope_run_fails(changes):
    with pytest.raises(RecordError):
        fit.slope_run(make_slope_record(**changes))


def test_slope_run_with_both_plates_selected_fails():
    record = make_slope_record()
    record["s2"] = record["s1"]
    with pytest.raises(RecordError):
        fit.slope_run(record)


def test_picofarad_window_noise_is_a_charge_over_the_stretched_window():
    spectrum = dict(white_spectrum(20e-9), c_x=np.full(141, 20e-12))
    charge = fit.pf_window_charge(spectrum, 2e-12, 20e-12)
    assert charge == pytest.approx(2e-12 * fit.window_noise(spectrum, fit.PF_WINDOW), rel=1e-12)
    assert charge == pytest.approx(2e-12 * 20e-9 * np.sqrt(10e9), rel=0.01)
    assert fit.PF_WINDOW == pytest.approx(1.5e-6)
    with pytest.raises(RecordError):
        fit.pf_window_charge(spectrum, 2e-12, 2e-12)


def test_picofarad_terms_become_parameters():
    # a slope of 5 fF/V at 20 pF with the sensor at NF, and 1 % and 0.5 %
    # of VP's step missing
    base = fitted(slope=1e-15, residue_window=2e-18, residue_gap=1e-18)
    parameters = fit.picofarad(base, [(20e-12, 5e-15, -40e-18)], [(20e-12, 900e-18), (0.2e-12, 300e-18)],
                               settle=(1.0, 0.5), resets=[(20e-12, 1100e-18), (0.2e-12, 400e-18)])
    offset = base.edge("x", True).offset
    assert offset == pytest.approx(-3e-18, abs=0.05e-18)
    assert parameters.residue_pf == ((20e-12, pytest.approx(-40e-18 - offset)),)
    assert parameters.edge("x", True).offset + parameters.residue_at(0.2e-12) == pytest.approx(-40e-18)
    mean = (base.slope[True] + base.slope[False]) / 2
    assert (parameters.total_slope(20e-12, True) + parameters.total_slope(20e-12, False)) / 2 == \
        pytest.approx(5e-15, rel=1e-9)
    assert parameters.slope_at(0.0, True) == base.slope[True]
    assert parameters.slope_cx[0][1] == pytest.approx(5e-15 - (base.c_nf + 20e-12) / base.a0 - mean)
    assert parameters.window_pf == ((0.2e-12, 300e-18), (20e-12, 900e-18))
    assert parameters.vp_settle == {True: pytest.approx(0.01), False: pytest.approx(0.005)}
    assert parameters.reset_pf == ((0.2e-12, 400e-18), (20e-12, 1100e-18))
    assert parameters.charge_noise(20e-12, "pf")[1] == pytest.approx(1100e-18)
    assert parameters.charge_noise(20e-12, "pf")[3] == pytest.approx(900e-18)


def test_labels_of_picofarad_figures():
    assert [fit.label(c_x) for c_x in (0.2e-12, 0.5e-12, 2e-12, 20e-12)] == ["0p2", "0p5", "2", "20"]


def fake_picofarad_ngspice(made, decks, slope=5e-15, buffer_log="vp_settle_rise_pct = 0.02\n"
                           "vp_settle_fall_pct = 0.01\n"):
    """Stands in for ngspice in the picofarad runs, keeping each deck."""
    def run(command, cwd, stdout, **keywords):
        if command[0] != "ngspice":
            made.append(command[-1])
            folder = Path(keywords["env"]["SIGNOFF_DIR"])
            if folder.name == "xbuf" and command[-1] == fit.BUFFER_POST:
                stdout.write(buffer_log)
            return SimpleNamespace(returncode=0)
        made.append(cwd.name)
        text = (cwd / "run.sp").read_text()
        decks[cwd.name] = text
        values = dict(re.findall(r"^\.param (\w+) *= (\S+)$", text, re.M))
        value = sum(float(values.get(name, 0)) for name in ("cx", "cxh"))
        if cwd.name.startswith("slope"):
            write_record(make_slope_record(slope=slope, c_x=value), cwd / "slope.dat")
        elif cwd.name.startswith("chargenoise"):
            spectrum = white_spectrum(20e-9 * value / 2e-12)
            spectrum["c_x"] = np.full(141, value)
            write_record(spectrum, cwd / "chargenoise.dat")
            stdout.write(f"nf_ratio = {(value + 1.45e-12) / 2e-12:.9g}\n")
        elif cwd.name.startswith("resetnoise"):
            spectrum = white_spectrum(1e-9)
            spectrum["c_x"] = np.full(141, value)
            write_record(spectrum, cwd / "resetnoise.dat")
        return SimpleNamespace(returncode=0)
    return run


def test_picofarad_runs_set_c_x_at_nf(tmp_path, monkeypatch):
    made, decks = [], {}
    monkeypatch.setattr(blocks.subprocess, "run", fake_picofarad_ngspice(made, decks))
    parameters, figures = fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))
    assert made == ["slope_20", "chargenoise_0p2p", "resetnoise_0p2p", "chargenoise_2p", "resetnoise_2p",
                    "chargenoise_20p", "resetnoise_20p", "xbuf", "dacite.xbuf"]
    assert ".param cx = 2e-11\n" in decks["slope_20"]
    assert ".param cx  = 0\n" in decks["chargenoise_0p2p"]
    assert ".param cxh = 2e-13\n" in decks["chargenoise_0p2p"]
    assert figures["slope_run_20_af"] == pytest.approx(5000, rel=1e-3)
    assert figures["residue_run_20_ac"] == pytest.approx(2, rel=1e-3)
    assert figures["window_2_ac"] * 10 == pytest.approx(figures["window_20_ac"], rel=1e-9)
    assert [c_x for c_x, _ in parameters.window_pf] == list(fit.NOISE_POINTS)
    assert ".param cxh = 2e-11\n" in decks["resetnoise_20p"]


def test_picofarad_reset_noise_through_the_capacitance_at_nf(tmp_path, monkeypatch):
    # 1 nV/rtHz flat at NF over the stretched window, times 1.45 pF + C_X
    monkeypatch.setattr(blocks.subprocess, "run", fake_picofarad_ngspice([], {}))
    parameters, figures = fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))
    voltage = fit.window_noise(white_spectrum(1e-9), fit.PF_WINDOW)
    assert voltage == pytest.approx(100e-6, rel=0.01)
    for c_x, charge in parameters.reset_pf:
        capacitance = (c_x + 1.45e-12) * parameters.c_int / 2e-12
        assert charge == pytest.approx(capacitance * voltage, rel=1e-6)
        assert figures[f"reset_{fit.label(c_x)}_ac"] == pytest.approx(charge * 1e18)
    assert parameters.charge_noise(20e-12, "pf")[1] == pytest.approx(parameters.reset_pf[-1][1])


@pytest.mark.parametrize("broken", ["ratio", "record"])
def test_picofarad_reset_run_missing_fails(tmp_path, monkeypatch, broken):
    stand_in = fake_picofarad_ngspice([], {})

    def run(command, cwd, stdout, **keywords):
        if broken == "ratio" and cwd.name == "chargenoise_2p":
            return SimpleNamespace(returncode=0)
        if broken == "record" and cwd.name == "resetnoise_20p":
            return SimpleNamespace(returncode=0)
        return stand_in(command, cwd, stdout, **keywords)
    monkeypatch.setattr(blocks.subprocess, "run", run)
    with pytest.raises((blocks.RunError, RecordError)):
        fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))


def test_buffer_deck_gives_the_missing_shares(tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(blocks.subprocess, "run", fake_picofarad_ngspice(made, {}))
    parameters, figures = fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))
    assert made[-2:] == ["xbuf", "dacite.xbuf"]
    assert figures["buffer_vp_settle_rise_pct"] == pytest.approx(0.02)
    assert parameters.vp_settle == {True: pytest.approx(2e-4), False: pytest.approx(1e-4)}


def test_buffer_deck_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.subprocess, "run",
                        fake_picofarad_ngspice([], {}, buffer_log="vp_settle_rise_pct = 0.02\n"))
    with pytest.raises(blocks.RunError):
        fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))


def test_missing_buffer_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "BUFFER_DECK", "nodeck.sp")
    monkeypatch.setattr(blocks.subprocess, "run", fake_picofarad_ngspice([], {}))
    with pytest.raises((blocks.RunError, OSError)):
        fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))


def test_picofarad_run_without_its_record_fails(tmp_path, monkeypatch):
    def run(command, cwd, stdout, **_):
        return SimpleNamespace(returncode=0)
    monkeypatch.setattr(blocks.subprocess, "run", run)
    with pytest.raises(RecordError):
        fit.picofarad_runs(fitted(), block_environment(tmp_path, monkeypatch))
