# ----------------------------------------------------------------------
# test_blocks.py   block-run decks and logs
# ----------------------------------------------------------------------

import pytest

from dacite import blocks
from dacite.blocks import RunError


def test_figures_of_echo_print_and_measure():
    log = ("gain_db = 76.19\n"
           "trip_fwd_mv         =  -1.0105e+01\n"
           "vn_uv = 1.073683e+02\n"
           "No. of Data Rows : 1\n")
    assert blocks.figures(log) == {"gain_db": 76.19, "trip_fwd_mv": -10.105, "vn_uv": 107.3683}


def test_later_figure_of_a_name_wins():
    assert blocks.figures("x = 1\nx = 2\n") == {"x": 2.0}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: dac_nokit",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "measure trip_fwd failed",
    "tran simulation(s) aborted",
    "XSPICE time is behind vtime",
])
def test_failed_run_lines(line, tmp_path):
    with pytest.raises(RunError):
        blocks.check_log(f"Circuit: x\n{line}\n", tmp_path / "run.log")


def test_clean_log_passes(tmp_path):
    blocks.check_log("Circuit: x\nUsing KLU as Direct Linear Solver\ngain_db = 76\n",
                     tmp_path / "run.log")


def test_deck_keeps_title_and_inlines_the_project(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = blocks.compose("compnoise.sp", header, netlist)
    lines = deck.splitlines()
    assert lines[0].startswith("compnoise:")
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert "$ROOT" not in deck
    assert ".subckt dacite" in deck


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RunError):
        blocks.compose("nokit.sp", tmp_path / "h", tmp_path / "n")


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError):
        blocks.environment()


def test_parameters_set_in_the_deck(tmp_path):
    text = "t\n.param cx = 2f\n.param cxx = 1\nC1 a b {cx}\n"
    changed = blocks.set_parameters(text, {"cx": 2e-11}, tmp_path)
    assert changed == "t\n.param cx = 2e-11\n.param cxx = 1\nC1 a b {cx}\n"
    deck = blocks.compose("chargenoise.sp", tmp_path / "h.spice", tmp_path / "n.spice", {"cx": 2e-13})
    assert ".param cx  = 2e-13\n" in deck and ".param cx  = 2f" not in deck
    assert ".param cxh = 0\n" in deck


@pytest.mark.parametrize("text", ["t\nC1 a b 2f\n", "t\n.param cx = 2f\n.param cx = 3f\n",
                                  "t\n* .param cx = 2f\n"])
def test_parameter_the_deck_does_not_set_once_fails(text, tmp_path):
    with pytest.raises(RunError):
        blocks.set_parameters(text, {"cx": 2e-11}, tmp_path)


def test_post_script_figures_and_failure(tmp_path, monkeypatch):
    def run(command, cwd, stdout, env, **_):
        assert env["SIGNOFF_DIR"] == str(tmp_path)
        stdout.write("vp_settle_rise_pct = 0.002\n")
        return __import__("types").SimpleNamespace(returncode=status)
    monkeypatch.setattr(blocks.subprocess, "run", run)
    status = 0
    assert blocks.post("dacite.xbuf", tmp_path, expect=("vp_settle_rise_pct",)) == {"vp_settle_rise_pct": 0.002}
    with pytest.raises(RunError):
        blocks.post("dacite.xbuf", tmp_path, expect=("vp_settle_fall_pct",))
    status = 1
    with pytest.raises(RunError):
        blocks.post("dacite.xbuf", tmp_path)
