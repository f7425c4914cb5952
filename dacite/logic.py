# ----------------------------------------------------------------------
# logic.py   controller bench around the model, and reset test
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from .model import (N_MAX, ConversionError, Integrator, convert, full_scale_d_set, typical,
                    with_changes)

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dacite_ctrl.sv"
PINS_MAIN = ROOT / "rtl" / "tb" / "dacite_ctrl_pins.cpp"
RESET_TB = ROOT / "rtl" / "tb" / "dacite_ctrl_reset_tb.sv"

HALF_PERIOD_NS = 62.5
CYCLE_EDGES = 8
SELECT_HOLD_NS = 50.0
SELECT_DELAY_EDGES = 2
WAKE_EDGES = 48
CONVERSION_EDGES = 1_200_000
TIME_LIMIT_S = 300
K = 100
PICOFARAD_STRETCH = 3

OUTPUTS = ("pd_n", "s1", "s2", "s3", "s4", "step", "strb", "rev", "amp",
           "ready", "busy", "done", "err")
RESET_BITS = (*OUTPUTS[:9], *(f"n_fwd[{bit}]" for bit in range(15)),
              *(f"n_rev[{bit}]" for bit in range(15)), *OUTPUTS[9:])


class BenchError(RuntimeError):
    """A build or run that failed, or output that is missing or garbled."""


class Failure(NamedTuple):
    case: str
    edge: int | None
    text: str


# ----------------------------------------------------------------------
# Pin lines
# ----------------------------------------------------------------------

class Pins(NamedTuple):
    pd_n: int
    s1: int
    s2: int
    s3: int
    s4: int
    step: int
    strb: int
    rev: int
    amp: int
    ready: int
    busy: int
    done: int
    err: int
    n_fwd: int
    n_rev: int


def parse_event(line):
    """(edge, Pins) of one 'e EDGE BITS N_FWD N_REV' line."""
    fields = line.split()
    if len(fields) != 5 or fields[0] != "e":
        raise BenchError(f"garbled pin line {line!r}")
    _, edge, bits, n_fwd, n_rev = fields
    if len(bits) != len(OUTPUTS) or set(bits) - {"0", "1"}:
        raise BenchError(f"garbled output levels in {line!r}")
    if not (edge.isdigit() and n_fwd.isdigit() and n_rev.isdigit()):
        raise BenchError(f"garbled number in {line!r}")
    counts = int(n_fwd), int(n_rev)
    if max(counts) > N_MAX:
        raise BenchError(f"count above {N_MAX} in {line!r}")
    return int(edge), Pins(*(bit == "1" for bit in bits), *counts)


def parse_end(line):
    fields = line.split()
    if len(fields) != 2 or fields[0] != "end" or not fields[1].isdigit():
        raise BenchError(f"expected 'end EDGE', got {line!r}")
    return int(fields[1])


def at(edge):
    return f"{edge * HALF_PERIOD_NS / 1000:.4f} us"


def failure_lines(failures):
    """One line a failed check; a check failed on many cycles is shown once,
    at its first time, with its number."""
    groups = {}
    for failure in failures:
        groups.setdefault((failure.case, failure.text), []).append(failure.edge)
    lines = []
    for (case, text), edges in groups.items():
        where = case if edges[0] is None else f"{case} at {at(edges[0])}"
        repeats = f" ({len(edges)} times)" if len(edges) > 1 else ""
        lines.append(f"FAIL {where}: {text}{repeats}")
    return lines


# ----------------------------------------------------------------------
# Pin monitor
# ----------------------------------------------------------------------
# Every output change passes through the monitor, which holds the timing
# rules of the coupling cycle and turns each integration window into one
# coupling of the model. Edges are counted on the running clock only, so a
# stopped clock stretches no window against the table.

@dataclass
class Window:
    opened: int
    kind: str
    reverse: bool
    vp_edges: list = field(default_factory=list)
    strobes: list = field(default_factory=list)
    cmp: int | None = None


def expected_rising(kind, reverse):
    """C_X couples on rising edges forward and C_O on falling; reverse swaps.
    A probe runs the rising-edge pattern."""
    return True if kind == "probe" else (kind == "x") != reverse


def ns(edges):
    return f"{edges * HALF_PERIOD_NS:g} ns"


class Monitor:
    def __init__(self):
        self.case = "power_up"
        self.case_from = 0
        self.failures = []
        self.edge = 0
        self.pins = None
        self.events = 0
        self.plant = None
        self.picofarad = False
        self.factor = 1
        self.windows = []
        self.window = None
        self.s3_closed = None
        self.step_fell = None
        self.short_from = None
        self.cycle_start = None
        self.decided = None
        self.cmp = 0

    def fail(self, text, edge=None):
        """A failed timing rule, timed from the start of its case."""
        edge = self.edge if edge is None else edge
        self.failures.append(Failure(self.case, edge - self.case_from, text))

    def attach(self, plant, picofarad=False, factor=1):
        """A fresh integrator for the next conversion, in the mode and with
        the stretch M (factor) that the controller sampled at its start;
        its windows start anew."""
        self.plant = plant
        self.picofarad = picofarad
        self.factor = factor if picofarad else 1
        self.windows = []
        self.cycle_start = None

    def event(self, edge, pins):
        """Takes one output change; returns the comparator's decision when
        STRB rose, else None."""
        if edge < self.edge:
            raise BenchError(f"edge {edge} after edge {self.edge}")
        old, self.pins, self.edge = self.pins, pins, edge
        self.events += 1
        if old is None:
            return None
        new = pins
        powered = new.pd_n

        # selection and the integrator's switches
        if powered and (old.s1 != new.s1 or old.s2 != new.s2):
            self.selection(edge, old, new)
        if powered and new.s1 and new.s2:
            self.fail("S1 and S2 closed together")
        if powered and not new.s3 and not new.s4:
            self.fail("S3 and S4 both open, NF floating")
        if new.s3 and not old.s3:
            self.s3_closed = edge
        if old.step and not new.step:
            self.step_fell = edge

        # VP's high level
        if powered:
            self.amplitude(old, new)

        # VP edges: inside a window, or while S3 holds NF
        if powered and new.step != old.step:
            inside = old.s4 and not old.s3 and new.s4 and not new.s3
            held = old.s3 and new.s3 and not old.s4 and not new.s4
            if inside and self.window is not None:
                self.window.vp_edges.append((edge, new.step))
            elif held:
                pass
            elif old.s3 != new.s3 or old.s4 != new.s4:
                self.fail("VP edge at an S3 or S4 change")
            elif new.s3:
                self.fail("VP edge with the integrator shorted")
            else:
                self.fail("VP edge with NF floating")

        # integrator shorted
        shorted_before = old.s3 and old.s4
        shorted = new.s3 and new.s4
        if shorted and not shorted_before:
            self.short_from = edge
            self.cycle_start = None
            if self.plant is not None:
                self.plant.reset()
        if shorted_before and not shorted and powered:
            if edge - self.short_from < CYCLE_EDGES * self.factor:
                self.fail(f"S3 and S4 closed together for {ns(edge - self.short_from)} "
                          f"inside a coupling cycle")
        if shorted and (new.s1 or new.s2 or new.step or new.strb):
            self.fail("coupling activity with the integrator shorted")

        # integration window
        was_open = old.pd_n and old.s4 and not old.s3
        is_open = powered and new.s4 and not new.s3
        if is_open and not was_open:
            kind = "x" if new.s1 else "o" if new.s2 else "probe"
            self.window = Window(edge, kind, bool(new.rev))
        elif was_open and not is_open:
            if powered:
                self.close_window(edge)
            self.window = None
        elif is_open and new.rev != old.rev:
            self.fail("REV moved inside a window")

        # strobe
        if new.strb and not old.strb:
            return self.strobe(edge, is_open)
        return None

    def selection(self, edge, old, new):
        """S1 and S2 move while S3 has held NF for 50 ns and VP is at V_LO,
        on the decision of the last window, inside that window's cycle or
        at its end. In the picofarad mode with M of 2 or more they move one
        clock period after the later of S3 closing and VP falling."""
        if not (old.s3 and new.s3) or self.s3_closed is None:
            self.fail("S1 or S2 changed while S3 was open")
        elif (edge - self.s3_closed) * HALF_PERIOD_NS < SELECT_HOLD_NS:
            self.fail(f"S1 or S2 changed {ns(edge - self.s3_closed)} after S3 closed")
        if old.step or new.step:
            self.fail("S1 or S2 changed with VP high")
        if self.decided is None or edge - self.decided > CYCLE_EDGES * self.factor:
            self.fail("S1 or S2 changed on no decision strobed in the cycle")
        if self.picofarad and self.factor > 1:
            if self.s3_closed is None or self.step_fell is None:
                self.fail("S1 or S2 changed before S3 closed and VP fell")
                return
            delay = edge - max(self.s3_closed, self.step_fell)
            if delay != SELECT_DELAY_EDGES:
                self.fail(f"S1 or S2 changed {ns(delay)} after S3 closed and VP fell, "
                          f"{ns(SELECT_DELAY_EDGES)} expected")

    def amplitude(self, old, new):
        """AMP is high through every C_X coupling of the picofarad mode, low
        otherwise, and moves only while VP is at V_LO."""
        if new.amp != old.amp and (old.step or new.step):
            self.fail("AMP changed with VP high")
        if new.amp and not self.picofarad:
            self.fail("AMP high in the femtofarad mode")
        elif (new.step or old.step) and new.amp != (self.picofarad and new.s1):
            self.fail(f"AMP {'high' if new.amp else 'low'} at VP high with "
                      f"{'C_X' if new.s1 else 'C_O' if new.s2 else 'no capacitor'} selected")

    def strobe(self, edge, is_open):
        window = self.window
        if not is_open or window is None:
            self.fail("STRB rose with S4 open")
            self.cmp = int(self.plant.decide(bool(self.pins.rev))) if self.plant else 0
            return self.cmp
        window.strobes.append(edge)
        if len(window.strobes) == 1 and self.plant is not None:
            if window.vp_edges:
                self.plant.couple(window.kind, window.vp_edges[0][1])
            else:
                self.fail("STRB before the window's VP edge")
            self.cmp = int(self.plant.decide(window.reverse))
        window.cmp = self.cmp
        return self.cmp

    def close_window(self, edge):
        window = self.window
        mode = "reverse" if window.reverse else "forward"
        name = {"x": "C_X", "o": "C_O", "probe": "probe"}[window.kind]
        rising = expected_rising(window.kind, window.reverse)
        if len(window.vp_edges) != 1:
            self.fail(f"{len(window.vp_edges)} VP edges in a {mode} {name} window")
        elif window.vp_edges[0][1] != rising:
            self.fail(f"{mode} {name} coupling integrated VP's "
                      f"{'fall' if rising else 'rise'}, not its {'rise' if rising else 'fall'}")
        if len(window.strobes) != 1:
            self.fail(f"{len(window.strobes)} strobes in a {mode} {name} window")

        # the cycle's timing table in half periods of the clock, each period
        # of the cycle M clock periods long; a cycle starts at a rising edge
        factor = self.factor
        cycle_start = window.opened - factor * (1 if rising else 4)
        if cycle_start % 2 == 0:
            self.fail(f"{mode} {name} window opened on a {'rising' if window.opened % 2 else 'falling'} "
                      f"clock edge", window.opened)
        steps = ([edge for edge, _ in window.vp_edges[:1]] or [None],
                 window.strobes[:1] or [None], [edge])
        offsets = tuple(None if times[0] is None else times[0] - window.opened for times in steps)
        if offsets != (factor, 2 * factor, 3 * factor):
            shown = ", ".join("none" if offset is None else ns(offset) for offset in offsets)
            expected = [offset * factor * HALF_PERIOD_NS for offset in (1, 2, 3)]
            self.fail(f"{mode} {name} window off the table: VP edge, STRB and S4 opening at "
                      f"{shown} after S4 closed, {expected[0]:g}, {expected[1]:g} and "
                      f"{expected[2]:g} ns expected")
        if self.cycle_start is not None and cycle_start - self.cycle_start != CYCLE_EDGES * factor:
            self.fail(f"{mode} {name} cycle began {ns(cycle_start - self.cycle_start)} after the "
                      f"last, {ns(CYCLE_EDGES * factor)} expected", window.opened)
        self.cycle_start = cycle_start
        self.decided = cycle_start if window.strobes else None
        self.windows.append((window.kind, window.reverse, window.cmp))


# ----------------------------------------------------------------------
# Pin binary
# ----------------------------------------------------------------------

class Process:
    """The Verilated controller behind pipes."""

    def __init__(self, binary, log, time_limit=TIME_LIMIT_S):
        self.log = Path(log)
        with open(self.log, "w") as errors:
            self.child = subprocess.Popen([str(binary)], stdin=subprocess.PIPE,
                                          stdout=subprocess.PIPE, stderr=errors, text=True)

        # a binary that hangs would block the reads forever, so it is
        # killed at the limit and the read then ends in error
        self.expired = False
        self.timer = threading.Timer(time_limit, self.expire)
        self.timer.daemon = True
        self.timer.start()

    def expire(self):
        self.expired = True
        self.child.kill()

    def send(self, line):
        try:
            self.child.stdin.write(line + "\n")
            self.child.stdin.flush()
        except BrokenPipeError:
            raise BenchError(self.stopped()) from None

    def receive(self):
        line = self.child.stdout.readline()
        if not line:
            raise BenchError(self.stopped())
        return line

    def stopped(self):
        try:
            code = self.child.wait(timeout=10)
        except subprocess.TimeoutExpired:
            self.stop()
            code = "none, killed"
        if self.expired:
            return f"the pin binary was stopped after {self.timer.interval:g} s"
        tail = self.log.read_text(errors="replace").strip().splitlines()[-3:]
        return f"the pin binary stopped (exit {code}): {' '.join(tail) or 'no message'}"

    def close(self):
        try:
            self.child.stdin.write("quit\n")
            self.child.stdin.close()
        except BrokenPipeError:
            pass
        try:
            code = self.child.wait(timeout=10)
        except subprocess.TimeoutExpired:
            raise BenchError("the pin binary did not quit") from None
        if code != 0:
            raise BenchError(self.stopped())

    def stop(self):
        self.timer.cancel()
        if self.child.poll() is None:
            self.child.kill()
            self.child.wait()


class Replay:
    """A transcript of the pin binary, for tests. Lines the bench sent are
    marked '> ' and must be sent again in the same place."""

    def __init__(self, lines):
        self.lines = [line.rstrip("\n") for line in lines]
        self.position = 0

    def next_line(self):
        if self.position >= len(self.lines):
            raise BenchError("the transcript ended early")
        self.position += 1
        return self.lines[self.position - 1]

    def send(self, line):
        recorded = self.next_line()
        if recorded != "> " + line:
            raise BenchError(f"sent {line!r} where the transcript has {recorded!r}")

    def receive(self):
        line = self.next_line()
        if line.startswith("> "):
            raise BenchError(f"the transcript expects {line[2:]!r} to be sent")
        return line

    def close(self):
        self.send("quit")
        if self.position != len(self.lines):
            raise BenchError(f"{len(self.lines) - self.position} transcript lines left unread")


class Bench:
    """Commands to the controller's pins, each read back to its 'end' line."""

    def __init__(self, link):
        self.link = link
        self.monitor = Monitor()
        self.inputs = {"pf": 0, "stretch": 0}
        self.expect_end()

    @property
    def case(self):
        return self.monitor.case

    @case.setter
    def case(self, name):
        self.monitor.case = name
        self.monitor.case_from = self.monitor.edge

    @property
    def failures(self):
        return self.monitor.failures

    @property
    def pins(self):
        return self.monitor.pins

    @property
    def edge(self):
        return self.monitor.edge

    def check(self, condition, message):
        if not condition:
            self.monitor.failures.append(Failure(self.case, None, message))
        return condition

    def expect_end(self):
        while True:
            line = self.link.receive()
            if line.startswith("end"):
                edge = parse_end(line)
                if edge < self.monitor.edge:
                    raise BenchError(f"{line.strip()!r} after edge {self.monitor.edge}")
                if self.monitor.pins is None:
                    raise BenchError("no output levels before the first 'end'")
                self.monitor.edge = edge
                return
            decision = self.monitor.event(*parse_event(line))
            if decision is not None:
                self.link.send(f"cmp {decision}")

    def command(self, text):
        self.link.send(text)
        self.expect_end()
        return self.monitor.pins

    def set(self, name, value):
        self.inputs[name] = int(value)
        return self.command(f"set {name} {int(value)}")

    def mode(self, picofarad, stretch):
        """pf and stretch for the next start, each sent only if it moves."""
        for name, value in (("pf", picofarad), ("stretch", stretch)):
            if self.inputs[name] != int(value):
                self.set(name, value)

    def run(self, edges, until=None):
        first = self.edge
        if until is None:
            pins = self.command(f"run {edges}")
        else:
            pins = self.command(f"run {edges} {until[0]} {int(until[1])}")
        if self.edge - first > edges or (until is None and self.edge - first != edges):
            raise BenchError(f"{self.edge - first} edges run, {edges} asked")
        return pins

    def hold(self, count):
        first = self.edge
        pins = self.command(f"hold {count}")
        if self.edge != first:
            raise BenchError(f"the clock moved {self.edge - first} edges while held")
        return pins

    def close(self):
        self.link.close()


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def power_up(bench):
    """Reset, then wake: ready 24 periods after PD_N rises, C_INT shorted meanwhile."""
    bench.set("rst_n", 0)
    bench.set("pd", 1)
    bench.run(8)
    bench.set("rst_n", 1)
    bench.run(8)
    bench.set("pd", 0)
    pins = bench.run(8, until=("pd_n", 1))
    woke = bench.edge
    bench.check(pins.pd_n and pins.s3 and pins.s4, "integrator not shorted at wake")
    pins = bench.run(4 * WAKE_EDGES, until=("ready", 1))
    bench.check(pins.ready and bench.edge - woke == WAKE_EDGES,
                f"ready {(bench.edge - woke) / 2:g} periods after PD_N rose, 24 expected")
    bench.run(4)


class PicofaradIntegrator(Integrator):
    """The model's integrator with every C_X coupling stepped by V_P/K."""

    def packet(self, kind, rising):
        packet = super().packet(kind, rising)
        return packet / K if kind == "x" else packet


def plant(parameters, c_x, seed, picofarad=False):
    return (PicofaradIntegrator if picofarad else Integrator)(parameters, c_x, seed)


def reference(parameters, c_x, d_set, seed, picofarad=False):
    """Counts of the model's own sequence, or its error, with its windows."""
    windows = []
    try:
        counts, error = convert(plant(parameters, c_x, seed, picofarad), d_set, windows), None
    except ConversionError as problem:
        counts, error = None, str(problem)
    return counts, error, [(kind, reverse) for kind, reverse, _ in filter(None, windows)]


def compare_windows(bench, expected):
    def named(window):
        return f"{window[0]} {'reverse' if window[1] else 'forward'}"

    seen = [(kind, reverse) for kind, reverse, _ in bench.monitor.windows]
    for index, (ours, theirs) in enumerate(zip(seen, expected)):
        if ours != theirs:
            bench.check(False, f"window {index + 1} coupled {named(ours)}, the model {named(theirs)}")
            return
    bench.check(len(seen) == len(expected), f"{len(seen)} windows, the model {len(expected)}")


def conversion(bench, case, parameters, c_x, d_set, seed=1, meanwhile=None, picofarad=False,
               stretch=0):
    """One conversion against a fresh integrator, checked count for count
    and window for window against the model's own sequence. pf and stretch
    are set before the start; a change meanwhile must not reach the monitor's
    timing, which keeps the mode of the start."""
    bench.case = case
    bench.mode(picofarad, stretch)
    factor = 1 << stretch if picofarad else 1
    bench.monitor.attach(plant(parameters, c_x, seed, picofarad), picofarad, factor)
    bench.set("d_set", d_set)
    bench.set("start", 1)
    bench.run(2)
    bench.set("start", 0)
    if meanwhile:
        meanwhile(bench)
    pins = bench.run(CONVERSION_EDGES * factor, until=("busy", 0))
    bench.check(not pins.busy, f"busy still high after {CONVERSION_EDGES // CYCLE_EDGES} cycles")
    pins = bench.run(CYCLE_EDGES * factor)

    counts, error, windows = reference(parameters, c_x, d_set, seed, picofarad)
    if error is None:
        bench.check(pins.done and not pins.err, f"done {pins.done:d} and err {pins.err:d} at the end")
        bench.check((pins.n_fwd, pins.n_rev) == counts,
                    f"n_fwd {pins.n_fwd} and n_rev {pins.n_rev}, the model {counts[0]} and {counts[1]}")
    else:
        bench.check(pins.err and not pins.done, f"err {pins.err:d} and done {pins.done:d} where "
                    f"the model stopped: {error}")
    compare_windows(bench, windows)
    summary = f"{pins.n_fwd} {pins.n_rev}" if error is None else "err"
    if picofarad:
        size = f"{c_x * 1e12:g} pF in the picofarad mode with M = {factor}"
    else:
        size = f"{c_x * 1e15:g} fF"
    print(f"case {case}: C_X {size}, d_set {d_set}, counts {summary}, "
          f"{len(bench.monitor.windows)} windows")
    return pins, error


def counts(bench):
    parameters = typical()
    for seed, c_x in enumerate((2e-15, 10e-15, 20e-15), start=1):
        conversion(bench, f"counts_{c_x * 1e15:g}f", parameters, c_x,
                   full_scale_d_set(c_x, parameters.c_o), seed=seed)
    conversion(bench, "counts_20f_d2", parameters, 20e-15, 2, seed=12)


def search_sides(bench):
    """VL after the reset below both trip points, then above both; the
    probe of each mode must see it there."""
    for case, shift, side in (("search_from_below", 0.025, 0), ("search_from_above", -0.025, 1)):
        parameters = typical()
        parameters = with_changes(parameters, trip_fwd=parameters.trip_fwd + shift,
                                  trip_rev=parameters.trip_rev + shift)
        conversion(bench, case, parameters, 10e-15, 20, seed=4)
        probes = [cmp for kind, _, cmp in bench.monitor.windows if kind == "probe"]
        bench.check(probes == [side, side], f"probe decisions {probes}, {[side, side]} expected")


def errors(bench):
    parameters = typical()

    # N past 32767 in the forward mode
    _, error = conversion(bench, "n_overflow", parameters, 2e-15, 330, seed=5)
    bench.check(error and "32767" in error, f"the model's N stayed within {N_MAX}")

    # C_X packets too small to reach the trip point in 256 cycles
    far = with_changes(parameters, trip_fwd=-0.025)
    _, error = conversion(bench, "search_overflow", far, 0.05e-15, 2, seed=6)
    bench.check(error and "256" in error, "the model's search ended within 256 cycles")

    bench.case = "d_set_zero"
    bench.mode(False, 0)
    _, error, _ = reference(parameters, 10e-15, 0, 7)
    bench.check(error is not None, "the model converted with d_set 0")
    bench.monitor.attach(Integrator(parameters, 10e-15, 7))
    bench.set("d_set", 0)
    bench.set("start", 1)
    bench.run(2)
    bench.set("start", 0)
    pins = bench.run(16 * CYCLE_EDGES, until=("busy", 1))
    bench.check(pins.err and not pins.busy and not pins.done,
                f"err {pins.err:d}, busy {pins.busy:d} and done {pins.done:d} after start with d_set 0")
    bench.check(not bench.monitor.windows, "windows ran with d_set 0")
    print(f"case d_set_zero: err {pins.err:d}")


def start_while_busy(bench):
    """start pulses in the forward count, in the reset between the modes and
    in the reverse search are ignored."""
    def pulse(bench, where):
        bench.check(bench.pins.busy, f"busy low before the start pulse in {where}")
        bench.set("start", 1)
        bench.run(3)
        bench.set("start", 0)

    def pulses(bench):
        bench.run(400)
        pulse(bench, "the forward count")
        bench.run(CONVERSION_EDGES, until=("rev", 1))
        pulse(bench, "the reset between the modes")
        bench.run(24)
        pulse(bench, "the reverse search")

    conversion(bench, "start_while_busy", typical(), 10e-15, 20, seed=8, meanwhile=pulses)


def pd_while_busy(bench):
    """pd in the forward count powers down at the next rising edge: every
    switch open, busy low, no done; a wake and a conversion follow."""
    bench.case = "pd_while_busy"
    bench.mode(False, 0)
    bench.monitor.attach(Integrator(typical(), 10e-15, 9))
    bench.set("d_set", 20)
    bench.set("start", 1)
    bench.run(2)
    bench.set("start", 0)
    bench.run(1001)
    bench.set("pd", 1)
    pins = bench.run(2)
    active = [name for name in ("pd_n", "s1", "s2", "s3", "s4", "step", "strb", "rev", "amp",
                                "ready", "busy", "done") if getattr(pins, name)]
    bench.check(not active, f"{', '.join(active)} high one period after pd rose")
    events = bench.monitor.events
    bench.run(50 * CYCLE_EDGES)
    bench.check(bench.monitor.events == events, "outputs moved while powered down")
    print(f"case pd_while_busy: outputs high after pd {', '.join(active) or 'none'}")

    bench.set("pd", 0)
    pins = bench.run(8, until=("pd_n", 1))
    woke = bench.edge
    pins = bench.run(4 * WAKE_EDGES, until=("ready", 1))
    bench.check(pins.ready and bench.edge - woke == WAKE_EDGES,
                f"ready {(bench.edge - woke) / 2:g} periods after the second wake, 24 expected")
    bench.run(4)
    conversion(bench, "after_pd", typical(), 10e-15, 20, seed=10)


def stopped_clock(bench):
    """A stopped clock freezes the controller: every output holds, whatever
    cmp does meanwhile, and once the clock runs again the conversion carries
    on from the same half period, so its counts and windows equal those of
    an uninterrupted conversion. The model holds VL exactly over the stop;
    on silicon a long stop inside a window would let it leak."""
    def stops(bench):
        bench.run(300)
        for until in (("strb", 1), ("rev", 1), ("s3", 0)):
            bench.run(CONVERSION_EDGES, until=until)
            for _ in range(2):
                events, decision = bench.monitor.events, bench.monitor.cmp
                bench.set("cmp", 1 - decision)
                bench.hold(500)
                bench.set("cmp", decision)
                bench.hold(500)
                bench.check(bench.monitor.events == events,
                            f"outputs moved while the clock was stopped {'high' if bench.edge % 2 else 'low'}")
                bench.run(1)

    conversion(bench, "stopped_clock", typical(), 10e-15, 20, seed=11, meanwhile=stops)


def picofarad(bench):
    """The picofarad mode over its range at M = 8, with N near K·D·C_O/C_X,
    then at 2 pF with the other stretches. The search keeps its limit of
    256 cycles: 5 fF is out of the range, so that it never reaches the trip
    point."""
    parameters = typical()
    for seed, (c_x, d_set) in enumerate(((0.2e-12, 20), (2e-12, 200), (20e-12, 2000)), start=13):
        conversion(bench, f"picofarad_{c_x * 1e12:g}p", parameters, c_x, d_set, seed=seed,
                   picofarad=True, stretch=PICOFARAD_STRETCH)
    for stretch in (0, 1, 2):
        conversion(bench, f"picofarad_2p_m{1 << stretch}", parameters, 2e-12, 20,
                   seed=16 + stretch, picofarad=True, stretch=stretch)

    far = with_changes(parameters, trip_fwd=-0.025)
    _, error = conversion(bench, "search_overflow_pf", far, 5e-15, 2, seed=19, picofarad=True,
                          stretch=PICOFARAD_STRETCH)
    bench.check(error and "256" in error, "the model's search ended within 256 cycles")


def mode_while_busy(bench):
    """pf and stretch moved during a conversion change nothing before the
    next start, in either mode; the next start takes them without a
    further change."""
    def move(bench, name, value):
        bench.check(bench.pins.busy, f"busy low before {name} moved")
        bench.set(name, value)

    def moves(bench):
        bench.run(1500)
        move(bench, "pf", 0)
        bench.run(700)
        move(bench, "stretch", 1)
        bench.run(CONVERSION_EDGES, until=("rev", 1))
        move(bench, "stretch", 0)
        bench.run(300)
        move(bench, "pf", 1)

    def raises(bench):
        bench.run(150)
        move(bench, "pf", 1)
        move(bench, "stretch", PICOFARAD_STRETCH)

    conversion(bench, "mode_while_busy_pf", typical(), 2e-12, 20, seed=20, picofarad=True,
               stretch=PICOFARAD_STRETCH, meanwhile=moves)
    conversion(bench, "mode_while_busy_ff", typical(), 10e-15, 20, seed=21, meanwhile=raises)
    conversion(bench, "mode_after_busy", typical(), 20e-12, 20, seed=22, picofarad=True,
               stretch=PICOFARAD_STRETCH)


CASES = (counts, search_sides, errors, start_while_busy, pd_while_busy, stopped_clock, picofarad,
         mode_while_busy)


def run_bench(link):
    """Every case on one controller; returns the failed checks."""
    bench = Bench(link)
    power_up(bench)
    for case in CASES:
        case(bench)
    bench.close()
    return bench.failures


# ----------------------------------------------------------------------
# Reset test output
# ----------------------------------------------------------------------

CHECK = re.compile(r"check (?P<label>[\w ,]+): (?P<count>\d+) unknown")
UNKNOWN = re.compile(r"unknown (?P<label>[\w ,]+): (?P<name>[\w\[\]]+)")
FIGURE = re.compile(r"x_after_reset = (?P<count>\d+)")


def read_reset(text):
    """(x_after_reset, unknown output bits) from the Icarus reset test's
    printout, checked line against line."""
    checks, unknown, figures = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if match := CHECK.fullmatch(line):
            if match["label"] in checks:
                raise BenchError(f"check {match['label']!r} printed twice")
            checks[match["label"]] = int(match["count"])
        elif match := UNKNOWN.fullmatch(line):
            if match["name"] not in RESET_BITS:
                raise BenchError(f"no controller output {match['name']!r}")
            unknown.setdefault(match["label"], []).append(match["name"])
        elif match := FIGURE.fullmatch(line):
            figures.append(int(match["count"]))
        elif line.startswith(("check", "unknown", "x_after_reset")):
            raise BenchError(f"garbled reset test line {line!r}")

    if len(figures) != 1:
        raise BenchError(f"{len(figures)} x_after_reset lines, one expected")
    for clock in ("clock running", "clock stopped"):
        if not any(clock in label for label in checks):
            raise BenchError(f"no reset check with the {clock}")
    for label, names in unknown.items():
        if label not in checks:
            raise BenchError(f"unknown outputs listed for no check {label!r}")
    for label, count in checks.items():
        if count != len(unknown.get(label, [])):
            raise BenchError(f"check {label!r} counts {count} unknown outputs "
                             f"and lists {len(unknown.get(label, []))}")
    names = sorted({name for listed in unknown.values() for name in listed}, key=RESET_BITS.index)
    if figures[0] != len(names):
        raise BenchError(f"x_after_reset = {figures[0]} with {len(names)} outputs listed")
    return figures[0], names


# ----------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------

def build(command, log, what):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise BenchError(f"{what} build failed (exit {result.returncode}): " + " | ".join(tail))


def build_pins(folder):
    objects = folder / "pins"
    build(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wno-fatal",
           "--top-module", "dacite_ctrl", "-Mdir", str(objects), "-o", "dacite_ctrl_pins",
           str(RTL), str(PINS_MAIN)], folder / "pins_build.log", "Verilator")
    binary = objects / "dacite_ctrl_pins"
    if not binary.is_file():
        raise BenchError(f"{binary}: not built")
    return binary


def build_reset(folder):
    image = folder / "dacite_ctrl_reset_tb.vvp"
    build(["iverilog", "-g2012", "-s", "dacite_ctrl_reset_tb", "-o", str(image), str(RTL),
           str(RESET_TB)], folder / "reset_build.log", "Icarus")
    return image


def run_reset(image, folder):
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError("the reset test did not finish in 300 s") from None
    (folder / "reset_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode}: {result.stderr.strip()[-200:]}")
    return read_reset(result.stdout)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    try:
        link = Process(build_pins(folder), folder / "pins_run.log")
        try:
            failures = run_bench(link)
        finally:
            link.stop()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        failures, status = None, 1

    try:
        unknown, names = run_reset(build_reset(folder), folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        unknown, status = None, 1

    # a figure is printed only from a part that ran to its end
    if failures is not None:
        (folder / "failures.log").write_text("".join(
            f"{failure.case} {'' if failure.edge is None else at(failure.edge)}: {failure.text}\n"
            for failure in failures))
        for line in failure_lines(failures):
            print(line)
        print(f"failures = {len(failures)}")
    if unknown is not None:
        for name in names:
            print(f"unknown after reset: {name}")
        print(f"x_after_reset = {unknown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
