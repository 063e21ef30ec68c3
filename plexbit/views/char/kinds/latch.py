"""The D latch transparent while its enable is high (plx_cfg_dice_hv: WL enable, BL data,
BLB its complement, Q and QB out, all on VDDH): its function model and the scenarios
that set it up.

Pins and their roles come from the declaration; the storage nodes that hold the bit
(and its complement) from the netlist: the internal nodes the enable connects to data
(data_bar).  Every scenario starts from a DC point with those nodes held at the stored
bit.  The DICE's runs are short from the DC point: no scenario restarts from snapshots.

  * enable->Q/QB: Q holds the old bit, the data pair takes the new one DATA_LEAD before
    the enable rises; enable HIGH ns high
  * data->Q/QB: enable high (DC), Q = data, the pair moves
  * setup_falling / hold_falling of data and data_bar (bisection grid of CONSTRAINT_STEPS
    over CONSTRAINT_WINDOW), min_pulse_width_high of the enable
  * pin capacitances, leakage in LEAK_STATES, internal power (enable; Q related enable;
    Q related data)
"""
from __future__ import annotations

import textwrap

from plexbit.cells import declare
from plexbit.sim import spice
from plexbit.views.char.scenario import Event, Scenario, Window
from plexbit.views.char.stimuli import SLEW_FRAC, CharError, Numerics, ramp, wave
from plexbit.views.liberty_io import CONSTRAINT_SLEWS, LOADS, SLEWS, num

NAME = "latch"
HIGH, LOW = 10.0, 20.0          # ns, enable pulses of the delay and power scenarios
PERIOD = HIGH + LOW
FIRST_RISE = 4.0                # ns, first enable rise (50 %) after the DC point
DATA_LEAD = 3.0                 # ns, the pair takes its new bit this long before the enable moves
HOLD_LEAD = 5.0                 # ns, hold: the pair takes v1 this long before the enable falls
DATA_SLEW = 0.08                # ns, the pair's transition in the enable scenarios
DATA_FIRST, DATA_GAP = 2.0, 15.0  # ns, data->Q: first data edge, time to the second
DATA_WINDOW = 10.0              # ns, a data event's energy window runs this long after it
SETTLE = 10.0                   # ns, the new bit must still hold this long after the last move
CLEAN = 0.1                     # of the supply: "holds the bit" = beyond 90 % / 10 %
CONSTRAINT_WINDOW = (-1.0, 1.0)  # ns, searched data-to-enable offset (the DICE: within +-0.5)
CONSTRAINT_GUESS = {"setup": 0.1, "hold": -0.1}   # ns, where a table's first search opens (its
                                                 # answer does not depend on it: search.py)
CONSTRAINT_STEPS = 10           # window / 2**10 = 2 ps
PIN_LOAD = 0.004                # pF on both outputs in the constraint, cap and leakage runs
PULSE_SLEW, PULSE_LOAD = SLEWS[-1], LOADS[0]   # min pulse: slowest enable, lightest load
PULSE_STEPS = 10                # (HIGH - floor) / 2**10 < 10 ps; written rounded up to 10 ps
PULSE_PUSHOUT = 1.10
TRAIN_LOAD = PULSE_LOAD
PULSE_REF = {"high": HIGH}
CAP_RAMP, CAP_AFTER = 0.1, 1.0  # ns, pin capacitance: the ramp, integrated this long after it
CAP_LESS_DC = True
LEAK_STATES = ((0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1))  # (enable, data, Q)
LEAK_WINDOW = (10.0, 20.0)      # ns, leakage: the supply current averaged over this span
# 0.1 ns step limit, edges followed by error control within 1 ps and 1 % of 5 ps steps
# (delays, transitions, energies, constraints) at a fifth of their cost
TIMING = Numerics(0.005, 0.1, reltol=1e-4, trtol=1)
# the searches judge a crossing and a level SETTLE later: the quiet tail needs no 0.1 ns
# limit (the committed constraints and pulse limits came out the same at 0.5 ns)
SEARCH = Numerics(0.005, 0.5, reltol=1e-4, trtol=1)
NUMERICS = {"timing": TIMING, "constraint": SEARCH, "train": SEARCH, "history": SEARCH,
            "cap": Numerics(0.005, 0.005, 1e-4, 1),
            "leak": Numerics(0.005, 1.0, reltol=1e-4, trtol=1), "energy": TIMING}
HAS_PERIOD = False
HAS_PIN_ENERGY = True
HAS_NOMINAL = {"setup": True, "hold": False}


def check(cfg) -> None:
    if cfg.level != "high":
        raise CharError(f"{cfg.name}: transparent while {cfg.enable} is {cfg.level}; these scenarios are for high")


def storage_nodes(text: str, cfg: declare.Latch) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(bit nodes, complement nodes): declared internal nodes that a device gated by the
    enable joins to data, or to data_bar (schematic or extracted ngspice text)."""
    internal = {n.upper() for n in cfg.internal}
    side = {cfg.data.upper(): set(), (cfg.data_bar or "").upper(): set()}
    for line in text.splitlines():
        t = line.split()
        is_mos = len(t) >= 6 and t[0][:1] in "Xx" and t[5].lower() in spice.KIT_MOS
        if is_mos and t[2].upper() == cfg.enable.upper():     # X<name> d g s b model
            for a, b in ((t[1].upper(), t[3].upper()), (t[3].upper(), t[1].upper())):
                if a in internal and b in side:
                    side[b].add(a)
    bits, bars = side[cfg.data.upper()], side.get((cfg.data_bar or "").upper(), set())
    if not bits or bits & bars:
        raise CharError(f"{cfg.name}: cannot tell from the netlist which of {sorted(internal)} hold the "
                        f"bit (joined to {cfg.data} by {cfg.enable}: {sorted(bits)}; to {cfg.data_bar}: "
                        f"{sorted(bars)})")
    return tuple(sorted(bits)), tuple(sorted(bars))


def prepare(job) -> dict:
    from pathlib import Path
    bits, bars = storage_nodes(Path(job.netlist).read_text(), job.cfg)
    return {"bit_nodes": bits, "bar_nodes": bars}


def holds(job, bit: int) -> dict:
    vh = job.swing(job.cfg.q)
    out = {n: vh * bit for n in job.get("bit_nodes")}
    out |= {n: vh * (1 - bit) for n in job.get("bar_nodes")}
    return out


def pair(job, v0: int, steps) -> dict:
    """Waves of data and data_bar moving together (bits -> volts; data_bar the complement)."""
    cfg = job.cfg
    v = job.swing(cfg.data)
    out = {cfg.data: wave(v * v0, [(t, v * b, s) for t, b, s in steps])}
    if cfg.data_bar:
        out[cfg.data_bar] = wave(v * (1 - v0), [(t, v * (1 - b), s) for t, b, s in steps])
    return out


def enable(job, v0: int, steps) -> dict:
    cfg = job.cfg
    v = job.swing(cfg.enable)
    return {cfg.enable: wave(v * v0, [(t, v * b, s) for t, b, s in steps])}


def lead(slew: float) -> float:
    """How long before an input's 50 % point its energy window opens."""
    return ramp(slew) / 2 + 0.2


def _holds_bit(job, v: float | None, bit: int) -> bool:
    vh = job.swing(job.cfg.q)
    return v is not None and (v > (1 - CLEAN) * vh if bit else v < CLEAN * vh)


# --- arcs ----------------------------------------------------------------------------------
def arc_groups(cfg) -> list[str]:
    return [cfg.enable, cfg.data]


def arc_scenario(job, group: str, slew: float) -> Scenario:
    cfg = job.cfg
    q, qb = cfg.q, cfg.qb
    le = lead(slew)
    if group == cfg.enable:
        # Q holds the old bit; a write of 1 (first pulse) and of 0 (second)
        e1, e2 = FIRST_RISE, FIRST_RISE + PERIOD
        waves = pair(job, 0, [(e1 - DATA_LEAD, 1, DATA_SLEW), (e2 - DATA_LEAD, 0, DATA_SLEW)])
        waves |= enable(job, 0, [(e1, 1, slew), (e1 + HIGH, 0, slew), (e2, 1, slew), (e2 + HIGH, 0, slew)])
        en = cfg.enable
        events = (Event("qr", en, True, q, True, e1, slew), Event("qbf", en, True, qb, False, e1, slew),
                  Event("qf", en, True, q, False, e2, slew), Event("qbr", en, True, qb, True, e2, slew))
        windows = (Window("r", e1 - le, e1 + HIGH - le), Window("f", e2 - le, e2 + HIGH - le))
        return Scenario(waves, holds(job, 0), events, windows, end=e2 + HIGH - le + 0.1)
    # data->Q with the enable high: data rises (Q rises), then falls
    t1, t2 = DATA_FIRST, DATA_FIRST + DATA_GAP
    waves = pair(job, 0, [(t1, 1, slew), (t2, 0, slew)]) | enable(job, 1, [])
    d = cfg.data
    events = (Event("qr", d, True, q, True, t1, slew), Event("qbf", d, True, qb, False, t1, slew),
              Event("qf", d, False, q, False, t2, slew), Event("qbr", d, False, qb, True, t2, slew))
    windows = (Window("r", t1 - le, t1 + DATA_WINDOW), Window("f", t2 - le, t2 + DATA_WINDOW))
    return Scenario(waves, holds(job, 0), events, windows, end=t2 + DATA_WINDOW + 0.1)


def pin_energy_scenarios(job, slew: float) -> list[Scenario]:
    """An enable pulse that writes nothing (data = Q), one copy holding 0 and one 1: its
    rise window and its fall window."""
    e, le = FIRST_RISE, lead(slew)
    return [Scenario(pair(job, b, []) | enable(job, 0, [(e, 1, slew), (e + HIGH, 0, slew)]), holds(job, b), (),
                     (Window("r", e - le, e + HIGH - le), Window("f", e + HIGH - le, e + PERIOD - le)),
                     end=e + PERIOD - le + 0.1) for b in (0, 1)]


# --- constraints ---------------------------------------------------------------------------
def constraint_kinds(cfg) -> list[tuple[str, str, str]]:
    return [(cfg.data, cfg.enable, "falling")]


def nominal_point(ds: float, cs: float, slews) -> tuple:
    """The nominal data->Q delay depends on the data transition only: one per data slew,
    taken with the fastest enable."""
    return ds, (ds, slews[0])


def constraint_scenario(job, ctype: str, d_rise: bool, dslew: float, cslew: float,
                        offset: float | None) -> Scenario:
    """setup: enable high, Q = v0; the pair moves to v1 `offset` before the enable's
    falling 50 % point (None: DATA_LEAD); the data->Q delay is timed and Q must hold v1
    SETTLE after the enable fell.  hold: the pair goes to v1 HOLD_LEAD before the enable
    falls and back to v0 `offset` after ("rise" = the return is a data rise); Q must not
    cross 50 % after the enable's fall and must hold v1 SETTLE after the return."""
    cfg = job.cfg
    if ctype == "setup":
        tf = FIRST_RISE
        v1 = int(d_rise)
        t_data = tf - (DATA_LEAD if offset is None else offset)
        waves = pair(job, 1 - v1, [(t_data, v1, dslew)]) | enable(job, 1, [(tf, 0, cslew)])
        ev = Event("q", cfg.data, d_rise, cfg.q, d_rise, t_data, dslew)
        end = tf + max(SETTLE, -CONSTRAINT_WINDOW[0] + ramp(dslew)) + 0.05
        return Scenario(waves, holds(job, 1 - v1), (ev,), (Window("settle", tf, tf + SETTLE),), end=end)
    tf = HOLD_LEAD + 1.0
    v0 = int(d_rise)
    back = tf + (CONSTRAINT_WINDOW[1] if offset is None else offset)
    moves = [(tf - HOLD_LEAD, 1 - v0, dslew)] + ([] if offset is None else [(tf + offset, v0, dslew)])
    waves = pair(job, v0, moves) | enable(job, 1, [(tf, 0, cslew)])
    ev = Event("q", cfg.enable, False, cfg.q, not d_rise, tf, cslew)
    end = tf + CONSTRAINT_WINDOW[1] + ramp(dslew) + SETTLE + 0.05
    # every hold trial of one edge restarts after the pair has taken v1, before it may return
    quiet = tf + CONSTRAINT_WINDOW[0] - ramp(max(CONSTRAINT_SLEWS)) / 2 - 0.1
    return Scenario(waves, holds(job, v0), (ev,), (Window("settle", back, back + SETTLE),), quiet=(quiet,), end=end)


def constraint_meas(deck, k: int, scen: Scenario) -> None:
    job = deck.job
    q = f"{job.cfg.q.lower()}_{k}"
    (ev,) = scen.events
    (w,) = scen.windows
    vh = job.swing(job.cfg.q)
    if ev.rel == job.cfg.data:      # setup: the data->Q delay
        deck.delay(f"q_{k}", f"{ev.rel.lower()}_{k}", ev.rel_rise, vh, q, ev.out_rise, vh, ev.after)
    else:                           # hold: any crossing after the enable's fall fails
        deck.when(f"t_back_{k}", q, vh / 2, ev.t)
    deck.find(f"v_end_{k}", f"v({q})", w.t2)


def constraint_judge(job, ctype: str, scen: Scenario, m: dict, k: int, nominal: float | None, pushout: float):
    (ev,) = scen.events
    bit = int(ev.out_rise)
    if ctype == "hold":
        return f"t_back_{k}" not in m and _holds_bit(job, m.get(f"v_end_{k}"), bit), None, None
    from plexbit.views.char.constraint import pushout_verdict
    holds_new = _holds_bit(job, m.get(f"v_end_{k}"), bit)
    return pushout_verdict(m.get(f"d_q_{k}") if holds_new else None, nominal, pushout)


# --- the enable's pulse width ----------------------------------------------------------------------
def pulse_limits(cfg) -> list[str]:
    return ["high"]


def pulse_needs(cfg) -> list:
    return []


def pulse_args(res: dict) -> tuple:
    return ()


def pulse_widths(which: str, w: float) -> tuple[float]:
    return (w,)


def pulse_guess(which: str, lo: float, hi: float) -> float | None:
    return None


def pulse_window(which: str) -> tuple[float, float]:
    """Never below the ramp itself (the floor, the limit where it passes)."""
    return ramp(PULSE_SLEW) + 0.01, HIGH


def check_reference(job, which: str, ref: dict, trains) -> None:
    pass


def train_scenarios(job, widths: tuple) -> list[Scenario]:
    """Two copies, one writing 1 over 0 and one 0 over 1, by one enable pulse `width` ns
    long (50 % to 50 %) at the slowest enable transition and the lightest load."""
    (width,) = widths
    cfg = job.cfg
    e = FIRST_RISE
    out = []
    for b in (1, 0):
        waves = pair(job, 1 - b, [(e - DATA_LEAD, b, DATA_SLEW)]) | enable(job, 0, [(e, 1, PULSE_SLEW),
                                                                                  (e + width, 0, PULSE_SLEW)])
        out.append(Scenario(waves, holds(job, 1 - b), (Event("w", cfg.enable, True, cfg.q, bool(b), e, PULSE_SLEW),),
                            (Window("settle", e + width, e + width + SETTLE),), end=e + width + SETTLE + 0.05))
    return out


def train_meas(deck, k: int, scen: Scenario, widths: tuple) -> None:
    job = deck.job
    (ev,) = scen.events
    (w,) = scen.windows
    vh = job.swing(job.cfg.q)
    q = f"{job.cfg.q.lower()}_{k}"
    deck.delay(f"w_{k}", f"{ev.rel.lower()}_{k}", True, vh, q, ev.out_rise, vh, ev.after)
    deck.find(f"v_end_{k}", f"v({q})", w.t2)


def train_result(job, m: dict, scens: list) -> dict | None:
    """The enable->Q delays (ns) of both writes if both hold SETTLE after the enable fell."""
    for k, sc in enumerate(scens):
        if f"d_w_{k}" not in m or not _holds_bit(job, m.get(f"v_end_{k}"), int(sc.events[0].out_rise)):
            return None
    return {k: m[f"d_w_{k}"] * 1e9 for k in range(len(scens))}


def period_widths(res: dict):
    return None


# --- pins, leakage ---------------------------------------------------------------------------------
def cap_scenario(job):
    """Data and data_bar each move alone with the enable low and Q = 0; then the enable
    with data = Q = 0."""
    cfg = job.cfg
    s = CAP_RAMP * SLEW_FRAC
    moves = [(cfg.data, 1, 2.0), (cfg.data, 0, 4.5)]
    if cfg.data_bar:
        moves += [(cfg.data_bar, 0, 7.0), (cfg.data_bar, 1, 9.5)]
    moves += [(cfg.enable, 1, 12.0), (cfg.enable, 0, 14.5)]
    start = {cfg.data: 0, cfg.data_bar: 1, cfg.enable: 0}
    waves = {p: wave(job.swing(p) * start[p], [(t, job.swing(p) * b, s) for q, b, t in moves if q == p])
             for p in cfg.inputs}
    return Scenario(waves, holds(job, 0), end=moves[-1][2] + CAP_RAMP + CAP_AFTER + 0.1), moves, s


def leak_states(cfg) -> list[dict]:
    out = []
    for en, d, q in LEAK_STATES:
        st = {cfg.enable: en, cfg.data: d}
        if cfg.data_bar:
            st[cfg.data_bar] = 1 - d
        out.append(st | {cfg.q: q, cfg.qb: 1 - q})
    return out


def leak_scenario(job, state: dict) -> Scenario:
    """One copy with its bit held at the DC point, every input parked."""
    cfg = job.cfg
    waves = pair(job, state[cfg.data], []) | enable(job, state[cfg.enable], [])
    return Scenario(waves, holds(job, state[cfg.q]), end=LEAK_WINDOW[1] + 0.05)


# --- the pool ---------------------------------------------------------------------------------
def after(job, res: dict, key: tuple) -> None:
    pass


def summary(job, res: dict) -> str:
    return f"min pulse width high {res[('pulse', 'high')]:g} ns"


# --- the file ------------------------------------------------------------------------------------
def notes(job) -> str:
    """What this cell's numbers assume, for the library's header comment."""
    from plexbit.views.char import constraint, leakage
    cfg = job.cfg
    en, d, db, q = cfg.enable, cfg.data, cfg.data_bar, cfg.q
    both = f"{d}/{db}" if db else d
    pct = round((constraint.PUSHOUT - 1) * 100)
    text = [f"{job.cell} (latch, transparent while {en} is high; {', '.join(cfg.signals)} on "
            f"{cfg.supplies[q]}): every deck starts from a DC point holding the stored bit on its "
            f"storage nodes."]
    if db:
        text.append(f"{db} is always {d}'s complement (same ramp, same 50 % time); its rise_constraint "
                    f"is for {db} rising = {d} falling.")
    text += [
        f"{en}->{q}: {q} holds the old bit, {both} take the new one {num(DATA_LEAD)} ns before {en} "
        f"rises, {en} {num(HIGH)} ns high.  {d}->{q}: {en} high, {q} = {d}, {both} move.",
        f"setup_falling: {both} move t before {en}'s falling 50 % point; pass: {q} crosses 50 % "
        f"within {pct} % of the {d}->{q} delay with {d} {num(DATA_LEAD)} ns early.  hold_falling: "
        f"{both} take v1 {num(HOLD_LEAD)} ns before {en} falls and return t after; pass: {q} does "
        f"not cross 50 % after {en} falls.  Both: {q} holds v1 {num(SETTLE)} ns on.",
        f"min_pulse_width_high: {en} at {num(PULSE_SLEW)} ns, {num(PULSE_LOAD)} pF; writes of 1 and "
        f"of 0 complete within {pct} % of a {num(HIGH)} ns pulse's {en}->{q} delay (never below "
        f"the ramp itself; rounded up to 10 ps).",
        f"Energy: {en} pulses {num(HIGH)} ns high, {num(LOW)} ns low.  {en} rise/fall_power: a "
        f"pulse that writes nothing (mean of {q} = 0 and 1).  {q} related {en}: the rise window of "
        f"a write that makes {q} rise / fall, less {en} rise_power, less load * VDDH^2.  {q} related "
        f"{d}: {en} high, from 0.2 ns + half {d}'s ramp before its 50 % point to "
        f"{num(DATA_WINDOW)} ns after, less load * VDDH^2.  Leakage on "
        f"{', '.join(leakage.supplies(cfg))} only (the supplies its devices use)."]
    return "\n".join(textwrap.fill(t, 92, initial_indent="   ", subsequent_indent="   ") for t in text)


def cell_view(job, res: dict, area: float):
    from plexbit.views.char import lib, power, tables
    cfg = job.cfg
    vh = job.swing(cfg.q)
    en, d, db, q, qb = cfg.enable, cfg.data, cfg.data_bar, cfg.q, cfg.qb
    leak = res["leak"]

    def st(e: int, dv: int, qv: int) -> dict:
        return {en: e, d: dv, q: qv}

    pw = res["pin_energy"]
    en_rise = {s: sum(power.window_net(pw[s][b], "r", leak, st(1, b, b)) for b in (0, 1)) / 2 for s in SLEWS}
    en_fall = {s: sum(power.window_net(pw[s][b], "f", leak, st(0, b, b)) for b in (0, 1)) / 2 for s in SLEWS}

    def qpow(group: str, tag: str, state: dict):
        own = en_rise if group == en else {s: 0.0 for s in SLEWS}
        arcs = res["arcs"][group]
        return [[power.output_event(arcs[(s, c)], tag, leak, state, own[s], c, vh) for c in LOADS] for s in SLEWS]

    pins = []
    for p, rise_is_data_rise in ((d, True), (db, False)):
        if p is None:
            continue
        pins.append(lib.PinView(p, tables.input_attrs(job, p, res["cap"][p]), [
            tables.constraint_group(en, f"{t}_falling", res[("con", t, rise_is_data_rise)],
                                    res[("con", t, not rise_is_data_rise)]) for t in ("hold", "setup")]))
    pins.append(lib.PinView(en, tables.input_attrs(job, en, res["cap"][en], clock=True)
                            + [("min_pulse_width_high", num(res[("pulse", "high")]))],
                            [tables.pin_power([en_rise[s] for s in SLEWS], [en_fall[s] for s in SLEWS])]))
    for p, fn, r, f, sense in ((q, "IQ", "qr", "qf", "positive_unate"), (qb, "IQN", "qbr", "qbf", "negative_unate")):
        groups = [tables.delay_group(res["arcs"][en], en, "rising_edge", "non_unate", r, f),
                  tables.delay_group(res["arcs"][d], d, "combinational", sense, r, f)]
        if p == q:
            groups += [tables.power_group(rel, qpow(rel, "r", st(1, 1, 1)), qpow(rel, "f", st(1, 0, 0)))
                       for rel in (en, d)]
        pins.append(lib.PinView(p, tables.output_attrs(job, p, fn), groups))
    leakage = []
    for state, by_supply in leak:
        bits = [(en, state[en]), (d, state[d])] + ([(db, state[db])] if db else []) + [(q, state[q]), (qb, state[qb])]
        leakage += [(lib.when(bits), pg, v) for pg, v in by_supply.items()]
    group = f'    latch (IQ, IQN) {{\n      enable : "{en}";\n      data_in : "{d}";\n    }}\n'
    return lib.CellView(job.cell, area, leakage, cfg.powers, cfg.ground, group, pins)
