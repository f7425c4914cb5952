# ----------------------------------------------------------------------
# model.py   charge-level model of a dacite-ratio conversion
# ----------------------------------------------------------------------
# Charge q is taken into the summing node NF, so a positive q moves VL
# down. The charge on C_INT is held as C_INT*(VL - NF), which S3 and S4
# together clear.

from collections import deque
from dataclasses import dataclass, field, replace

import numpy as np

from .cycles import counted, mode_estimate
from .ratio import K, harmonic_mean, mode_scale, ratio_from_counts, two_mode, two_mode_from_counts
from .waves import RecordError

N_MAX = 32767
SEARCH_MAX = 256
LATER = 4
KINDS = ("x", "o")


class ModelError(ValueError):
    """Parameters or a request the model cannot work with."""


class ConversionError(RuntimeError):
    """The controller's sequence ended with err."""


def check_mode(mode):
    """ff or pf, else ModelError."""
    try:
        mode_scale(mode)
    except ValueError as error:
        raise ModelError(str(error)) from None
    return mode


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """Charge of one capacitor's coupling on one VP edge, apart from its packet.

    offset is the charge of a whole cycle, window and gap, with VL at V_R.
    window[j] is the share of the packet that lands in the (j+1)-th later
    window, and lost[j] the share moved while S3 is closed after the
    coupling (j = 0) and after each of the next three windows.
    """

    offset: float = 0.0
    window: tuple = (0.0,) * LATER
    lost: tuple = (0.0,) * LATER


@dataclass(frozen=True)
class Parameters:
    """Fitted values of one corner and sample."""

    c_o: float                  # F, C_O as the netlist presents it
    v_p: float                  # V, VP's step
    c_int: float                # F
    c_nf: float                 # F, summing node with C_X removed
    a0: float                   # OTA gain with its load
    v_r: float = 0.0            # V, OTA's virtual ground against V_CM
    trip_fwd: float = 0.0       # V, comparator trip against V_CM, REV low
    trip_rev: float = 0.0       # V, comparator trip against V_CM, REV high
    noise: float = 0.0          # V rms at the comparator's input
    kt: float = 0.0             # J, Boltzmann's constant times the temperature
    nf_noise: float = 0.0       # V rms at NF across a window, from .noise
    nf_reset: float = 0.0       # V rms at NF held when S3 opens, from .noise
    c_nf_eff: float = 0.0       # F, all of NF with C_X removed, the OTA's input included
    slope: dict = field(default_factory=lambda: {True: 0.0, False: 0.0})
    edges: dict = field(default_factory=dict)
    probe: float = 0.0          # C, charge of a probe cycle at V_R

    # picofarad mode
    k: float = K                # V_P/V_P2, as designed unless measured
    slope_cx: tuple = ()        # (C_X in F, C/V) change of slope with C_X held at NF
    residue_pf: tuple = ()      # (C_X in F, C) charge a stretched cycle adds to the offsets
    window_pf: tuple = ()       # (C_X in F, C rms) window noise of a stretched coupling
    reset_pf: tuple = ()        # (C_X in F, C rms) reset noise of a stretched coupling

    # share of VP's step that the buffer leaves unsettled when S4 opens, by edge
    vp_settle: dict = field(default_factory=lambda: {True: 0.0, False: 0.0})

    @property
    def v_p2(self):
        """VP's step in a picofarad C_X coupling."""
        return self.v_p / self.k

    def edge(self, kind, rising):
        return self.edges.get((kind, rising), Edge())

    def check(self):
        for name in ("c_o", "v_p", "c_int", "c_nf", "a0", "k"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value!r}")
        for name in ("noise", "kt", "nf_noise", "nf_reset", "c_nf_eff"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} must not be negative, not {value!r}")
        for name in ("slope_cx", "window_pf", "reset_pf", "residue_pf"):
            points = getattr(self, name)
            if not all(len(point) == 2 and np.all(np.isfinite(point)) for point in points):
                raise ModelError(f"{name} must hold (C_X, value) pairs, not {points!r}")
            capacitances = [c_x for c_x, _ in points]
            if any(c_x <= 0 for c_x in capacitances) or capacitances != sorted(set(capacitances)):
                raise ModelError(f"{name} needs rising positive C_X, not {capacitances!r}")
        for name in ("window_pf", "reset_pf"):
            if any(charge < 0 for _, charge in getattr(self, name)):
                raise ModelError(f"{name} holds a negative rms charge")
        for rising in (True, False):
            share = self.vp_settle.get(rising)
            if share is None or not np.isfinite(share) or abs(share) >= 1:
                raise ModelError(f"vp_settle needs a share below 1 for each edge, not {self.vp_settle!r}")
        return self

    # ------------------------------------------------------------------
    # Terms that follow C_X at NF
    # ------------------------------------------------------------------

    def slope_at(self, c_x, rising):
        """VL-dependent charge per volt beside finite gain, with C_X at NF.

        The history run gives it with C_X removed, and the slope runs with
        C_X held at NF give its change, taken as linear in C_X between the
        points and held beyond the last.
        """
        if not self.slope_cx:
            return self.slope[rising]
        capacitances = [0.0] + [c for c, _ in self.slope_cx]
        changes = [0.0] + [change for _, change in self.slope_cx]
        return self.slope[rising] + float(np.interp(c_x, capacitances, changes))

    def residue_at(self, c_x):
        """Charge that every coupling of the picofarad mode adds to the
        femtofarad fit's offsets, since its cycle is stretched: linear in
        C_X between the slope runs' points and held beyond them."""
        if not self.residue_pf:
            return 0.0
        capacitances, charges = zip(*self.residue_pf)
        return float(np.interp(c_x, capacitances, charges))

    def gain_slope(self, c_x):
        """Finite gain's charge per volt of VL - V_R, C_NF*(VL - V_R)/A0."""
        return (self.c_nf + c_x) / self.a0

    def total_slope(self, c_x, rising):
        return self.slope_at(c_x, rising) + self.gain_slope(c_x)

    def effective_capacitance(self, c_x):
        """All capacitance at NF with C_X there, through which the reset's
        noise moves charge and on which S4 samples."""
        if self.c_nf_eff <= 0 and (self.kt > 0 or self.nf_reset > 0):
            raise ModelError("the capacitance at NF with the OTA's input was never fitted")
        return self.c_nf_eff + c_x

    def window_charge(self, c_x, mode="ff"):
        """rms charge of the integrator's noise across one window.

        The femtofarad fit holds it as a voltage at NF, from one .noise run
        at 2 fF. A stretched window with picofarads at NF is taken from
        .noise runs at those C_X.
        """
        if check_mode(mode) == "ff":
            return (self.c_nf + c_x) * self.nf_noise
        return stretched_charge(self.window_pf, c_x, self.nf_noise > 0, "window")

    def reset_charge(self, c_x, mode="ff"):
        """rms charge of the OTA's noise at NF, held when S3 opens and
        moved onto C_INT in the window.

        The femtofarad fit holds it as a voltage at NF, from one .noise run
        at 2 fF. A stretched window is taken from .noise runs at the
        picofarad C_X.
        """
        if check_mode(mode) == "ff":
            return self.effective_capacitance(c_x) * self.nf_reset
        return stretched_charge(self.reset_pf, c_x, self.nf_reset > 0, "reset")

    def charge_noise(self, c_x, mode="ff"):
        """rms charge into NF a coupling, with its parts: the reset's noise
        at NF, kT/C of S4 on VL and the integrator's noise across the
        window.

        S4 sees C_INT in series with NF, without VL's own capacitance to
        ground, which would lower its share. The reset's and the window's
        parts are estimates from .noise, and the reset's run holds S3's
        own noise.
        """
        c_nf = self.effective_capacitance(c_x)
        reset = self.reset_charge(c_x, mode)
        s4 = np.sqrt(self.kt * c_nf * self.c_int / (c_nf + self.c_int))
        window = self.window_charge(c_x, mode)
        return float(np.sqrt(reset ** 2 + s4 ** 2 + window ** 2)), float(reset), float(s4), float(window)


def stretched_charge(points, c_x, fitted, name):
    """rms charge of a stretched coupling from (C_X, C rms) points, with the
    power linear in C_X between them and held beyond them; zero where the
    femtofarad fit holds no such noise either."""
    if not points:
        if fitted:
            raise ModelError(f"the {name} noise of the picofarad mode was never fitted")
        return 0.0
    capacitances, charges = zip(*points)
    return float(np.sqrt(np.interp(c_x, capacitances, np.square(charges))))


def ideal(c_o=200e-15, v_p=0.2, c_int=2e-12, c_nf=1.2e-12, a0=1e12, **values):
    """Parameters of ideal blocks: huge gain, no residue, no memory, no noise."""
    values.setdefault("trip_fwd", -v_p * c_o / c_int / 2)
    values.setdefault("trip_rev", v_p * c_o / c_int / 2)
    return Parameters(c_o=c_o, v_p=v_p, c_int=c_int, c_nf=c_nf, a0=a0, **values).check()


def typical():
    """Round values of the typical corner, for the controller's testbench,
    which needs plausible blocks rather than a fit: 74 dB, 150 uV of
    comparator noise, 1 aC of residue, trip points at -/+ VDD/180."""
    edges = {(kind, rising): Edge(offset=1e-18) for kind in KINDS for rising in (True, False)}
    return Parameters(c_o=200e-15, v_p=0.2, c_int=2e-12, c_nf=1.2e-12, a0=5000.0,
                      v_r=0.0, trip_fwd=-0.01, trip_rev=0.01, noise=150e-6,
                      edges=edges, probe=1e-18).check()


# ----------------------------------------------------------------------
# Integrator and comparator
# ----------------------------------------------------------------------

def normal_draws(generator, rms, block=4096):
    """Normal draws of one rms, taken from the generator in blocks that hold
    exactly the values of one draw per call, in the same order."""
    while True:
        yield from (rms * generator.standard_normal(block)).tolist()


class Integrator:
    """The macro at charge level, driven one coupling cycle at a time, in
    the femtofarad (ff) or picofarad (pf) mode."""

    def __init__(self, parameters, c_x, seed=1, mode="ff"):
        self.p = parameters.check()
        if c_x <= 0:
            raise ModelError("C_X must be positive")
        self.c_x = c_x
        self.mode = check_mode(mode)
        self.random = np.random.default_rng(seed)
        self.charge_random = np.random.default_rng((seed, 1))
        self.q_noise = self.p.charge_noise(c_x, mode)[0]
        self.slope = {rising: self.p.slope_at(c_x, rising) for rising in (True, False)}
        self.stretched = self.p.residue_at(c_x) if mode == "pf" else 0.0

        # terms of every coupling and of finite gain, fixed for this C_X
        p = self.p
        self.c_nf_total = p.c_nf + c_x
        self.gain_divisor = 1 + 1 / p.a0 + self.c_nf_total / (p.a0 * p.c_int)
        self.couplings = {(kind, rising): self.coupling_terms(kind, rising)
                          for kind in (*KINDS, "probe") for rising in (True, False)}
        self.charge_draw = normal_draws(self.charge_random, self.q_noise).__next__
        self.comparator_draw = normal_draws(self.random, p.noise).__next__
        self.reset()

    def reset(self):
        """S3 and S4 closed together: C_INT is shorted."""
        self.charge = 0.0
        self.vl = self.p.v_r
        self.history = deque(maxlen=LATER)

    def packet(self, kind, rising):
        """C*V_P, signed by the edge; C_X*V_P2 in the picofarad mode, less
        the share of VP's step that the buffer has not settled when S4
        opens. The buffer's deck loads VP with the sensor, so that share is
        applied to the C_X couplings alone."""
        sign = 1.0 if rising else -1.0
        if kind == "probe":
            return 0.0
        if kind == "o":
            return sign * self.p.c_o * self.p.v_p
        if self.mode == "ff":
            return sign * self.c_x * self.p.v_p
        return sign * self.c_x * self.p.v_p2 * (1 - self.p.vp_settle[rising])

    def coupling_terms(self, kind, rising):
        """Charge of one coupling at V_R without noise or memory, its
        charge per volt of VL - V_R, and the charges that its packet leaves
        in each later window and gap."""
        p = self.p
        q_packet = self.packet(kind, rising)
        edge = p.edge(kind, rising) if kind != "probe" else Edge(offset=p.probe)
        fixed = q_packet + edge.offset + self.stretched
        memory = tuple(share * q_packet for share in edge.window)
        lost = tuple(share * q_packet for share in edge.lost)
        return fixed, self.slope[rising], memory, lost

    def couple(self, kind, rising):
        """One cycle: the window with S4 closed, then the gap with S3 closed.

        Returns VL at the end of the window, where STRB samples it.
        """
        p = self.p
        try:
            fixed, slope, memory, lost = self.couplings[kind, rising]
        except KeyError:
            raise ModelError(f"unknown coupling {kind!r}") from None

        # packet, its edge charge, injection against VL, charge noise,
        # earlier packets
        charge, v_r, c_int = self.charge, p.v_r, p.c_int
        vl_start = v_r + charge / c_int
        q = fixed + slope * (vl_start - v_r)
        if self.q_noise > 0:
            q += self.charge_draw()
        history = self.history
        for age, (earlier_memory, _) in enumerate(history):
            q += earlier_memory[age]

        # finite gain: NF ends (VL - V_R)/A0 below V_R, and C_NF keeps
        # C_NF*(VL - V_R)/A0 of the charge from C_INT; the sensor stays on
        # NF whichever plate couples
        u = (charge - q) / c_int / self.gain_divisor
        charge -= q + self.c_nf_total * u / p.a0
        self.vl = v_r + u

        # gap: shares moved while S3 holds NF
        history.appendleft((memory, lost))
        for age, (_, earlier_lost) in enumerate(history):
            charge -= earlier_lost[age]
        self.charge = charge
        return self.vl

    def decide(self, reverse):
        """CMP: VL above the trip point of the mode, with the comparator's noise."""
        trip = self.p.trip_rev if reverse else self.p.trip_fwd
        noise = self.comparator_draw() if self.p.noise > 0 else 0.0
        return self.vl + noise > trip


# ----------------------------------------------------------------------
# Controller sequence
# ----------------------------------------------------------------------

def rising_edge(kind, reverse):
    """C_X couples on rising edges forward, C_O on falling; reverse swaps."""
    if kind == "probe":
        return True
    return (kind == "x") != reverse


def run_mode(plant, d_set, reverse, windows=None):
    """Integrator reset, trip search and one counted mode; returns N."""
    plant.reset()
    if windows is not None:
        windows.append(None)

    couple, decide = plant.couple, plant.decide
    edges = {kind: rising_edge(kind, reverse) for kind in ("probe", *KINDS)}

    def cycle(kind):
        vl = couple(kind, edges[kind])
        if windows is not None:
            windows.append((kind, reverse, vl))
        return decide(reverse) != reverse

    # the search opens with a probe and ends at the first call for C_O
    # after a C_X coupling
    kind, found_x = "probe", False
    for _ in range(SEARCH_MAX):
        call_x = cycle(kind)
        if found_x and not call_x:
            break
        kind, found_x = ("x" if call_x else "o"), found_x or call_x
    else:
        raise ConversionError("the trip search passed 256 cycles")

    kind, d_count, n_count = "o", 1, 0
    while True:
        call_x = cycle(kind)
        if not call_x and d_count == d_set:
            return n_count
        if not call_x:
            kind, d_count = "o", d_count + 1
        elif n_count == N_MAX:
            raise ConversionError("N passed 32767")
        else:
            kind, n_count = "x", n_count + 1


def convert(plant, d_set, windows=None):
    """Forward then reverse mode; returns (n_fwd, n_rev)."""
    if not 0 < d_set <= N_MAX:
        raise ConversionError(f"d_set {d_set} is outside 1 to {N_MAX}")
    return run_mode(plant, d_set, False, windows), run_mode(plant, d_set, True, windows)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def full_scale_d_set(c_x, c_o, margin=0.02, mode="ff"):
    """Largest D whose larger count stays below 32767 with some margin."""
    d_set = int(np.floor(N_MAX * (1 - margin) * c_x / (mode_scale(mode) * c_o)))
    if d_set < 1:
        raise ModelError(f"C_X = {c_x:g} F is too small against C_O for one count")
    return min(d_set, N_MAX)


def measured_d_set(parameters, c_x, seed=1, margin=0.03, mode="ff"):
    """Full-scale D as a user finds it: a short conversion at a quarter of
    the ideal D gives the larger mode's N per D, since a residue can move
    one mode by several per cent at 2 fF. The charge noise leaves that
    trial 0.7 % rms from the full conversion at 2 fF, hence the margin."""
    trial = max(1, full_scale_d_set(c_x, parameters.c_o, mode=mode) // 4)
    n_fwd, n_rev = convert(Integrator(parameters, c_x, seed, mode), trial)
    per_d = (max(n_fwd, n_rev) + 1) / trial
    return max(1, min(N_MAX, int(np.floor(N_MAX * (1 - margin) / per_d))))


def ratio_error(parameters, c_x, d_set=None, seed=1, mode="ff"):
    """Harmonic-mean error of C_X/C_O, in %, with the counts that give it
    and, last, the two-mode solution's error. The picofarad mode reads the
    counts with K as designed, so a measured K shows as error."""
    plant = Integrator(parameters, c_x, seed, mode)
    d_set = d_set or measured_d_set(parameters, c_x, seed, mode=mode)
    n_fwd, n_rev = convert(plant, d_set)
    ideal_ratio = c_x / parameters.c_o
    error = ratio_from_counts(d_set, n_fwd, n_rev, mode) / ideal_ratio - 1
    solved = two_mode_from_counts(d_set, n_fwd, n_rev, mode) / ideal_ratio - 1
    return error * 100, d_set, n_fwd, n_rev, solved * 100


def sweep(parameters, capacitances, seed=1, mode="ff"):
    """ratio_error at each C_X, as a list of
    (c_x, error %, d_set, n_fwd, n_rev, two-mode error %)."""
    return [(c_x, *ratio_error(parameters, c_x, seed=seed, mode=mode)) for c_x in capacitances]


def packet_ratio(parameters, c_x, d_set=2, conversions=20, seed=1, mode="ff"):
    """Errors in % of C_X/C_O from the modes' mean VL steps, as the packet
    bench reads them: over every coupling (harmonic mean, each mode and the
    two-mode solution) and over the couplings the counts see. The steps
    give Q_X/Q_O, which K as designed scales in the picofarad mode."""
    plant = Integrator(parameters, c_x, seed, mode)
    windows = []
    for _ in range(conversions):
        convert(plant, d_set, windows)

    # a reset starts a mode
    couplings, start = [], True
    for window in windows:
        if window is None:
            start = True
            continue
        couplings.append((*window, start))
        start = False
    flags = counted([kind for kind, *_ in couplings], [first for *_, first in couplings])
    steps = [(kind, reverse, vl - previous[2], flag)
             for previous, (kind, reverse, vl, first), flag in zip(couplings, couplings[1:], flags[1:])
             if not first and kind != "probe"]

    try:
        forward, reverse = mode_estimate(steps, False), mode_estimate(steps, True)
        counted_fwd = mode_estimate(steps, False, only_counted=True)
        counted_rev = mode_estimate(steps, True, only_counted=True)
    except RecordError as problem:
        raise ModelError(str(problem)) from None
    ideal_ratio = c_x / (mode_scale(mode) * parameters.c_o)

    def error(ratio):
        return (ratio / ideal_ratio - 1) * 100

    return {
        "err_pct": error(harmonic_mean(forward, reverse)),
        "err_fwd_pct": error(forward),
        "err_rev_pct": error(reverse),
        "two_mode_err_pct": error(two_mode(forward, reverse)),
        "counted_err_fwd_pct": error(counted_fwd),
        "counted_err_rev_pct": error(counted_rev),
        "counted_ratio_err_pct": error(harmonic_mean(counted_fwd, counted_rev)),
    }


def with_changes(parameters, **changes):
    """A copy with some values replaced, for studies and tests."""
    return replace(parameters, **changes)
