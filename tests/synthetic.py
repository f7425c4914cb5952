# ----------------------------------------------------------------------
# synthetic.py   conversion records with known answers
# ----------------------------------------------------------------------

import numpy as np

VDD = 1.8
V_LO, V_HI = 0.5, 0.7
C_INT = 2e-12
PERIOD = 125e-9
HALF = PERIOD / 2


def cycle_slots(kind, reverse):
    """Per half-period slot: (s3, s4, step, strb) of one coupling cycle."""
    rising = kind == "probe" or (kind == "x") != reverse
    s4 = [1 <= slot <= 3 for slot in range(8)] if rising else [4 <= slot <= 6 for slot in range(8)]
    integrated_slot = 2 if rising else 5
    return s4, integrated_slot


def make_record(c_x=10e-15, c_o=200e-15, gain_fwd=1.0, gain_rev=1.0,
                residue=0.0, pattern=None, vcm_moves=None, power=0.7e-3,
                growth_fwd=0.0, growth_rev=0.0, search_gain=1.0,
                n_fwd=40, n_rev=40, d_set=2, done=True, err=False, step=1e-9,
                half=HALF):
    """A two-mode record on a uniform grid.

    gain_fwd and gain_rev scale the C_X packet of each mode, so each mode's
    packet ratio is (c_x/c_o)*gain. residue is a VL step added to every
    coupling. vcm_moves maps a coupling's index to a V_CM shift across it.
    growth_fwd and growth_rev scale the first C_X packet after each C_O
    coupling of a mode. search_gain scales the C_X packets of each mode's
    trip search, which ends at the first C_O coupling after a C_X coupling.
    half is the half period, eight times longer for a stretch of eight.
    """
    pattern = pattern or ["probe", "o", "x", "x", "x", "x", "x", "o", "x", "x"]
    vcm_moves = vcm_moves or {}
    cycles = []
    for reverse in (False, True):
        cycles += [("reset", reverse)] * 2
        cycles += [(kind, reverse) for kind in pattern]
    cycles += [("reset", False)]

    slots = len(cycles) * 8
    times = np.arange(0, slots * half + step / 2, step)
    slot_of = np.minimum((times / half).astype(int), slots - 1)
    columns = {name: np.zeros(times.shape) for name in (
        "vl", "vcm", "odrv", "xdrv_v", "s1_v", "s2_v", "s3_v", "s4_v",
        "step_v", "rev_v", "done_v", "err_v", "n_fwd", "n_rev", "q_out")}
    columns["vcm"][:] = 0.6
    columns["odrv"][:] = V_LO
    columns["xdrv_v"][:] = V_LO

    vl, charge, coupling, previous = 0.6, 0.0, 0, None
    searching, found_x = True, False
    for index, (kind, reverse) in enumerate(cycles):
        base = index * 8
        in_cycle = (slot_of >= base) & (slot_of < base + 8)
        columns["rev_v"][in_cycle] = VDD * reverse
        if kind == "reset":
            columns["s3_v"][in_cycle] = VDD
            columns["s4_v"][in_cycle] = VDD
            vl = 0.6
            columns["vl"][in_cycle] = vl
            previous, searching, found_x = None, True, False
            continue
        if kind == "o" and found_x:
            searching = False
        found_x = found_x or kind == "x"

        s4, integrated = cycle_slots(kind, reverse)
        local = slot_of - base
        columns["s4_v"][in_cycle] = VDD * np.array(s4)[local[in_cycle]]
        columns["s3_v"][in_cycle] = VDD * (1 - np.array(s4)[local[in_cycle]])
        high = in_cycle & (local >= 2) & (local <= 4)
        columns["step_v"][high] = VDD
        if kind == "x":
            columns["s1_v"][in_cycle] = VDD
            columns["xdrv_v"][high] = V_HI
        elif kind == "o":
            columns["s2_v"][in_cycle] = VDD
            columns["odrv"][high] = V_HI

        # integrated edge: VL moves over 5 ns after the edge
        edge_time = (base + integrated) * half
        if kind == "probe":
            delta = residue
        else:
            capacitance = c_x * (gain_rev if reverse else gain_fwd) if kind == "x" else c_o
            if kind == "x" and previous == "o":
                capacitance *= 1 + (growth_rev if reverse else growth_fwd)
            if kind == "x" and searching:
                capacitance *= search_gain
            rising = integrated == 2
            delta = (-1 if rising else 1) * capacitance * (V_HI - V_LO) / C_INT + residue
        columns["vl"][in_cycle] = vl
        ramp = in_cycle & (times > edge_time)
        columns["vl"][ramp] = vl + delta * np.minimum((times[ramp] - edge_time) / 5e-9, 1.0)
        vl += delta

        # held edge: charge returned through S3
        columns["q_out"][times >= base * half] = charge
        if kind in ("x", "o"):
            held_time = (base + (5 if integrated == 2 else 2)) * half
            capacitance = c_x if kind == "x" else c_o
            sign = 1 if integrated == 2 else -1
            after = times > held_time
            columns["q_out"][after] = charge + sign * capacitance * (V_HI - V_LO) * np.minimum(
                (times[after] - held_time) / 5e-9, 1.0)
            charge += sign * capacitance * (V_HI - V_LO)

        if coupling in vcm_moves:
            window = in_cycle & (columns["s4_v"] > VDD / 2)
            start = times[window][0]
            moving = in_cycle & (times >= start)
            columns["vcm"][moving] = 0.6 + vcm_moves[coupling] * np.minimum(
                (times[moving] - start) / 50e-9, 1.0)
            columns["vcm"][times >= (base + 8) * half] = 0.6
        coupling += 1
        previous = kind

    columns["vl"][slot_of >= (len(cycles) - 1) * 8] = 0.6
    columns["done_v"][-1:] = VDD * done
    columns["err_v"][-1:] = VDD * err
    columns["n_fwd"][:] = n_fwd
    columns["n_rev"][:] = n_rev
    columns["e_vdda"] = power * times
    columns["c_x"] = np.full(times.shape, c_x)
    columns["d_set"] = np.full(times.shape, float(d_set))
    return {"time": times, **columns}


def write_record(record, path):
    names = list(record)
    table = np.column_stack([record[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.10e")


# ----------------------------------------------------------------------
# Settle bench records
# ----------------------------------------------------------------------

SETTLE_START = 0.5e-6
SETTLE_CYCLE = 500e-9
SETTLE_CYCLES = ([("x", False)] * 3 + [("o", False)] + [("x", False)] * 5
                 + [("held", False), ("hold", False), ("reset", True)]
                 + [("x", True)] * 3 + [("o", True)] + [("x", True)] * 5
                 + [("held", True), ("hold", True), ("reset", True)])


def settle_window(kind, reverse):
    """(rising, window start, window stop) of a cycle, in ns from its start."""
    rising = (kind == "x") != reverse
    return (rising, 62.5, 250.0) if rising else (rising, 250.0, 437.5)


def make_settle_record(residue_window=2e-18, residue_gap=1e-18, packet=40e-15,
                       shares=None, lost=None, settling=None, vcm_shift=None,
                       drift=0.0, c_x=0.0, c_int=2e-12, step=0.5e-9, slope=0.0):
    """A settle bench record with known figures.

    shares, lost, settling and vcm_shift map a C_O edge ('rise' or 'fall')
    to the memory shares of the next four windows, the share lost while S3
    is closed, the share still missing at the nominal S4 opening of the
    held-open window, and V_CM's shift at the next window's start. slope
    adds slope*(VL - V_R) at each sensor window's start to its charge into
    NF.
    """
    shares = shares or {}
    lost = lost or {}
    settling = settling or {}
    vcm_shift = vcm_shift or {}
    end = SETTLE_START + len(SETTLE_CYCLES) * SETTLE_CYCLE
    times = np.arange(0, end + step / 2, step)
    pins = {name: np.zeros(times.shape) for name in ("s1", "s2", "s3", "s4", "step", "rev")}
    pins["s3"][times < SETTLE_START] = VDD
    pins["s4"][times < SETTLE_START] = VDD

    def high(name, first, last):
        pins[name][(times >= first) & (times < last)] = VDD

    # switch pins and the charge events of each window and gap
    events = []      # (time, charge step), each ramped over 2 ns
    drifts = []
    resets = []
    vcm = np.full(times.shape, 0.6)
    windows = []
    for index, (kind, reverse) in enumerate(SETTLE_CYCLES):
        base = SETTLE_START + index * SETTLE_CYCLE
        if reverse:
            high("rev", base, base + SETTLE_CYCLE)
        if kind == "reset":
            high("s3", base, base + SETTLE_CYCLE)
            high("s4", base, base + SETTLE_CYCLE)
            resets.append(base)
            continue
        if kind == "hold":
            high("s2", base, base + SETTLE_CYCLE)
            high("s4", base, base + SETTLE_CYCLE)
            if reverse:
                high("step", base, base + SETTLE_CYCLE)
            continue
        high("s1" if kind == "x" else "s2", base, base + SETTLE_CYCLE)
        rising, first, last = settle_window("x" if kind == "x" else "o", reverse)
        start, stop = base + first * 1e-9, base + last * 1e-9
        high("step", base + 125e-9, base + (500e-9 if kind == "held" and rising else 312.5e-9))
        if kind == "held":
            high("s4", start, base + SETTLE_CYCLE)
            high("s3", base, start)
        else:
            high("s4", start, stop)
            high("s3", base, start)
            high("s3", stop, base + SETTLE_CYCLE)
        windows.append((kind, rising, start, stop))

    for position, (kind, rising, start, stop) in enumerate(windows):
        edge = "rise" if rising else "fall"
        signed = -packet if rising else packet
        last_reset = max([time for time in resets if time < start], default=0.0)
        held_charge = sum(amount for time, amount in events if last_reset < time < start)
        if kind == "x":
            residue = residue_window - slope * held_charge / c_int
            events += [(start + 5e-9, residue), (stop + 5e-9, residue_gap)]
        elif kind == "o":
            events += [(start + 5e-9, signed + residue_window),
                       (stop + 5e-9, residue_gap + lost.get(edge, 0.0) * signed)]
            for number, share in enumerate(shares.get(edge, ()), start=1):
                later_start = windows[position + number][2]
                events.append((later_start + 10e-9, share * signed))
            next_start = windows[position + 1][2]
            vcm[(times >= stop) & (times < next_start + 10e-9)] += vcm_shift.get(edge, 0.0)
        else:
            missing = settling.get(edge, 0.0)
            events += [(start + 5e-9, signed * (1 - missing)),
                       (start + 187.5e-9 + 20e-9, signed * missing)]
            drifts.append(start)

    charge = np.zeros(times.shape)
    for time, amount in events:
        charge += amount * np.clip((times - time) / 2e-9, 0.0, 1.0)
    for start in drifts:
        held = times >= start
        stop = min(time for time in resets if time > start)
        charge += drift * (np.clip(times, start, stop) - start) * held
    for time in resets:
        after = times >= time
        charge[after] -= charge[np.searchsorted(times, time)]

    record = {"time": times, "vl": 0.6 + charge / c_int, "nf": np.full(times.shape, 0.6),
              "vcm": vcm, **pins}
    record["c_int_v"] = np.full(times.shape, c_int)
    record["c_x"] = np.full(times.shape, c_x)
    return record


def make_history_record(c_o=200e-15, v_p=0.2, stop=10.95e-6, **known):
    """A history run's record: the settle record with C_O's held edges,
    whose charge the OTA returns through S3, stopped as the run is."""
    record = make_settle_record(packet=c_o * v_p, **known)
    kept = record["time"] <= stop
    record = {name: column[kept] for name, column in record.items()}
    times = record["time"]
    step = record["step"] > VDD / 2
    selected = record["s2"] > VDD / 2
    s3 = record["s3"] > VDD / 2
    odrv = np.full(times.shape, V_LO)
    odrv[selected & step] = V_LO + v_p
    q_out = np.zeros(times.shape)
    for index in np.nonzero(np.diff(step.astype(int)))[0] + 1:
        if selected[index] and s3[index]:
            sign = 1.0 if step[index] else -1.0
            q_out += sign * c_o * v_p * np.clip((times - times[index]) / 2e-9, 0.0, 1.0)
    record.update({"odrv": odrv, "xdrv_v": np.full(times.shape, V_LO), "q_out": q_out,
                   "s1_v": record["s1"], "s2_v": record["s2"], "s3_v": record["s3"],
                   "s4_v": record["s4"], "step_v": record["step"]})
    return record


# ----------------------------------------------------------------------
# Residue bench records
# ----------------------------------------------------------------------

RESIDUE_CYCLES = [False] * 3 + [None] + [True] * 3


def make_residue_record(rise=3e-18, fall=-2e-18, first=10e-18, c_x=0.0,
                        c_int=2e-12, step=0.5e-9, cycles=None):
    """A residue bench record: rising sensor couplings with REV low, an
    integrator reset (None), then falling ones with REV high. rise and fall
    are the charge into NF of each coupling, and first is added to the
    first window of each edge."""
    cycles = RESIDUE_CYCLES if cycles is None else cycles
    end = SETTLE_START + len(cycles) * SETTLE_CYCLE
    times = np.arange(0, end + 30e-9, step)
    pins = {name: np.zeros(times.shape) for name in ("s1", "s2", "s3", "s4", "step", "rev")}
    pins["s1"][times >= SETTLE_START] = VDD
    pins["s3"][:] = VDD
    pins["s4"][times < SETTLE_START] = VDD

    def level(name, first_time, last_time, value):
        pins[name][(times >= first_time) & (times < last_time)] = value

    # charge into NF lowers C_INT*(VL - NF)
    charge = np.zeros(times.shape)
    previous = None
    for index, falling in enumerate(cycles):
        base = SETTLE_START + index * SETTLE_CYCLE
        if falling is None:
            level("s4", base, base + SETTLE_CYCLE, VDD)
            level("rev", base + 62.5e-9, end + 1, VDD)
            charge[times >= base] = 0.0
            continue
        if falling:
            level("rev", base, end + 1, VDD)
        _, first_ns, last_ns = settle_window("x", falling)
        start, stop = base + first_ns * 1e-9, base + last_ns * 1e-9
        level("s3", start, stop, 0.0)
        level("s4", start, stop, VDD)
        level("step", base + 125e-9, base + 312.5e-9, VDD)
        amount = fall if falling else rise
        if falling != previous:
            amount += first
        previous = falling
        charge -= amount * np.clip((times - start - 5e-9) / 2e-9, 0.0, 1.0)

    record = {"time": times, "vl": 0.6 + charge / c_int, "nf": np.full(times.shape, 0.6),
              "vcm": np.full(times.shape, 0.6), **pins}
    record["c_int_v"] = np.full(times.shape, c_int)
    record["c_x"] = np.full(times.shape, c_x)
    return record


# ----------------------------------------------------------------------
# Slope run records
# ----------------------------------------------------------------------

SLOPE_OPENINGS = (0.5e-6, 3.0e-6, 5.5e-6, 8.0e-6, 11.0e-6, 13.5e-6)
SLOPE_WINDOW = 1.5e-6


def make_slope_record(slope=5e-15, residue=2e-18, packet=40e-15, c_x=20e-12, c_int=2e-12,
                      kinds="xxxoxx", sensor_edge=None, step=2e-9, stop=13.6e-6):
    """A slope run's record: each cycle moves residue + slope*(VL - V_R)
    into NF, and the C_O window its packet as well. sensor_edge puts a VP
    edge into that sensor window."""
    times = np.arange(0, stop + step / 2, step)
    s3, s4 = np.ones(times.shape), np.ones(times.shape)
    s4[times >= 0.4e-6] = 0.0
    s1, s2 = np.ones(times.shape), np.zeros(times.shape)
    vp_high = np.zeros(times.shape, dtype=bool)
    charge = np.zeros(times.shape)
    for index, (opening, kind) in enumerate(zip(SLOPE_OPENINGS, kinds)):
        window = (times >= opening) & (times < opening + SLOPE_WINDOW)
        s3[window], s4[window] = 0.0, 1.0
        if kind == "o":
            selected = (times >= SLOPE_OPENINGS[index - 1] + SLOPE_WINDOW + 125e-9) & (
                times < opening + SLOPE_WINDOW + 625e-9)
            s1[selected], s2[selected] = 0.0, 1.0
            vp_high |= (times >= opening + 0.5e-6) & (times < opening + 2.0e-6)
        if index == sensor_edge:
            vp_high |= (times >= opening + 0.5e-6) & (times < opening + 2.0e-6)
        vl = float(np.interp(opening - 3e-9, times, charge)) / c_int
        into_nf = residue + slope * vl + (packet if kind == "o" else 0.0)
        charge[times >= opening + 100e-9] -= into_nf
    pins = {"s1": s1 * VDD, "s2": s2 * VDD, "s3": s3 * VDD, "s4": s4 * VDD,
            "step": vp_high * VDD}
    return {"time": times, "vl": 0.6 + charge / c_int, "nf": np.full(times.shape, 0.6), **pins,
            "c_int_v": np.full(times.shape, c_int), "c_x": np.full(times.shape, c_x)}
