# ----------------------------------------------------------------------
# test_logic.py   controller bench output on known transcripts
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from dacite import logic
from dacite.logic import (OUTPUTS, BenchError, Bench, Failure, Monitor, Pins, Replay,
                          failure_lines, parse_event, read_reset)
from dacite.model import typical

CASES = Path(__file__).parent / "cases"
TRANSCRIPT = CASES / "logic_20f_d2.log"
TRANSCRIPT_PF = CASES / "logic_20p_d20_pf.log"


# ----------------------------------------------------------------------
# Pin lines
# ----------------------------------------------------------------------

def test_event_line():
    edge, pins = parse_event("e 311 1001100110100 20 7\n")
    assert edge == 311
    assert (pins.pd_n, pins.s1, pins.s2, pins.s3, pins.s4) == (1, 0, 0, 1, 1)
    assert (pins.step, pins.strb, pins.rev, pins.amp, pins.ready) == (0, 0, 1, 1, 0)
    assert (pins.busy, pins.done, pins.err, pins.n_fwd, pins.n_rev) == (1, 0, 0, 20, 7)


@pytest.mark.parametrize("line", [
    "e 311 100110011010 20 7",       # a level missing
    "e 311 10011001101x0 20 7",      # not a level
    "e 311 1001100110100 20",        # a count missing
    "e -3 1001100110100 20 7",
    "e 311 1001100110100 40000 7",   # past 15 bits
    "x 311 1001100110100 20 7",
    "",
])
def test_garbled_event_line_fails(line):
    with pytest.raises(BenchError):
        parse_event(line)


# ----------------------------------------------------------------------
# Monitor on hand-made pin sequences
# ----------------------------------------------------------------------

class Plant:
    """Stands in for the model and keeps its calls."""

    def __init__(self):
        self.calls = []

    def reset(self):
        self.calls.append("reset")

    def couple(self, kind, rising):
        self.calls.append((kind, rising))

    def decide(self, reverse):
        self.calls.append(("decide", reverse))
        return True


def play(steps, picofarad=False, factor=1):
    """Feeds (edge, levels) steps, each changing some outputs, from power-down."""
    monitor = Monitor()
    monitor.attach(Plant(), picofarad, factor)
    levels = dict.fromkeys(OUTPUTS, 0) | {"n_fwd": 0, "n_rev": 0}
    decisions = []
    monitor.event(0, Pins(**levels))
    for edge, changes in steps:
        levels |= changes
        decision = monitor.event(edge, Pins(**levels))
        if decision is not None:
            decisions.append(decision)
    return monitor, decisions


def rising(start, factor=1):
    """A rising-edge cycle from the table, each period M clock periods long:
    S4 at 62.5 ns, VP rise at 125 ns, STRB at 187.5 ns, S3 back at 250 ns,
    VP fall at 312.5 ns, each times M."""
    return [(start + factor, {"s3": 0, "s4": 1}), (start + 2 * factor, {"step": 1}),
            (start + 3 * factor, {"strb": 1}), (start + 4 * factor, {"s3": 1, "s4": 0, "strb": 0}),
            (start + 5 * factor, {"step": 0})]


def falling(start, factor=1):
    return [(start + 2 * factor, {"step": 1}), (start + 4 * factor, {"s3": 0, "s4": 1}),
            (start + 5 * factor, {"step": 0}), (start + 6 * factor, {"strb": 1}),
            (start + 7 * factor, {"s3": 1, "s4": 0, "strb": 0})]


def select(edge, name=None, amp=0):
    return [(edge, {"s1": int(name == "s1"), "s2": int(name == "s2"), "amp": amp})]


def rising_window(start, name, rev=0):
    """A femtofarad cycle that selects at its start."""
    return select(start, name) + [(start, {"rev": rev})] + rising(start)


def falling_window(start, name, rev=0):
    return select(start, name) + [(start, {"rev": rev})] + falling(start)


# powered up, the reset ended, then a probe: the first decision
WAKE = [(1, {"pd_n": 1, "s3": 1, "s4": 1}), (17, {"s4": 0})] + rising(17)
WAKE_REVERSE = [(1, {"pd_n": 1, "s3": 1, "s4": 1}), (16, {"rev": 1}), (17, {"s4": 0})] + rising(17)


def test_clean_cycles_couple_the_model():
    steps = WAKE + rising_window(25, "s1") + falling_window(33, "s2")
    monitor, decisions = play(steps)
    assert monitor.failures == []
    assert decisions == [1, 1, 1]
    assert monitor.plant.calls == ["reset", ("probe", True), ("decide", False), ("x", True),
                                   ("decide", False), ("o", False), ("decide", False)]
    assert monitor.windows == [("probe", False, 1), ("x", False, 1), ("o", False, 1)]


def test_reverse_cycles_swap_the_edges():
    steps = WAKE_REVERSE + falling_window(25, "s1", rev=1) + rising_window(33, "s2", rev=1)
    monitor, _ = play(steps)
    assert monitor.failures == []
    assert monitor.windows == [("probe", True, 1), ("x", True, 1), ("o", True, 1)]


def texts(monitor):
    return [failure.text for failure in monitor.failures]


def test_swapped_edge_fails():
    # forward C_X in the falling-edge pattern
    monitor, _ = play(WAKE + falling_window(25, "s1"))
    assert "forward C_X coupling integrated VP's fall, not its rise" in texts(monitor)
    assert "forward C_X window opened on a rising clock edge" in texts(monitor)
    assert monitor.plant.calls[3] == ("x", False)


def test_strobe_with_s4_open_fails():
    steps = rising_window(25, "s1")
    steps[4] = (28, {"strb": 0})
    steps[5] = (29, {"s3": 1, "s4": 0, "strb": 1})
    monitor, decisions = play(WAKE + steps)
    assert "STRB rose with S4 open" in texts(monitor)
    assert "0 strobes in a forward C_X window" in texts(monitor)
    assert decisions == [1, 1]


def test_selection_with_s3_opening_fails():
    steps = WAKE + [(25, {"s1": 1, "s3": 0, "s4": 1})]
    monitor, _ = play(steps)
    assert texts(monitor) == ["S1 or S2 changed while S3 was open"]


def test_selection_without_a_fresh_decision_fails():
    # a whole cycle passes after the probe before C_X is selected
    monitor, _ = play(WAKE + rising_window(33, "s1"))
    assert "S1 or S2 changed on no decision strobed in the cycle" in texts(monitor)
    assert "forward C_X cycle began 1000 ns after the last, 500 ns expected" in texts(monitor)


def test_short_overlap_inside_a_cycle_fails():
    steps = rising_window(25, "s1")
    steps[2] = (26, {"s4": 1})
    steps.insert(3, (27, {"s3": 0, "step": 1}))
    del steps[4]
    monitor, _ = play(WAKE + steps)
    assert "S3 and S4 closed together for 62.5 ns inside a coupling cycle" in texts(monitor)


# ----------------------------------------------------------------------
# Picofarad mode on hand-made pin sequences
# ----------------------------------------------------------------------
# M = 8: a cycle is 64 edges, and the selection moves two edges after the
# later of S3 closing and VP falling.

M = 8
WAKE_PF = [(1, {"pd_n": 1, "s3": 1, "s4": 1}), (129, {"s4": 0})] + rising(129, M)


def picofarad_cycles(amp=1):
    """Probe, forward C_X (rising), forward C_O (falling), each selected in
    the cycle before."""
    return (WAKE_PF + select(171, "s1", amp) + rising(193, M) + select(235, "s2")
            + falling(257, M) + select(315))


def test_picofarad_cycles_clean():
    monitor, decisions = play(picofarad_cycles(), picofarad=True, factor=M)
    assert monitor.failures == []
    assert decisions == [1, 1, 1]
    assert monitor.windows == [("probe", False, 1), ("x", False, 1), ("o", False, 1)]


def test_picofarad_cycles_at_the_femtofarad_table_fail():
    monitor, _ = play(picofarad_cycles(), picofarad=True, factor=1)
    assert any(text.startswith("forward C_X window off the table") for text in texts(monitor))
    assert "AMP high in the femtofarad mode" not in texts(monitor)


def test_femtofarad_table_in_the_picofarad_mode_fails():
    steps = [(1, {"pd_n": 1, "s3": 1, "s4": 1}), (129, {"s4": 0})] + rising(129)
    steps += select(137, "s1", amp=1) + rising(137)
    monitor, _ = play(steps, picofarad=True, factor=M)
    assert ("forward probe window off the table: VP edge, STRB and S4 opening at 62.5 ns, "
            "125 ns, 187.5 ns after S4 closed, 500, 1000 and 1500 ns expected") in texts(monitor)
    assert "S1 or S2 changed 187.5 ns after S3 closed and VP fell, 125 ns expected" in texts(monitor)


def test_selection_at_the_start_of_p1_fails_in_the_picofarad_mode():
    # VP falls 8 edges after S3 closes in a rising coupling, so VP sets the time
    steps = picofarad_cycles()
    steps[steps.index((171, {"s1": 1, "s2": 0, "amp": 1}))] = (193, {"s1": 1, "s2": 0, "amp": 1})
    monitor, _ = play(steps, picofarad=True, factor=M)
    assert texts(monitor) == ["S1 or S2 changed 1500 ns after S3 closed and VP fell, 125 ns expected"]


def test_selection_soon_after_a_falling_coupling_fails():
    # S3 closes 16 edges after VP's integrated fall, so S3 sets the time
    steps = picofarad_cycles()
    steps[-1] = (314, steps[-1][1])
    monitor, _ = play(steps, picofarad=True, factor=M)
    assert texts(monitor) == ["S1 or S2 changed 62.5 ns after S3 closed and VP fell, 125 ns expected"]


def test_selection_with_vp_high_fails():
    steps = picofarad_cycles()
    steps.remove((235, {"s1": 0, "s2": 1, "amp": 0}))
    steps.insert(steps.index((233, {"step": 0})), (227, {"s1": 0, "s2": 1, "amp": 0}))
    monitor, _ = play(steps, picofarad=True, factor=M)
    assert "S1 or S2 changed with VP high" in texts(monitor)
    assert "AMP changed with VP high" in texts(monitor)


def test_amp_low_through_a_c_x_coupling_fails():
    monitor, _ = play(picofarad_cycles(amp=0), picofarad=True, factor=M)
    assert set(texts(monitor)) == {"AMP low at VP high with C_X selected"}


def test_amp_moving_with_vp_high_fails():
    steps = picofarad_cycles()
    steps.insert(steps.index((217, {"strb": 1})), (213, {"amp": 0}))
    monitor, _ = play(steps, picofarad=True, factor=M)
    assert "AMP changed with VP high" in texts(monitor)
    assert "AMP low at VP high with C_X selected" in texts(monitor)


def test_amp_high_through_a_c_o_coupling_fails():
    steps = picofarad_cycles()
    steps[steps.index((235, {"s1": 0, "s2": 1, "amp": 0}))] = (235, {"s1": 0, "s2": 1, "amp": 1})
    monitor, _ = play(steps, picofarad=True, factor=M)
    assert "AMP high at VP high with C_O selected" in texts(monitor)


def test_amp_in_the_femtofarad_mode_fails():
    steps = WAKE + select(25, "s1", amp=1) + rising(25)
    monitor, _ = play(steps)
    assert set(texts(monitor)) == {"AMP high in the femtofarad mode"}


def test_edges_out_of_order_fail():
    monitor = Monitor()
    levels = dict.fromkeys(OUTPUTS, 0) | {"n_fwd": 0, "n_rev": 0}
    monitor.event(5, Pins(**levels))
    with pytest.raises(BenchError):
        monitor.event(4, Pins(**levels))


def test_failures_on_many_cycles_print_once():
    failures = [Failure("counts_2f", 8, "STRB rose with S4 open"),
                Failure("counts_2f", 16, "STRB rose with S4 open"),
                Failure("d_set_zero", None, "windows ran with d_set 0")]
    assert failure_lines(failures) == [
        "FAIL counts_2f at 0.5000 us: STRB rose with S4 open (2 times)",
        "FAIL d_set_zero: windows ran with d_set 0"]


# ----------------------------------------------------------------------
# Recorded conversion
# ----------------------------------------------------------------------
# The transcript holds the pin binary's output and, marked '> ', the
# bench's commands and decisions for a wake and one conversion of 20 fF
# with d_set 2 on the typical parameters, seed 12. The picofarad one holds
# a wake and a conversion of 20 pF with d_set 20 at M = 8, seed 22.

def replay(lines, picofarad=False):
    bench = Bench(Replay(lines))
    logic.power_up(bench)
    if picofarad:
        pins, _ = logic.conversion(bench, "picofarad_20p_d20", typical(), 20e-12, 20, seed=22,
                                   picofarad=True, stretch=3)
    else:
        pins, _ = logic.conversion(bench, "counts_20f_d2", typical(), 20e-15, 2, seed=12)
    bench.close()
    return bench, pins


def transcript():
    return TRANSCRIPT.read_text().splitlines()


def test_recorded_conversion_known_answer():
    bench, pins = replay(transcript())
    assert bench.failures == []
    assert (pins.n_fwd, pins.n_rev, pins.done, pins.err) == (20, 19, 1, 0)
    assert len(bench.monitor.windows) == 56
    assert [kind for kind, _, _ in bench.monitor.windows].count("probe") == 2


def test_wrong_count_is_a_failure():
    lines = [line[:-5] + " 21 0" if line.endswith(" 20 0") else
             line[:-6] + " 21 19" if line.endswith(" 20 19") else line
             for line in transcript()]
    assert lines != transcript()
    bench, _ = replay(lines)
    assert [failure.text for failure in bench.failures] == [
        "n_fwd 21 and n_rev 19, the model 20 and 19"]


def test_wrong_decision_sent_fails():
    lines = transcript()
    index = lines.index("> cmp 1")
    lines[index] = "> cmp 0"
    with pytest.raises(BenchError):
        replay(lines)


def test_garbled_line_fails():
    lines = transcript()
    index = next(i for i, line in enumerate(lines) if line.startswith("e 2"))
    lines[index] = lines[index].replace("1", "l", 1)
    with pytest.raises(BenchError):
        replay(lines)


def test_missing_end_line_fails():
    lines = transcript()
    del lines[lines.index("end 69")]
    with pytest.raises(BenchError):
        replay(lines)


def test_missing_strobe_line_fails():
    lines = transcript()
    index = lines.index("> cmp 1")
    del lines[index - 1]
    with pytest.raises(BenchError):
        replay(lines)


def test_truncated_transcript_fails():
    with pytest.raises(BenchError):
        replay(transcript()[:200])


def transcript_pf():
    return TRANSCRIPT_PF.read_text().splitlines()


def test_recorded_picofarad_conversion_known_answer():
    bench, pins = replay(transcript_pf(), picofarad=True)
    assert bench.failures == []
    assert (pins.n_fwd, pins.n_rev, pins.done, pins.err) == (20, 20, 1, 0)
    assert len(bench.monitor.windows) == 84
    assert "> set pf 1" in transcript_pf() and "> set stretch 3" in transcript_pf()


def test_recorded_picofarad_conversion_without_amp_fails():
    amp = OUTPUTS.index("amp")
    lines = [line if not line.startswith("e ") else
             " ".join(field if index != 2 else field[:amp] + "0" + field[amp + 1:]
                      for index, field in enumerate(line.split()))
             for line in transcript_pf()]
    assert lines != transcript_pf()
    bench, _ = replay(lines, picofarad=True)
    assert {failure.text for failure in bench.failures} == {"AMP low at VP high with C_X selected"}


# ----------------------------------------------------------------------
# Plant of the picofarad mode
# ----------------------------------------------------------------------

def test_picofarad_plant_steps_c_x_by_a_hundredth():
    femtofarad = logic.plant(typical(), 2e-12, 1)
    picofarad = logic.plant(typical(), 2e-12, 1, picofarad=True)
    assert picofarad.packet("x", True) == pytest.approx(4e-15)
    assert picofarad.packet("x", False) == pytest.approx(-4e-15)
    assert femtofarad.packet("x", True) == pytest.approx(4e-13)
    assert picofarad.packet("o", False) == pytest.approx(-4e-14)
    assert picofarad.packet("probe", True) == 0.0


# ----------------------------------------------------------------------
# Reset test printout
# ----------------------------------------------------------------------

def reset_text(name):
    return (CASES / name).read_text()


def test_reset_known_clean():
    assert read_reset(reset_text("reset_clean.log")) == (0, [])


def test_reset_known_unknown_outputs():
    # a copy of the controller with n_fwd and the rising-edge output
    # register left out of the reset
    count, names = read_reset(reset_text("reset_unknown.log"))
    assert count == 22
    assert names == ["s1", "s2", "s3", "s4", "step", "strb", "amp",
                     *(f"n_fwd[{bit}]" for bit in range(15))]


@pytest.mark.parametrize("old, new", [
    ("x_after_reset = 0\n", ""),                                           # figure missing
    ("x_after_reset = 0\n", "x_after_reset = 0\nx_after_reset = 0\n"),     # figure twice
    ("x_after_reset = 0\n", "x_after_reset = none\n"),                     # garbled figure
    ("x_after_reset = 0\n", "x_after_reset = 1\n"),                        # figure without a list
    ("check clock running, idle: 0 unknown", "check clock running, idle: 2 unknown"),
    ("check clock stopped, reset asserted: 0 unknown\n", "check clock stopped reset asserted 0\n"),
])
def test_reset_garbled_clean_fails(old, new):
    text = reset_text("reset_clean.log")
    assert old in text
    with pytest.raises(BenchError):
        read_reset(text.replace(old, new))


def test_reset_without_stopped_clock_fails():
    text = "".join(line + "\n" for line in reset_text("reset_clean.log").splitlines()
                   if "clock stopped" not in line)
    with pytest.raises(BenchError):
        read_reset(text)


def test_reset_unknown_list_disagreeing_fails():
    text = reset_text("reset_unknown.log")
    with pytest.raises(BenchError):
        read_reset(text.replace("x_after_reset = 22", "x_after_reset = 0"))
    with pytest.raises(BenchError):
        read_reset(text.replace(": n_fwd[3]\n", ": n_fwd[15]\n", 1))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_failed_build_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise BenchError("build failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "build_pins", broken)
    monkeypatch.setattr(logic, "build_reset", broken)
    assert logic.main() == 1
    assert " = " not in capsys.readouterr().out


def test_binary_that_stops_fails(tmp_path):
    script = tmp_path / "stops.sh"
    script.write_text("#!/bin/sh\necho 'e 0 0000000000000 0 0'\necho 'end 0'\nexit 3\n")
    script.chmod(0o755)
    link = logic.Process(script, tmp_path / "run.log")
    bench = Bench(link)
    with pytest.raises(BenchError, match="exit 3"):
        bench.run(8)
    link.stop()


def test_binary_that_hangs_is_stopped(tmp_path):
    link = logic.Process("cat", tmp_path / "run.log", time_limit=1)
    with pytest.raises(BenchError, match="stopped after 1 s"):
        Bench(link)
    link.stop()
