"""The rising-edge flop (plx_lblc): its function model and the stimulus that sets it up.

D and CLK on VDD, Q and QB on VDDH; Q takes D on the rising CLK edge, QB = !Q.  The
clock history of every scenario (stated in each file's header): a DC point with CLK
high that holds the previous value (a long idle), CLK falls at FIRST_FALL and rises at
edge(k) = FIRST_FALL + LOW + k * PERIOD.  LOW is long enough for the leakage-biased
precharge to finish at every corner (at slow it does not within 10 ns); the files'
min_pulse_width_low is the low time at which steady clocking stays within
PULSE_PUSHOUT of these delays.

The DC point's holds are the LBLC's own (plexbit.sim.bench_lblc.initial_state): its D
latch and SR latch holding the stored bit and the VCTRL pair at VBIAS of a CLK-high DC
point.
"""
from __future__ import annotations

from plexbit.sim import bench_lblc
from plexbit.views.char import simulation
from plexbit.views.char.scenario import Event, Scenario, Window
from plexbit.views.char.stimuli import CharError, Deck, Inst, Numerics, ramp, wave
from plexbit.views.liberty_io import CONSTRAINT_SLEWS, LOADS, SLEWS, num

NAME = "flop"
DATA_SLEW = 0.08                 # ns, D transition in the delay, power and pulse scenarios
FIRST_FALL = 1.0                 # ns
HIGH, LOW = 10.0, 20.0           # ns, CLK high and low time
PERIOD = HIGH + LOW
QUIET_BEFORE = 0.05              # ns before an edge's energy window: a restart point
DATA_LEAD = 3.0                  # ns, D changes this long before the edge that captures it
HOLD_LEAD = 5.0                  # ns, hold trials: D takes v1 this long before the edge
PIN_LOAD = 0.004                 # pF on Q and QB in the constraint, cap, leakage and pulse runs
CONSTRAINT_WINDOW = (-1.5, 2.5)  # ns, searched D-to-CLK offset
CONSTRAINT_GUESS = {"setup": 0.1, "hold": -0.1}   # ns, where a table's first search opens (its
                                                 # answer does not depend on it: search.py)
CONSTRAINT_STEPS = 11            # window / 2**11 = 2 ps

CONSTRAINT_SETTLE = 3.0          # ns, Q must hold its new value this long past the window's end
PULSE_CYCLES = 6
PULSE_PUSHOUT = 1.05             # a legal pulse keeps CLK->Q within 5 % of the tables
PULSE_WINDOW = (0.2, LOW)        # ns; the floor is never below the CLK ramps
PULSE_STEPS = 8                  # window / 2**8 = 0.08 ns
PULSE_D_LEAD_MIN = 0.1
LEAK_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))     # (CLK, D) held, Q = D
LEAK_SETTLE, LEAK_AVG = 2000.0, 200.0              # ns (plexbit.sim.bench_lblc)
CAP_SLEW = 0.08

# numerics per use (see the README's Liberty section): delays and transitions with a 5 ps
# step limit, the runs that only carry the state or integrate energy with error control
PULSE_SLEW = SLEWS[-1]           # the tables' slowest CLK: a slow ramp eats into a short phase
PULSE_REF = {"low": LOW, "high": HIGH}   # the reference train: the tables' clock
TRAIN_LOAD = PIN_LOAD
CAP_LESS_DC = True               # pin capacitance: the driving source's DC current taken out
LEAK_WINDOW = (LEAK_SETTLE - LEAK_AVG, LEAK_SETTLE)
HAS_NOMINAL = {"setup": True, "hold": True}   # both judged against a nominal CLK->Q delay
HAS_PERIOD = True                # min_period: one more train at both pulse limits
HAS_PIN_ENERGY = True            # CLK's own internal power
GMIN = 1e-12                     # ngspice's default, in the decks that the committed files came from
NUMERICS = {
    "timing": Numerics(0.005, 0.005, gmin=GMIN),
    "history": Numerics(0.005, 0.2, reltol=1e-4, trtol=1, gmin=GMIN),
    "constraint": Numerics(0.02, 0.2, reltol=1e-4, trtol=1, gmin=GMIN),
    "train": Numerics(0.02, 0.2, reltol=1e-4, trtol=1, gmin=GMIN),
    "cap": Numerics(0.02, 0.02, gmin=GMIN),
    "energy": Numerics(0.005, 0.2, reltol=1e-4, trtol=1, gmin=GMIN),   # not coarser: INTEG samples the edges
    "leak": Numerics(1.0, 20.0, reltol=1e-4, trtol=1),     # parked: the same currents as 1 ns steps
}


def edge(k: int, low: float = LOW, high: float = HIGH) -> float:
    """Time (ns) of the k-th rising CLK edge (50 % point)."""
    return FIRST_FALL + low + k * (high + low)


def lead(slew: float) -> float:
    """How long before a CLK edge's 50 % point its energy window opens (before its ramp)."""
    return ramp(slew) / 2 + 0.2


def clk(job, slew: float, rises: list[float], high: float = HIGH):
    """CLK: high at t=0, low at FIRST_FALL, then rises at `rises`, each `high` long."""
    vdd = job.swing(job.cfg.clock)
    return wave(vdd, [(FIRST_FALL, 0.0, slew)] + [(t, vdd, slew) for t in rises]
                + [(t + high, 0.0, slew) for t in rises])


def holds(job, q: int, vbias: float | None = None) -> dict:
    """The DC point's holds with Q = q stored (VCTRL at the CLK-high VBIAS of q = 0 unless given)."""
    c = job.c
    vb = job.get("vbias")[0] if vbias is None else vbias
    raw = bench_lblc.initial_state(c, q, vb)
    out = {}
    for name, v in raw.items():
        out[name[3:].upper() if name.startswith("x1.") else name.upper()] = v
    return out


def prepare(job) -> dict:
    """VBIAS of the CLK-high DC point with each stored bit (VCTRL at a first guess), one run."""
    c = job.c
    cfg = job.cfg
    guess = c.vddh - 0.3
    insts = [Inst({cfg.clock: wave(c.vdd), cfg.data: wave(c.vdd * d)}, PIN_LOAD, holds(job, d, guess))
             for d in (0, 1)]
    deck = Deck(job, insts)
    for k in (0, 1):
        deck.find(f"vbias{k}", f"v(xc{k}.vbias)", 0.0)
    m = simulation.run(deck, job.path("dc"), "dc.sp", Numerics(0.1, 0.1), 1.0)
    simulation.need(m, ["vbias0", "vbias1"], "DC point")
    return {"vbias": (m["vbias0"], m["vbias1"])}


# --- the function model: arcs, constraints, states --------------------------------------
def arc_groups(cfg) -> list[str]:
    """The related pins whose arcs have tables: CLK (rising_edge to Q and QB)."""
    return [cfg.clock]


def arc_scenario(job, group: str, slew: float) -> Scenario:
    """CLK->Q/QB at one CLK slew: from the DC point holding Q = 0, edge(0) makes Q rise and
    edge(1) makes Q fall; D changes DATA_LEAD before each edge (CLK low)."""
    cfg = job.cfg
    vdd = job.swing(cfg.data)
    e0, e1 = edge(0), edge(1)
    waves = {cfg.clock: clk(job, slew, [e0, e1]),
             cfg.data: wave(0.0, [(e0 - DATA_LEAD, vdd, DATA_SLEW), (e1 - DATA_LEAD, 0.0, DATA_SLEW)])}
    events = (Event("qr", cfg.clock, True, cfg.q, True, e0, slew), Event("qbf", cfg.clock, True, cfg.qb, False, e0, slew),
              Event("qf", cfg.clock, True, cfg.q, False, e1, slew), Event("qbr", cfg.clock, True, cfg.qb, True, e1, slew))
    le = lead(slew)
    windows = (Window("e2", e0 - le, e0 + HIGH - le), Window("e3", e1 - le, e1 + HIGH - le))
    # restart just before each edge's energy window (D settled, CLK's ramp not begun)
    return Scenario(waves, holds(job, 0), events, windows, quiet=(e0 - le - QUIET_BEFORE, e1 - le - QUIET_BEFORE),
                    end=e1 + HIGH - le + 0.1)


def clock_energy_scenario(job, slew: float) -> Scenario:
    """A CLK rise and fall that do not change Q (D = Q = 0): the CLK pin's own energy.
    Windows "r" (the rise's) and "f" (the fall's, with the precharge it starts)."""
    cfg = job.cfg
    e = edge(0)
    le = lead(slew)
    waves = {cfg.clock: clk(job, slew, [e, edge(1)]), cfg.data: wave(0.0)}
    windows = (Window("r", e - le, e + HIGH - le), Window("f", e + HIGH - le, e + PERIOD - le))
    return Scenario(waves, holds(job, 0), (), windows, end=e + PERIOD - le + 0.1)


# --- constraints -----------------------------------------------------------------------------
def constraint_kinds(cfg) -> list[tuple[str, str, str]]:
    """(constrained pin, related pin, timing_type stem): D to the rising CLK."""
    return [(cfg.data, cfg.clock, "rising")]


def constraint_scenario(job, ctype: str, d_rise: bool, dslew: float, cslew: float,
                        offset: float | None) -> Scenario:
    """One trial.  The DC point holds v0 (Q = D = v0); edge(0) is the edge under test.
    setup: D goes v0 -> v1 at edge(0) - offset (None: DATA_LEAD before); Q must become v1.
    hold:  D goes v0 -> v1 HOLD_LEAD before edge(0) and back to v0 at edge(0) + offset
           (None: never); Q must become v1 and still be v1 at the end.
    "D rising" is the D edge at the offset.  quiet[0], before any trial's D moves, is
    where every trial of this (type, D edge, CLK slew) restarts."""
    cfg = job.cfg
    vdd = job.swing(cfg.data)
    e = edge(0)
    if ctype == "setup":
        v0 = 0.0 if d_rise else vdd
        v1 = vdd - v0
        moves = [(e - (DATA_LEAD if offset is None else offset), v1, dslew)]
    else:
        v1 = 0.0 if d_rise else vdd
        v0 = vdd - v1
        moves = [(e - HOLD_LEAD, v1, dslew)] + ([] if offset is None else [(e + offset, v0, dslew)])
    q_rises = v1 > 0
    waves = {cfg.clock: clk(job, cslew, [e]), cfg.data: wave(v0, moves)}
    ev = Event("q", cfg.clock, True, cfg.q, q_rises, e, cslew)
    # where every trial of one (type, D edge, CLK slew) restarts: setup before the
    # earliest D ramp (the nominal's); hold after D has taken v1, before D may return
    quiet = e - DATA_LEAD - ramp(max(CONSTRAINT_SLEWS)) / 2 - 0.1 if ctype == "setup" else \
        e + CONSTRAINT_WINDOW[0] - ramp(max(CONSTRAINT_SLEWS)) / 2 - 0.1
    return Scenario(waves, holds(job, int(v0 > 0)), (ev,), (), quiet=(quiet,),
                    end=e + CONSTRAINT_WINDOW[1] + CONSTRAINT_SETTLE)


def nominal_point(ds: float, cs: float, slews) -> tuple:
    """The nominal CLK->Q delay depends on the CLK transition only (D settled long before):
    one per CLK slew, taken at the first point that needs it."""
    return cs, (ds, cs)


def constraint_meas(deck, k: int, scen: Scenario) -> None:
    job = deck.job
    (ev,) = scen.events
    deck.delay(f"q_{k}", f"{ev.rel.lower()}_{k}", True, job.swing(ev.rel), f"{ev.out.lower()}_{k}", ev.out_rise,
               job.swing(ev.out), ev.after)
    deck.find(f"vq_end_{k}", f"v({ev.out.lower()}_{k})", scen.end - 0.05)


def constraint_judge(job, ctype: str, scen: Scenario, m: dict, k: int, nominal: float | None, pushout: float):
    """(passes, margin, delay ns): Q took its new value no later than pushout x nominal and
    still holds it at the end; margin = delay / nominal - pushout (None if no delay)."""
    from plexbit.views.char.constraint import pushout_verdict
    (ev,) = scen.events
    vh = job.swing(ev.out)
    v = m.get(f"vq_end_{k}")
    holds_new = v is not None and (v > 0.9 * vh if ev.out_rise else v < 0.1 * vh)
    return pushout_verdict(m.get(f"d_q_{k}") if holds_new else None, nominal, pushout)


# --- pulse width and period ---------------------------------------------------------------------
def pulse_limits(cfg) -> list[str]:
    """The clock's pulse limits this kind measures: low and high (and min_period their sum)."""
    return ["low", "high"]


def pulse_widths(which: str, w: float) -> tuple[float, float]:
    """(high, low) of a train trying `which` at w ns, the other phase at the tables' clock."""
    return (HIGH, w) if which == "low" else (w, LOW)


def pulse_guess(which: str, lo: float, hi: float) -> float | None:
    """Where the search opens: CLK's high limit has lain within 0.3 ns of its floor at every
    corner (the evaluation is fast; the precharge sets the low limit, far from its floor)."""
    return lo + 0.25 if which == "high" else None


def pulse_window(which: str) -> tuple[float, float]:
    """A pulse (50 % to 50 %) is at least as long as its own ramps: that is the floor."""
    return max(PULSE_WINDOW[0], ramp(PULSE_SLEW) + 0.01), PULSE_WINDOW[1]


def check_reference(job, which: str, ref: dict, trains) -> None:
    """The tables' clock is steady: a train with CLK low twice as long gives the same delays."""
    longer = trains(HIGH, 2 * LOW)
    if longer is None or any(abs(ref[k] - longer[k]) > 0.01 * longer[k] for k in ref):
        raise CharError(f"{job.cell} {job.corner} pulse_{which}: CLK->Q at {LOW:g} ns low {ref} is not that at "
                        f"{2 * LOW:g} ns {longer}: LOW is too short for this corner")


def train_scenarios(job, widths: tuple, d_lead: float) -> list[Scenario]:
    """PULSE_CYCLES cycles of (high, low) from the DC point holding Q = 0, D alternating
    (1, 0, 1, ...) and changing d_lead before each rising edge, at the slowest CLK; Q
    sampled just before each next edge, the last Q rise and Q fall timed."""
    high, low = widths
    cfg = job.cfg
    vdd = job.swing(cfg.data)
    rises = [FIRST_FALL + low + k * (high + low) for k in range(PULSE_CYCLES)]
    bits = [1 - k % 2 for k in range(PULSE_CYCLES)]
    waves = {cfg.clock: clk(job, PULSE_SLEW, rises, high),
             cfg.data: wave(0.0, [(t - d_lead, vdd * b, DATA_SLEW) for t, b in zip(rises, bits)])}
    k_rise, k_fall = PULSE_CYCLES - 2, PULSE_CYCLES - 1      # bits 1 then 0
    events = (Event("r", cfg.clock, True, cfg.q, True, rises[k_rise], PULSE_SLEW),
              Event("f", cfg.clock, True, cfg.q, False, rises[k_fall], PULSE_SLEW))
    return [Scenario(waves, holds(job, 0), events, (), end=rises[-1] + high + low)]


def train_meas(deck, k: int, scen: Scenario, widths: tuple) -> None:
    high, low = widths
    job = deck.job
    q = job.cfg.q
    rises = [FIRST_FALL + low + i * (high + low) for i in range(PULSE_CYCLES)]
    r = ramp(PULSE_SLEW)
    for i, t in enumerate(rises):
        t_next = rises[i + 1] if i + 1 < len(rises) else scen.end
        deck.find(f"vq{i}_{k}", f"v({q.lower()}_{k})", t_next - r / 2 - 0.01)
    for ev in scen.events:
        deck.delay(f"{ev.tag}_{k}", f"{ev.rel.lower()}_{k}", True, job.swing(ev.rel), f"{ev.out.lower()}_{k}",
                   ev.out_rise, job.swing(ev.out), ev.after)


def train_result(job, m: dict, scens: list) -> dict | None:
    """The last Q-rise and Q-fall delays (ns) of the train, or None when an edge did not capture D."""
    vh = job.swing(job.cfg.q)
    for i in range(PULSE_CYCLES):
        b = 1 - i % 2
        v = m.get(f"vq{i}_0")
        if v is None or (v < 0.9 * vh if b else v > 0.1 * vh):
            return None
    if "d_r_0" not in m or "d_f_0" not in m:
        return None
    return {"r": m["d_r_0"] * 1e9, "f": m["d_f_0"] * 1e9}


# --- pin capacitance and leakage --------------------------------------------------------------------


def cap_scenario(job) -> tuple[Scenario, list[tuple[str, int, float]], float]:
    """D rises and falls while CLK is low, then CLK rises and falls with D = Q = 0: each
    move (pin, new bit, 50 % time) is measured from its ramp's start to 1 ns after its end."""
    cfg = job.cfg
    vdd = job.swing(cfg.data)
    td = (FIRST_FALL + 3, FIRST_FALL + 6)
    tc = (edge(0), edge(0) + HIGH)
    waves = {cfg.clock: clk(job, CAP_SLEW, [tc[0]]),
             cfg.data: wave(0.0, [(td[0], vdd, CAP_SLEW), (td[1], 0.0, CAP_SLEW)])}
    moves = [(cfg.data, 1, td[0]), (cfg.data, 0, td[1]), (cfg.clock, 1, tc[0]), (cfg.clock, 0, tc[1])]
    return Scenario(waves, holds(job, 0), end=tc[1] + ramp(CAP_SLEW) + 1.2), moves, CAP_SLEW


def leak_states(cfg) -> list[dict]:
    """The static states (pin -> bit, Q = D) whose leakage the file lists."""
    return [{cfg.clock: ck, cfg.data: d, cfg.q: d, cfg.qb: 1 - d} for ck, d in LEAK_STATES]


def leak_scenario(job, state: dict) -> Scenario:
    """As the cell sits for hours holding its bit: VBIAS and the VCTRL pair are set by
    leakage and settle over microseconds, so the DC point holds the latches and the VCTRL
    pair (VBIAS of the CLK-high DC point with this bit), releases them, and the currents
    are read after LEAK_SETTLE ns of standing still (as plexbit.sim.bench_lblc.leakage)."""
    cfg = job.cfg
    c = job.c
    d = state[cfg.data]
    waves = {cfg.clock: wave(c.vdd * state[cfg.clock]), cfg.data: wave(c.vdd * d)}
    return Scenario(waves, holds(job, d, job.get("vbias")[d]), end=LEAK_SETTLE)


def pin_energy_scenarios(job, slew: float) -> list[Scenario]:
    return [clock_energy_scenario(job, slew)]


# --- what the pool runs, and in which order ------------------------------------------------
def pulse_needs(cfg) -> list[tuple]:
    """The results the pulse searches wait for: every setup table (the largest setup)."""
    return [("con", "setup", True), ("con", "setup", False)]


def pulse_args(res: dict) -> tuple:
    """The pulse trains change D the tables' largest setup time (at least
    PULSE_D_LEAD_MIN) before each edge: a D change late in a short low phase disturbs a
    precharge still under way (at fast with 2.7 ns low, setup grew from 0.3 to 1 ns)."""
    setups = [v for key in pulse_needs(None) for v in res[key].values()]
    return (max(PULSE_D_LEAD_MIN, max(setups)),)


def period_widths(res: dict) -> tuple | None:
    """(high, low) of the min_period train: both limits."""
    return res[("pulse", "high")], res[("pulse", "low")]


# --- the file --------------------------------------------------------------------------
def notes(job) -> str:
    """What this cell's numbers assume, for the library's header comment."""
    return f"""   {job.cell} (rising-edge flop, D and CLK on VDD, Q and QB on VDDH):
   Clock history: every arc is measured on the first (constraints, pin capacitance) or
   first and second (delays, power) rising CLK edges after a DC point with CLK high that
   holds the previous value (a long idle); CLK {num(HIGH)} ns high, {num(LOW)} ns low.  Steady
   clocking at min_pulse_width_low / _high with the tables' slowest CLK transition
   ({num(PULSE_SLEW)} ns), D changing the largest setup time before each edge, stays within
   {round((PULSE_PUSHOUT - 1) * 100)} % of these delays.
   Energy: windows tile the clock (a CLK rise window runs from 0.2 ns + half the CLK ramp
   before the rise to as long before the fall, a fall window from there to as long before
   the next rise).  CLK rise_power / fall_power: rise / fall window with Q unchanged.
   Q rise_power / fall_power: the rise window of the edge where Q rises / falls, less CLK
   rise_power, less load * VDDH^2 (the output that rises); QB has none."""


def cell_view(job, res: dict, area: float):
    from plexbit.views.char import lib, power, tables
    cfg = job.cfg
    vh = job.swing(cfg.q)
    leak = res["leak"]
    arcs = res["arcs"][cfg.clock]
    clk_e = {s: v[0] for s, v in res["pin_energy"].items()}
    clk_r = {s: power.window_net(clk_e[s], "r", leak, {cfg.clock: 1, cfg.data: 0}) for s in SLEWS}
    clk_f = {s: power.window_net(clk_e[s], "f", leak, {cfg.clock: 0, cfg.data: 0}) for s in SLEWS}

    def qpow(tag: str, state: dict):
        return [[power.output_event(arcs[(s, c)], tag, leak, state, clk_r[s], c, vh) for c in LOADS] for s in SLEWS]

    d, ck, q, qb = cfg.data, cfg.clock, cfg.q, cfg.qb
    high, low = res[("pulse", "high")], res[("pulse", "low")]
    pins = [lib.PinView(d, tables.input_attrs(job, d, res["cap"][d], extra=[("nextstate_type", "data")]),
                        [tables.constraint_group(ck, f"{t}_rising", res[("con", t, True)], res[("con", t, False)])
                         for t in ("hold", "setup")]),
            lib.PinView(ck, tables.input_attrs(job, ck, res["cap"][ck], clock=True) + [
                ("min_pulse_width_high", num(high)), ("min_pulse_width_low", num(low)),
                ("min_period", num(high + low))],
                [tables.pin_power([clk_r[s] for s in SLEWS], [clk_f[s] for s in SLEWS])])]
    for pin, fn, r, f in ((q, "IQ", "qr", "qf"), (qb, "IQN", "qbr", "qbf")):
        groups = [tables.delay_group(arcs, ck, "rising_edge", "non_unate", r, f)]
        if pin == q:
            groups.append(tables.power_group(ck, qpow("e2", {ck: 1, d: 1}), qpow("e3", {ck: 1, d: 0})))
        pins.append(lib.PinView(pin, tables.output_attrs(job, pin, fn), groups))
    leakage = [(lib.when([(ck, st[ck]), (d, st[d]), (q, st[q]), (qb, st[qb])]), pg, v) for st, pw in leak
               for pg, v in pw.items()]
    state = f'    ff (IQ, IQN) {{\n      next_state : "{d}";\n      clocked_on : "{ck}";\n    }}\n'
    return lib.CellView(job.cell, area, leakage, cfg.powers, cfg.ground, state, pins)


def check(cfg) -> None:
    """A flop this kind characterises (one-line error otherwise)."""
    if cfg.edge != "rising":
        raise CharError(f"{cfg.name}: a {cfg.edge}-edge flop; this kind characterises rising-edge flops")


def after(job, res: dict, key: tuple) -> None:
    """Checks a finished task makes: clocking at both pulse limits must capture every edge."""
    if key == ("period",) and not res[key]:
        high, low = period_widths(res)
        raise CharError(f"{job.cell} {job.corner}: clocking at both minimum pulse widths ({high:g} / {low:g} ns) "
                        f"does not capture every edge")


def summary(job, res: dict) -> str:
    high, low = res[("pulse", "high")], res[("pulse", "low")]
    return f"min pulse width high {high:g} ns, low {low:g} ns; min period {high + low:g} ns"
