# ----------------------------------------------------------------------
# fit.py   model parameters from the block runs of one corner
# ----------------------------------------------------------------------

import os
from dataclasses import dataclass, replace

import numpy as np

from . import blocks
from .chip import reset_offset
from .compnoise import noise_figures
from .coupling import NetlistError, capacitors, cell_lines
from .cycles import held_edges, logic, measured_capacitance, runs
from .model import LATER, Edge, Parameters
from .settle import SAMPLE_GUARD, find_windows
from .waves import RecordError, constant, read_record, value_at

C_PAR = 1e-12    # F, the sensor's parasitic at NF in every bench

BOLTZMANN = 1.380649e-23    # J/K
ZERO_CELSIUS = 273.15       # K

# from S3 opening to S4 opening, the same on either edge
WINDOW = 187.5e-9           # s

HISTORY_COLUMNS = ("vl", "nf", "vcm", "s1", "s2", "s3", "s4", "step", "rev", "c_int_v", "c_x",
                   "odrv", "xdrv_v", "s1_v", "s2_v", "s3_v", "s4_v", "step_v", "q_out")

# each phase of a picofarad coupling lasts M clock periods, and the
# benches use M = 8
STRETCH = 8
PF_WINDOW = WINDOW * STRETCH

# figures of the charge noise decks that the fit reads
CHARGE_FIGURES = ("window_uv", "reset_uv", "nf_ratio", "cx_ff", "temp_c")

# C_X of the .noise runs across the picofarad range, and of the slope run
NOISE_POINTS = (0.2e-12, 2e-12, 20e-12)
SLOPE_POINTS = (20e-12,)

SLOPE_COLUMNS = ("vl", "nf", "s1", "s2", "s3", "s4", "step", "c_int_v", "c_x")

# windows of the slope run: three sensor cycles, C_O, two sensor cycles;
# the first is left out, and the cycles one packet apart are the second
# and the fifth
SLOPE_KINDS = ("x", "x", "x", "o", "x", "x")
NEAR, FAR = 1, 4

# the buffer's deck and its post script, once they exist, and their
# figures: VP's step still missing when S4 opens, in %
BUFFER_DECK = "xbuf.sp"
BUFFER_POST = "dacite.xbuf"
BUFFER_FIGURES = ("vp_settle_rise_pct", "vp_settle_fall_pct")


@dataclass
class History:
    """Charge terms of one mode of the history run, signed into NF."""

    rising: bool          # edge of the mode's sensor couplings; C_O has the other
    residue: float        # C, a sensor cycle with VL near V_R
    residue_vl: float     # V, VL - V_R at that cycle
    far: float            # C, a sensor cycle one C_O packet away
    far_vl: float         # V
    coupling: float       # C, the C_O coupling's cycle with both selection changes
    coupling_vl: float    # V
    coupling_end: float   # V, VL - V_R when the C_O window ends
    packet: float         # C, the C_O window less the sensor window before it
    window: tuple         # packet shares in the next four windows
    lost: tuple           # packet shares moved while S3 is closed


# ----------------------------------------------------------------------
# History run
# ----------------------------------------------------------------------

def mode_history(windows, reverse, c_int, scale=1.0):
    """Charge terms of one mode: three sensor couplings, C_O and five sensor
    couplings."""
    mode = [window for window in windows if window.reverse == reverse]
    couplings = [index for index, window in enumerate(mode) if window.kind == "o"]
    if not couplings or couplings[0] < 2:
        raise RecordError("each mode needs a C_O coupling after two sensor couplings")
    index = couplings[0]
    if index + LATER + 1 >= len(mode):
        raise RecordError("the C_O coupling needs five sensor windows after it")
    if any(window.kind != "x" for window in mode[index - 2:index] + mode[index + 1:index + LATER + 2]):
        raise RecordError("the windows around the C_O coupling must be sensor couplings")
    if mode[index].rising == mode[index - 1].rising:
        raise RecordError("C_O must couple on the sensor's other edge")

    # charge into NF is the fall of C_INT*(VL - NF), scaled to the
    # capacitance beside C_INT; VL - V_R is q/C_INT while S3 holds NF at V_R.
    # Each cycle runs from one window's opening to the next, so the cycle
    # before a C_O window holds the change of selection to S2 and the C_O
    # cycle the change back; both go to the C_O coupling, and the sensor
    # cycles are read where the selection stays put.
    def cycle(k):
        return -scale * (mode[k + 1].q_open - mode[k].q_open)

    def gap(k):
        return -scale * (mode[k + 1].q_open - mode[k].q_close)

    def window_charge(k):
        return -scale * mode[k].charge

    coupling = mode[index]
    packet = window_charge(index) - window_charge(index - 1)
    if abs(packet) < 1e-16:
        raise RecordError("the C_O coupling moved no charge")
    baseline_window = window_charge(index + LATER + 1)
    baseline_gap = gap(index + LATER)
    window = tuple((window_charge(index + j) - baseline_window) / packet for j in range(1, LATER + 1))
    lost = tuple((gap(index + j) - baseline_gap) / packet for j in range(LATER))
    return History(
        rising=mode[index - 1].rising,
        residue=cycle(index - 2),
        residue_vl=mode[index - 2].q_open / c_int,
        far=cycle(index + LATER) - window[LATER - 1] * packet,
        far_vl=mode[index + LATER].q_open / c_int,
        coupling=cycle(index - 1) + cycle(index) - cycle(index - 2),
        coupling_vl=coupling.q_open / c_int,
        coupling_end=coupling.q_close / c_int,
        packet=packet,
        window=window,
        lost=lost,
    )


def history_terms(record, beside=0.0):
    """Both modes' charge terms, C_O and VP's step from the held edges, and
    C_INT with the capacitance beside it."""
    if constant(record, "c_x") != 0:
        raise RecordError("the history run needs C_X removed (cx = 0)")
    c_int = constant(record, "c_int_v")
    windows, _ = find_windows(record)
    scale = (c_int + beside) / c_int
    modes = [mode_history(windows, reverse, c_int, scale) for reverse in (False, True)]
    if modes[0].rising == modes[1].rising:
        raise RecordError("the two modes must couple the sensor on opposite edges")

    edges = [edge for edge in held_edges(record) if edge.kind == "o"]
    c_o = measured_capacitance(edges, "o")
    if c_o < 1e-15:
        raise RecordError(f"the held C_O edges moved only {c_o:g} F of charge per volt")
    steps = [abs(edge.plate_step) for edge in edges]
    if not steps:
        raise RecordError("no held C_O edge to take VP's step from")
    return modes, c_o, float(np.mean(steps)), c_int + beside


# ----------------------------------------------------------------------
# Summing node
# ----------------------------------------------------------------------

def nf_stray(netlist, cell="dac_core"):
    """Capacitance from NF to ground and quiet nets, and from NF to VL and
    OUTS, in the core's netlist; both zero for a schematic, which holds no
    capacitor elements.

    While S4 is closed OUTS is VL, so the second lies beside C_INT and takes
    its share of every packet.
    """
    try:
        lines = cell_lines(netlist, cell)
    except NetlistError as error:
        raise RecordError(str(error)) from None
    ground, beside = 0.0, 0.0
    for a, b, farads in capacitors(lines):
        if "NF" not in (a, b) or a == b:
            continue
        if {a, b} & {"VL", "OUTS"}:
            beside += farads
        else:
            ground += farads
    return ground, beside


# ----------------------------------------------------------------------
# Charge noise
# ----------------------------------------------------------------------

def window_noise(record, window=WINDOW):
    """rms change of a voltage over one window, from a .noise spectrum:
    across C_INT while the macro integrates, or at NF while S3 holds it.

    The reset at the window's start takes away what moves more slowly than
    the window, so the spectrum is weighted by 1 - cos(2*pi*f*T). The
    weight swings faster than a logarithmic grid's steps at high
    frequency, so it is integrated exactly over each step, with the step's
    mean density.
    """
    frequency, density = record["frequency"], record["onoise_spectrum"]
    if frequency[0] > 0.01 / window or frequency[-1] < 100 / window:
        raise RecordError(f"the noise spectrum spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                          f"too little for a {window * 1e9:g} ns window")
    if np.any(density <= 0):
        raise RecordError("the noise spectrum holds a density that is not positive")
    phase = 2 * np.pi * window
    weight = np.diff(frequency) - np.diff(np.sin(phase * frequency)) / phase
    power = (density[1:] ** 2 + density[:-1] ** 2) / 2
    return float(np.sqrt(np.sum(power * weight)))


def noise_record(path):
    """A .noise run's spectrum with the C_X of its deck."""
    return read_record(path, required=("onoise_spectrum", "c_x"), scale="frequency")


def check_c_x(spectrum, c_x):
    """Fail unless the noise run holds the C_X asked for."""
    found = constant(spectrum, "c_x")
    if abs(found - c_x) > 1e-6 * c_x:
        raise RecordError(f"the noise run holds C_X = {found:g} F, not {c_x:g} F")


def nf_capacitance(ratio, c_int):
    """All capacitance at NF, C_X included, from the AC run's nf_ratio."""
    ratio = float(ratio)
    if not np.isfinite(ratio) or not 0 < ratio < 1e3:
        raise RecordError(f"nf_ratio of {ratio!r} from the charge noise deck")
    return ratio * c_int


def charge_terms(charge, c_int, c_nf):
    """kT, the window's and the reset's noise as voltages at NF, and the
    capacitance at NF with C_X removed, from the charge noise figures:
    window_uv across C_INT, reset_uv at NF, nf_ratio, the decks' cx_ff and
    the corner's temp_c."""
    missing = [name for name in CHARGE_FIGURES if name not in charge]
    if missing:
        raise RecordError(f"no charge noise figure {', '.join(missing)}")
    window, reset, ratio, c_x, temperature = (float(charge[name]) for name in CHARGE_FIGURES)
    if not np.isfinite(window) or not 0 < window < 1e4:
        raise RecordError(f"window noise of {window!r} uV across C_INT")
    if not np.isfinite(reset) or not 0 < reset < 1e4:
        raise RecordError(f"reset noise of {reset!r} uV at NF")
    if not np.isfinite(c_x) or c_x < 0:
        raise RecordError(f"charge noise deck with C_X = {c_x!r} fF")
    if not np.isfinite(temperature) or not -60 <= temperature <= 200:
        raise RecordError(f"corner temperature of {temperature!r} C")
    c_nf_eff = nf_capacitance(ratio, c_int) - c_x * 1e-15
    if c_nf_eff <= 0:
        raise RecordError(f"nf_ratio of {ratio!r} leaves no capacitance at NF beside C_X")
    kt = BOLTZMANN * (temperature + ZERO_CELSIUS)
    return kt, c_int * window * 1e-6 / (c_nf + c_x * 1e-15), reset * 1e-6, c_nf_eff


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def parameters(gain, history, trip, noise, charge, stray=(0.0, 0.0)):
    """Model parameters from the printed figures and the history record.

    gain: the ota run's gain_db, vout_dc and vcm_dc; trip: trip_fwd_mv and
    trip_rev_mv; noise: vn_uv; charge: window_uv, reset_uv, nf_ratio, cx_ff
    and temp_c.
    """
    ground, beside = stray
    modes, c_o, v_p, c_int = history_terms(history, beside)
    a0 = 10 ** (gain["gain_db"] / 20)
    c_nf = C_PAR + c_o + ground
    kt, nf_noise, nf_reset, c_nf_eff = charge_terms(charge, c_int, c_nf)

    def finite_gain(vl):
        return c_nf * vl / a0

    slope, x_offsets, edges = {}, {}, {}
    for mode in modes:
        sensor, other = mode.rising, not mode.rising

        # residue against VL, less finite gain's share of it
        if abs(mode.far_vl - mode.residue_vl) < 1e-3:
            raise RecordError("the sensor cycles before and after C_O sit at the same VL")
        total = (mode.far - mode.residue) / (mode.far_vl - mode.residue_vl)
        slope[sensor] = total - c_nf / a0
        x_offsets[sensor] = (mode.residue - slope[sensor] * mode.residue_vl
                             - finite_gain(mode.residue_vl))

        # the C_O cycle less its packet, its first gap's share, injection
        # and finite gain
        packet = (1.0 if other else -1.0) * c_o * v_p
        o_offset = (mode.coupling - packet * (1 + mode.lost[0])
                    - slope[sensor] * mode.coupling_vl - finite_gain(mode.coupling_end))
        edges[("o", other)] = Edge(offset=o_offset, window=mode.window, lost=mode.lost)

    # the C_O shares of each edge serve both capacitors on that edge
    for rising in (True, False):
        edges[("x", rising)] = Edge(offset=x_offsets[rising], window=edges[("o", rising)].window,
                                    lost=edges[("o", rising)].lost)

    return Parameters(
        c_o=c_o,
        v_p=v_p,
        c_int=c_int,
        c_nf=c_nf,
        a0=a0,
        v_r=gain["vout_dc"] - gain["vcm_dc"],
        trip_fwd=trip["trip_fwd_mv"] * 1e-3,
        trip_rev=trip["trip_rev_mv"] * 1e-3,
        noise=noise["vn_uv"] * 1e-6,
        kt=kt,
        nf_noise=nf_noise,
        nf_reset=nf_reset,
        c_nf_eff=c_nf_eff,
        slope=slope,
        edges=edges,
        probe=edges[("x", True)].offset,
    ).check()


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

def corner_temperature():
    """The corner's temperature in C, as sign-off sets it."""
    value = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise blocks.RunError(f"SIGNOFF_TEMP {value!r} is not a temperature") from None


def block_runs(env=None):
    """Run the block decks of this corner and fit the model to them."""
    env = env or blocks.environment()
    _, gain = blocks.run("ota", "ota.sp", expect=("gain_db", "vout_dc", "vcm_dc"), env=env)
    folder, _ = blocks.run("history", "history.sp", env=env)
    noise_folder, trip = blocks.run("compnoise", "compnoise.sp", expect=("trip_fwd_mv", "trip_rev_mv"),
                                    env=env)
    charge_folder, printed = blocks.run("chargenoise", "chargenoise.sp", expect=("nf_ratio",), env=env)
    reset_folder, _ = blocks.run("resetnoise", "resetnoise.sp", env=env)

    noise = noise_figures((noise_folder / "run.log").read_text(errors="replace"))
    spectrum = noise_record(charge_folder / "chargenoise.dat")
    c_x = constant(spectrum, "c_x")
    reset = noise_record(reset_folder / "resetnoise.dat")
    check_c_x(reset, c_x)
    charge = {"window_uv": window_noise(spectrum) * 1e6, "reset_uv": window_noise(reset) * 1e6,
              "nf_ratio": printed["nf_ratio"], "cx_ff": c_x * 1e15, "temp_c": corner_temperature()}
    record = read_record(folder / "history.dat", required=HISTORY_COLUMNS)
    stray = nf_stray(env["netlist"])
    fitted = parameters(gain, record, trip, noise, charge, stray)
    figures = {"gain_db": gain["gain_db"], "trip_fwd_mv": trip["trip_fwd_mv"],
               "trip_rev_mv": trip["trip_rev_mv"], "vn_uv": noise["vn_uv"],
               "tau_ps": noise["tau_ps"], "window_uv": charge["window_uv"],
               "reset_uv": charge["reset_uv"], "nf_ratio": charge["nf_ratio"],
               "vl_reset_mv": reset_offset(record)}
    return fitted, figures


# ----------------------------------------------------------------------
# Picofarad fit
# ----------------------------------------------------------------------

def slope_windows(record):
    """Start of each window of the slope run, checked against the run's
    order of sensor and C_O windows."""
    times = record["time"]
    s1, s2 = logic(record, "s1"), logic(record, "s2")
    s3, s4 = logic(record, "s3"), logic(record, "s4")
    step = logic(record, "step")
    starts, kinds = [], []
    for first, last in runs(s4 & ~s3):
        if first == 0:
            continue
        middle = (first + last) // 2
        if s1[middle] == s2[middle]:
            raise RecordError(f"window at {times[first]:g} s has no single plate selected")
        kind = "x" if s1[middle] else "o"
        if (step[first] != step[last]) != (kind == "o"):
            raise RecordError(f"window at {times[first]:g} s: only the C_O window may hold a VP edge")
        starts.append(float(times[first]))
        kinds.append(kind)
    if tuple(kinds) != SLOPE_KINDS:
        raise RecordError(f"the slope run holds windows {''.join(kinds)}, not {''.join(SLOPE_KINDS)}")
    return starts


def slope_run(record, beside=0.0):
    """C_X of the run, the charge per coupling into NF against VL - V_R in
    C/V, from two sensor cycles one C_O packet apart, and the charge of a
    sensor cycle at V_R.

    Each cycle runs from one window's opening to the next, and both are
    read where the selection stays put, the far one right after the
    selection has returned to the sensor. The charge is scaled to the
    capacitance beside C_INT, as in the history run.
    """
    c_int = constant(record, "c_int_v")
    c_x = constant(record, "c_x")
    if c_int <= 0:
        raise RecordError("C_INT must be positive")
    if c_x <= 0:
        raise RecordError("the slope run needs the sensor at NF (cx > 0)")
    record = dict(record)
    record["q"] = c_int * (record["vl"] - record["nf"])
    starts = slope_windows(record)
    opening = [value_at(record, "q", start - SAMPLE_GUARD) for start in starts]
    scale = (c_int + beside) / c_int

    def cycle(k):
        return -scale * (opening[k + 1] - opening[k])

    near_vl, far_vl = opening[NEAR] / c_int, opening[FAR] / c_int
    if abs(far_vl - near_vl) < 1e-3:
        raise RecordError("the C_O coupling of the slope run moved VL by under 1 mV")
    slope = (cycle(FAR) - cycle(NEAR)) / (far_vl - near_vl)
    return c_x, slope, cycle(NEAR) - slope * near_vl


def pf_window_charge(spectrum, capacitance, c_x):
    """rms charge over a stretched window from a .noise run that must hold
    the C_X asked for: C_INT for the voltage across it, all the
    capacitance at NF for the reset's voltage at NF."""
    check_c_x(spectrum, c_x)
    return capacitance * window_noise(spectrum, PF_WINDOW)


def picofarad(parameters, slopes, windows, settle=(0.0, 0.0), resets=()):
    """The femtofarad fit with the picofarad terms: from each slope run
    (C_X, slope, residue), the slope's change beyond finite gain and the
    C_X-removed slope, and the residue beyond the C_X-removed sensor
    offsets; the window noise at each C_X; the buffer's missing shares
    in %; the reset noise at each C_X."""
    slope_mean = (parameters.slope[True] + parameters.slope[False]) / 2
    offset_mean = (parameters.edge("x", True).offset + parameters.edge("x", False).offset) / 2
    ordered = sorted(slopes)
    changes = tuple((c_x, total - parameters.gain_slope(c_x) - slope_mean) for c_x, total, _ in ordered)
    residues = tuple((c_x, residue - offset_mean) for c_x, _, residue in ordered)
    rise, fall = (float(share) / 100 for share in settle)
    return replace(parameters, slope_cx=changes, residue_pf=residues, window_pf=tuple(sorted(windows)),
                   reset_pf=tuple(sorted(resets)), vp_settle={True: rise, False: fall}).check()


def label(c_x):
    """C_X in pF as a figure's name part: 0p2, 2, 20."""
    return f"{c_x * 1e12:g}".replace(".", "p")


def picofarad_runs(parameters, env=None):
    """The slope and noise runs with C_X at NF, and the buffer's deck once
    it exists; returns the parameters with the picofarad terms and the
    runs' own figures."""
    env = env or blocks.environment()
    _, beside = nf_stray(env["netlist"])
    figures = {}

    slopes = []
    for c_x in SLOPE_POINTS:
        folder, _ = blocks.run(f"slope_{label(c_x)}", "slope.sp", env=env, values={"cx": c_x})
        record = read_record(folder / "slope.dat", required=SLOPE_COLUMNS)
        found, total, residue = slope_run(record, beside)
        if abs(found - c_x) > 1e-6 * c_x:
            raise RecordError(f"the slope run holds C_X = {found:g} F, not {c_x:g} F")
        slopes.append((c_x, total, residue))
        figures[f"slope_run_{label(c_x)}_af"] = total * 1e18
        figures[f"residue_run_{label(c_x)}_ac"] = residue * 1e18

    windows, resets = [], []
    for c_x in NOISE_POINTS:
        values = {"cx": 0.0, "cxh": c_x}
        folder, printed = blocks.run(f"chargenoise_{label(c_x)}p", "chargenoise.sp", expect=("nf_ratio",),
                                     env=env, values=values)
        charge = pf_window_charge(noise_record(folder / "chargenoise.dat"), parameters.c_int, c_x)
        windows.append((c_x, charge))
        figures[f"window_{label(c_x)}_ac"] = charge * 1e18

        capacitance = nf_capacitance(printed["nf_ratio"], parameters.c_int)
        folder, _ = blocks.run(f"resetnoise_{label(c_x)}p", "resetnoise.sp", env=env, values=values)
        charge = pf_window_charge(noise_record(folder / "resetnoise.dat"), capacitance, c_x)
        resets.append((c_x, charge))
        figures[f"reset_{label(c_x)}_ac"] = charge * 1e18
        figures[f"c_nf_{label(c_x)}_pf"] = capacitance * 1e12

    # the buffer's settling, from its own deck on the same chip
    folder, _ = blocks.run("xbuf", BUFFER_DECK, env=env)
    printed = blocks.post(BUFFER_POST, folder, expect=BUFFER_FIGURES)
    settle = tuple(printed[name] for name in BUFFER_FIGURES)
    figures.update({f"buffer_{name}": printed[name] for name in BUFFER_FIGURES})
    return picofarad(parameters, slopes, windows, settle, resets), figures
