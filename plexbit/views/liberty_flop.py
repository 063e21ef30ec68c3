"""Liberty benches and cell group of a rising-edge D flop (plx_lblc): a 1.2 V input
side (D, CLK on VDD) and a 3.3 V output side (Q, QB on VDDH).

  * CLK->Q, CLK->QB cell_rise/cell_fall, rise/fall_transition   SLEWS x LOADS
  * internal_power of the clock arcs (on Q) and of CLK alone    same grid / SLEWS
  * setup_rising, hold_rising of D, rise and fall constraint    CONSTRAINT_SLEWS^2
    (bisection with BISECT_STEPS steps; pass = output reaches its new value no later
    than PUSHOUT x the delay seen with D far from the edge)
  * pin capacitance of D and CLK (charge drawn from the driving source / VDD)
  * leakage per supply in the four static states (CLK, D) with Q = D (holds released,
    after microseconds of standing still)
  * min_pulse_width_low / _high of CLK (bisection over trains of PULSE_CYCLES steady
    cycles at the slowest CLK transition, D changing the largest setup time before each
    edge: every edge captures, CLK->Q within PULSE_PUSHOUT of the tables; run once the
    setup bisections are done), min_period their sum (checked by one more train)

Thresholds: delays 50 % of each pin's own supply, transitions 20-80 % (the kit's).
Energy convention (see _energy_meas; the file's header says it too): windows tile the
clock, each less the DC leakage of its state; a rising output's load energy C*VDDH^2 and
the clock pin's own energy (CLK internal_power) are subtracted from the event energy, so a tool that adds
CLK power on every edge, Q internal power on a Q toggle and 1/2*C*V^2 per output
toggle counts every joule once.  The whole clock-event energy sits on pin Q; QB
carries timing only (it toggles in the same event).
"""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path
from typing import ClassVar

from plexbit.cells import declare
from plexbit.sim import bench_lblc, spice
from plexbit.views import liberty_run as lr
from plexbit.views.liberty_io import (CONSTRAINT, CONSTRAINT_SLEWS, DELAY, LOADS, POWER, POWER_1D, SLEWS,
                                      CharError, num, pg_pins, tbl)
from plexbit.views.liberty_run import BISECT_STEPS, CONSTRAINT_WINDOW, PUSHOUT

DATA_SLEW = 0.08                            # ns, D transition in the delay benches
CAP_SLEW = 0.08                             # ns, ramp for pin capacitance
PIN_LOAD = 0.004                            # pF on Q/QB in the constraint/cap/leak benches
# Clock history of every run (stated in each file's header): a DC point with CLK high that
# holds the previous value (as after a long idle), CLK falls at FIRST_FALL and rises at
# edge(k) = FIRST_FALL + LOW + k * PERIOD.  LOW is long enough for the leakage-biased
# precharge to finish at every corner (at slow it does not within 10 ns, and the delay then
# creeps up from edge to edge); the files' min_pulse_width_low is the low time at which
# steady clocking stays within PULSE_PUSHOUT of these delays.
FIRST_FALL = 1.0                            # ns
HIGH = 10.0                                 # ns, CLK high time
LOW = 20.0                                  # ns, CLK low time
PERIOD = HIGH + LOW
PULSE_CYCLES = 6                            # clock cycles of a pulse-width train
PULSE_PUSHOUT = 1.05                        # a legal pulse keeps CLK->Q within 5 % of the tables
PULSE_WINDOW = (0.2, LOW)                   # ns, searched CLK low / high time (the floor is
                                            # never below the CLK ramps: see run_min_pulse)
PULSE_STEPS = 8                             # window / 2**8 = 0.08 ns
PULSE_SLEW = SLEWS[-1]                      # pulse limits hold up to the slowest CLK of the
                                            # tables: a slow ramp eats into a short low phase
PULSE_D_LEAD_MIN = 0.1                      # ns: D in a pulse train changes the tables' largest
                                            # setup time before each edge, never less than this
LEAK_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))  # (CLK, D) held, Q = D: DC leakage points
TSTEP_TIMING = 5e-3                         # ns, max step of delay/power runs
TSTEP_OTHER = 20e-3                         # ns, max step of bisection/cap/leak runs
                                            # (constraints identical to a 10 ps step)


def flop(cell: str) -> declare.Flop:
    """The cell's declaration (cells/<cell>/cell.yaml): this module characterises flops."""
    try:
        c = declare.flop(cell)
    except (KeyError, ValueError) as e:
        raise CharError(e.args[0]) from None
    if c.edge != "rising":      # the benches and the timing types here are rising-edge ones
        raise CharError(f"{cell}: a {c.edge}-edge flop; this module characterises rising-edge flops")
    return c


# --- netlist and decks -----------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Job(lr.Job):
    vbias: float          # V: the leakage-biased nodes' DC level, held for each deck's DC point
    kind: ClassVar[str] = "flop"


def prepare(netlist: str | Path, cell: str, corner: str, root: Path | None = None) -> Job:
    want = flop(cell).ports
    order, converted, root, cell_sp = lr.load(netlist, cell, want, corner, root or lr.BUILD / cell / corner)
    # After a long idle with CLK high the VCTRL pair sits at VBIAS; the DC point is held
    # there (released at t = 0). Left free, at -40 C the pair carries fA and ngspice's
    # DC point for it depended on the order of the netlist (CLK power by a third).
    try:
        vbias = bench_lblc.dc_vbias(converted, spice.corner(corner), root / "dc", 0)
    except spice.SpiceError as e:
        raise CharError(f"DC point: {str(e).splitlines()[0]}") from None
    return Job(cell, corner, str(cell_sp), order, str(root), vbias)


_ramp = lr.ramp
_pwl = lr.pwl


def _deck(job: Job, body: str, tstop: float, tstep: float, load: float, d0: int) -> str:
    c = spice.corner(job.corner)
    nodes = " ".join(p.lower() for p in job.order)
    return (
        f"* plexbit charlib {job.cell} {job.corner}\n"
        + spice.model_lines(c)
        + f".include {job.netlist}\n"
        + f".temp {c.temp:g}\n.option method=gear\n"
        + f"VDD vdd 0 {c.vdd:g}\nVDDH vddh 0 {c.vddh:g}\nVSS vss 0 0\n"
        + f"X1 {nodes} {job.cell}\n"
        + bench_lblc._ic(bench_lblc.initial_state(c, d0, job.vbias)) + "\n"
        + f"CQ q 0 {load:g}p\nCQB qb 0 {load:g}p\n"
        + body
        + f".tran {tstep:g}n {tstop:g}n\n.end\n"
    )


def _run(job: Job, run: str, name: str, body: str, tstop: float, tstep: float,
         load: float, d0: int = 0) -> dict[str, float]:
    """One ngspice run of the cell with `body` (sources, measurements); its measurements."""
    return lr.run(Path(job.root) / run, name, lambda t_end: _deck(job, body, t_end, tstep, load, d0),
                  tstop, tstep)


def _thr(job: Job):
    c = spice.corner(job.corner)
    return c.vdd, c.vddh


def _delay_meas(tag: str, out: str, rise: bool, t_from: float, vdd: float, vddh: float) -> str:
    d = "RISE" if rise else "FALL"
    return (f".meas tran d_{tag} TRIG v(clk) VAL={vdd / 2:g} TD={t_from:g}n RISE=1 "
            f"TARG v({out}) VAL={vddh / 2:g} TD={t_from:g}n {d}=1\n")


def _slew_meas(tag: str, out: str, rise: bool, t_from: float, vddh: float) -> str:
    d = "RISE" if rise else "FALL"
    lo, hi = 0.2 * vddh, 0.8 * vddh
    a, b = (lo, hi) if rise else (hi, lo)
    return (f".meas tran s_{tag} TRIG v({out}) VAL={a:g} TD={t_from:g}n {d}=1 "
            f"TARG v({out}) VAL={b:g} TD={t_from:g}n {d}=1\n")


_need = lr.need


# --- the runs --------------------------------------------------------------------------
def edge(k: int) -> float:
    """Time (ns) of the k-th rising CLK edge (50 % point)."""
    return FIRST_FALL + LOW + k * PERIOD


def _clk(vdd: float, slew: float, rises: list[float], high: float = HIGH) -> str:
    """CLK: high at t=0, low at FIRST_FALL, then rises at `rises`, each `high` long."""
    steps = [(FIRST_FALL, 0.0, slew)] + sorted([(t, vdd, slew) for t in rises] +
                                               [(t + high, 0.0, slew) for t in rises])
    return _pwl(vdd, steps)


def _lead(slew: float) -> float:
    """How long before a CLK edge's 50 % point its energy window opens (before its ramp)."""
    return _ramp(slew) / 2 + 0.2


# Energy convention (both paths; stated in each file's header): the energy of a window is
# what VDD and VDDH deliver in it, less the DC leakage power of the state it sits in times
# its length. Windows tile the clock: a rise window runs from _lead() before a CLK rise to
# _lead() before the fall, a fall window from there to _lead() before the next rise, so a
# window holds one edge and everything it sets off (the precharge runs in the fall window).
def _energy_meas(tag: str, t1: float, t2: float) -> str:
    # charge drawn from each supply over the window; energy = -q * V
    return (f".meas tran qdd_{tag} INTEG i(VDD) FROM={t1:g}n TO={t2:g}n\n"
            f".meas tran qdh_{tag} INTEG i(VDDH) FROM={t1:g}n TO={t2:g}n\n")


def _energy(m: dict, tag: str, vdd: float, vddh: float) -> float:
    """pJ drawn from both supplies (charge in C, 1e12 -> pJ)."""
    return -(m[f"qdd_{tag}"] * vdd + m[f"qdh_{tag}"] * vddh) * 1e12


def _windows(e: float, slew: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """(rise window, fall window) of the clock cycle whose rise is at e (ns)."""
    lead = _lead(slew)
    return (e - lead, e + HIGH - lead), (e + HIGH - lead, e + PERIOD - lead)


def run_timing(job: Job, slew: float, load: float) -> dict:
    """CLK->Q/QB delays, transitions and event energies at one (CLK slew, load) point.

    From the DC point holding Q = 0: edge(0) makes Q rise, edge(1) makes Q fall; D
    changes 3 ns before each edge (CLK low).  Energies in pJ, leakage not yet taken out
    (window lengths in ns under "w_<event>"; the state's leakage is subtracted in cell_text).
    """
    vdd, vddh = _thr(job)
    e2, e3 = edge(0), edge(1)
    clk = _clk(vdd, slew, [e2, e3])
    d = _pwl(0, [(e2 - 3, vdd, DATA_SLEW), (e3 - 3, 0, DATA_SLEW)])
    r = _ramp(slew)
    body = f"VC clk 0 {clk}\nVD d 0 {d}\n"
    for tag, out, rise, e in (("qr", "q", True, e2), ("qbf", "qb", False, e2),
                              ("qf", "q", False, e3), ("qbr", "qb", True, e3)):
        body += _delay_meas(tag, out, rise, e - r, vdd, vddh)
        body += _slew_meas(tag, out, rise, e - r, vddh)
    (a2, b2), (a3, b3) = _windows(e2, slew)[0], _windows(e3, slew)[0]
    body += _energy_meas("e2", a2, b2) + _energy_meas("e3", a3, b3)
    m = _run(job, f"timing_s{slew:g}_c{load:g}", "deck.sp", body, b3 + 0.1, TSTEP_TIMING, load)
    keys = [f"{k}_{t}" for k in ("d", "s") for t in ("qr", "qbf", "qf", "qbr")]
    _need(m, keys + [f"{k}_{t}" for k in ("qdd", "qdh") for t in ("e2", "e3")],
          f"timing slew={slew} load={load}")
    res = {k: m[k] * 1e9 for k in keys}  # ns
    res.update({"e2": _energy(m, "e2", vdd, vddh), "e3": _energy(m, "e3", vdd, vddh),
                "w_e2": b2 - a2, "w_e3": b3 - a3})
    return res


def run_clock_energy(job: Job, slew: float) -> dict:
    """pJ of a CLK rise and a CLK fall that do not change Q (D = Q = 0), leakage not yet out."""
    vdd, vddh = _thr(job)
    e = edge(0)
    (ar, br), (af, bf) = _windows(e, slew)
    clk = _clk(vdd, slew, [e, edge(1)])
    body = f"VC clk 0 {clk}\nVD d 0 0\n" + _energy_meas("r", ar, br) + _energy_meas("f", af, bf)
    m = _run(job, f"clkpower_s{slew:g}", "deck.sp", body, bf + 0.1, TSTEP_TIMING, PIN_LOAD)
    _need(m, [f"{k}_{t}" for k in ("qdd", "qdh") for t in ("r", "f")], "clock power")
    return {"r": _energy(m, "r", vdd, vddh), "f": _energy(m, "f", vdd, vddh),
            "w_r": br - ar, "w_f": bf - af}


def run_pincap(job: Job) -> dict:
    """pF of D (CLK low) and CLK (D = Q = 0): charge drawn from the driving source."""
    vdd, _ = _thr(job)
    r = _ramp(CAP_SLEW)
    td = (FIRST_FALL + 3, FIRST_FALL + 6)      # D rise, D fall while CLK is low
    tc = (edge(0), edge(0) + HIGH)             # CLK rise, CLK fall with D = 0
    clk = _clk(vdd, CAP_SLEW, [tc[0]])
    d = _pwl(0, [(td[0], vdd, CAP_SLEW), (td[1], 0, CAP_SLEW)])
    body = f"VC clk 0 {clk}\nVD d 0 {d}\n"
    for tag, src, t in (("dr", "VD", td[0]), ("df", "VD", td[1]),
                        ("cr", "VC", tc[0]), ("cf", "VC", tc[1])):
        body += f".meas tran q_{tag} INTEG i({src}) FROM={t - r:g}n TO={t + r + 1:g}n\n"
    m = _run(job, "pincap", "deck.sp", body, tc[1] + r + 1.2, TSTEP_OTHER, PIN_LOAD)
    _need(m, ["q_dr", "q_df", "q_cr", "q_cf"], "pin capacitance")
    # the source supplies -q on a rising ramp; pF = |q| / V * 1e12
    return {k: abs(m[f"q_{k}"]) / vdd * 1e12 for k in ("dr", "df", "cr", "cf")}


def run_leakage(job: Job) -> dict:
    """pW per supply for each static state (CLK, D) with Q = D.

    As the cell sits for hours holding its bit: VBIAS and the VCTRL pair are set by
    leakage currents and settle over microseconds, so the DC point is found with the
    latches and the VCTRL pair held, then released, and the currents are read after the
    cell has sat still for microseconds (plexbit.sim.bench_lblc.leakage, as the report).
    """
    c = spice.corner(job.corner)
    try:
        r = bench_lblc.leakage(Path(job.netlist).read_text(), c, Path(job.root) / "leakage")
    except spice.SpiceError as e:
        raise CharError(f"leakage: {str(e).splitlines()[0]}") from None
    out = {}
    for i, state in enumerate(LEAK_STATES):   # bench_lblc order: CLK 0/1, then D 0/1
        out[state] = (r["ivdd"][i] * c.vdd * 1e12, r["ivddh"][i] * c.vddh * 1e12)
        if min(out[state]) < 0:
            raise CharError(f"leakage: negative supply current at CLK,D={state}: {out[state]} pW")
    return out


def _pulse_train(job: Job, high: float, low: float, d_lead: float, run: str, name: str) -> dict | None:
    """PULSE_CYCLES cycles of `high` / `low` from the DC point holding Q = 0, D alternating
    (1, 0, 1, ...) and changing d_lead before each rising edge.  Returns the last rising
    and the last falling CLK->Q delays (ns), or None when an edge did not capture D."""
    vdd, vddh = _thr(job)
    slew = PULSE_SLEW
    rises = [FIRST_FALL + low + k * (high + low) for k in range(PULSE_CYCLES)]
    clk = _clk(vdd, slew, rises, high)
    bits = [1 - k % 2 for k in range(PULSE_CYCLES)]
    d = _pwl(0, [(t - d_lead, vdd * b, DATA_SLEW) for t, b in zip(rises, bits)])
    r = _ramp(slew)
    tstop = rises[-1] + high + low
    body = f"VC clk 0 {clk}\nVD d 0 {d}\n"
    for k, t in enumerate(rises):
        t_next = rises[k + 1] if k + 1 < len(rises) else tstop
        body += f".meas tran vq{k} FIND v(q) AT={t_next - r / 2 - 0.01:g}n\n"
    k_rise, k_fall = PULSE_CYCLES - 2, PULSE_CYCLES - 1      # bits 1 then 0
    body += _delay_meas("r", "q", True, rises[k_rise] - r, vdd, vddh)
    body += _delay_meas("f", "q", False, rises[k_fall] - r, vdd, vddh)
    m = _run(job, run, name, body, tstop, TSTEP_OTHER, PIN_LOAD)
    for k, b in enumerate(bits):
        v = m.get(f"vq{k}")
        if v is None or (v < 0.9 * vddh if b else v > 0.1 * vddh):
            return None
    if "d_r" not in m or "d_f" not in m:
        return None
    return {"r": m["d_r"] * 1e9, "f": m["d_f"] * 1e9}


def run_min_pulse(job: Job, which: str, d_lead: float) -> float:
    """Smallest CLK low (which="low") or high ("high") time, ns, at which PULSE_CYCLES of steady
    clocking capture every edge with CLK->Q within PULSE_PUSHOUT of the characterisation clock's.

    D changes d_lead (the tables' largest setup time) before each edge: a D change late in
    a short low phase disturbs a precharge still under way (at fast with 2.7 ns low, setup
    grew from 0.3 to 1 ns), so the limit must leave room for it."""
    run = f"pulse_{which}"
    ref = _pulse_train(job, HIGH, LOW, d_lead, run, "ref.sp")
    longer = _pulse_train(job, HIGH, 2 * LOW, d_lead, run, "ref_longer.sp")
    if ref is None or longer is None:
        raise CharError(f"{run}: steady clocking at {HIGH:g}/{LOW:g} ns does not capture D "
                        f"(see {Path(job.root) / run})")
    if any(abs(ref[k] - longer[k]) > 0.01 * longer[k] for k in ref):
        raise CharError(f"{run}: CLK->Q at {LOW:g} ns low {ref} is not that at {2 * LOW:g} ns {longer}: "
                        f"LOW is too short for this corner")

    def ok(x: float, name: str) -> bool:
        hi_, lo_ = (HIGH, x) if which == "low" else (x, LOW)
        got = _pulse_train(job, hi_, lo_, d_lead, run, name)
        return got is not None and all(got[k] <= PULSE_PUSHOUT * ref[k] for k in ref)

    # a pulse (50 % to 50 %) is at least as long as its own ramps: that is the floor, and a
    # floor that already passes is the limit
    lo, hi = max(PULSE_WINDOW[0], _ramp(PULSE_SLEW) + 0.01), PULSE_WINDOW[1]
    if ok(lo, "lo.sp"):
        return lo
    return lr.bisect(ok, lo, hi, PULSE_STEPS)


def run_min_period(job: Job, high: float, low: float, d_lead: float) -> bool:
    """True when steady clocking at both minimum pulse widths captures every edge."""
    return _pulse_train(job, high, low, d_lead, "pulse_period", "period.sp") is not None


def _constraint_try(job: Job, kind: str, d_rise: bool, dslew: float, cslew: float,
                    offset: float | None, run: str, name: str) -> float | None:
    """One constraint trial; returns the CLK->Q delay (ns) if Q took its new value, else None.

    The DC point holds v0 (Q = D = v0); edge(0) is the edge under test.
    setup: D goes v0 -> v1 at edge(0) - offset (None: 3 ns before); Q must become v1.
    hold:  D goes v0 -> v1 5 ns before edge(0) and back to v0 at edge(0) + offset
           (None: never); Q must become v1 and still be v1 at the end.
    "D rising" is the D edge at the offset.
    """
    vdd, vddh = _thr(job)
    e = edge(0)
    clk = _clk(vdd, cslew, [e])
    if kind == "setup":
        v0 = 0 if d_rise else vdd
        v1 = vdd - v0
        d = _pwl(v0, [(e - (3.0 if offset is None else offset), v1, dslew)])
    else:
        v1 = 0 if d_rise else vdd
        v0 = vdd - v1
        steps = [(e - 5.0, v1, dslew)]
        if offset is not None:
            steps.append((e + offset, v0, dslew))
        d = _pwl(v0, steps)
    q_rises = v1 > 0
    tstop = e + CONSTRAINT_WINDOW[1] + 3.0
    body = f"VC clk 0 {clk}\nVD d 0 {d}\n"
    body += _delay_meas("q", "q", q_rises, e - _ramp(cslew), vdd, vddh)
    body += f".meas tran vq_end FIND v(q) AT={tstop - 0.05:g}n\n"
    m = _run(job, run, name, body, tstop, TSTEP_OTHER, PIN_LOAD, d0=int(v0 > 0))
    if "d_q" not in m or "vq_end" not in m:
        return None
    ok_end = m["vq_end"] > 0.9 * vddh if q_rises else m["vq_end"] < 0.1 * vddh
    return m["d_q"] * 1e9 if ok_end else None


def run_constraint(job: Job, kind: str, d_rise: bool, dslew: float, cslew: float) -> float:
    """Smallest passing setup (D before CLK) or hold (D after CLK) time, ns."""
    run = f"{kind}_{'rise' if d_rise else 'fall'}_d{dslew:g}_c{cslew:g}"
    nominal = _constraint_try(job, kind, d_rise, dslew, cslew, None, run, "nominal.sp")
    if nominal is None:
        raise CharError(f"{run}: Q did not take D within {CONSTRAINT_WINDOW[1] + 3.0:g} ns of the "
                        f"CLK edge even with D settled 3 ns before it (see {Path(job.root) / run})")
    lo, hi = CONSTRAINT_WINDOW        # lo must fail, hi must pass

    def ok(x: float, name: str) -> bool:
        dly = _constraint_try(job, kind, d_rise, dslew, cslew, x, run, name)
        return dly is not None and dly <= PUSHOUT * nominal

    if ok(lo, "lo.sp"):
        raise CharError(f"{run}: passes at {lo} ns, widen CONSTRAINT_WINDOW")
    if not ok(hi, "hi.sp"):
        raise CharError(f"{run}: fails at {hi} ns, widen CONSTRAINT_WINDOW")
    return lr.bisect(ok, lo, hi, BISECT_STEPS)


# --- the corner's runs and the pool's order ------------------------------------------------
def tasks(job: Job) -> dict[tuple, tuple]:
    """The runs of one corner that need nothing else first: key -> (function, job, args)."""
    out = {}
    for kind in ("setup", "hold"):
        for d_rise in (True, False):
            for ds in CONSTRAINT_SLEWS:
                for cs in CONSTRAINT_SLEWS:
                    out[("con", kind, d_rise, ds, cs)] = (run_constraint, job, (kind, d_rise, ds, cs))
    for s in SLEWS:
        for c in LOADS:
            out[("timing", s, c)] = (run_timing, job, (s, c))
        out[("clk", s)] = (run_clock_energy, job, (s,))
    out[("cap",)] = (run_pincap, job, ())
    out[("leak",)] = (run_leakage, job, ())
    return out


LATER = 3       # runs that followups() adds: the pulse searches (low, high) and the period train
# Scheduling: the pulse-width searches are long chains of one run after another and wait
# for the setup bisections (they need the largest setup time); they go to the pool as
# soon as they may, then the bisections, then the single runs.
PRIORITY = {"pulse": 0, "period": 0, "con": 1}


def followups(job: Job, res: dict, key: tuple) -> list[tuple[tuple, tuple]]:
    """Runs that `key`'s result makes possible: the pulse searches once every setup is
    known, the min_period train once both pulse limits are."""
    if key[:2] == ("con", "setup") and all(k in res for k in tasks(job) if k[:2] == ("con", "setup")):
        # the pulse limits leave room for a D change at the largest setup time
        lead = max(PULSE_D_LEAD_MIN, max(v for k, v in res.items() if k[:2] == ("con", "setup")))
        res[("pulse", "d_lead")] = lead
        return [(("pulse", w), (run_min_pulse, job, (w, lead))) for w in ("low", "high")]
    if key[0] == "pulse" and ("pulse", "low") in res and ("pulse", "high") in res:
        for w in ("low", "high"):    # written rounded up to 10 ps
            res[("pulse", w)] = math.ceil(res[("pulse", w)] * 100 - 1e-6) / 100
        high, low = res[("pulse", "high")], res[("pulse", "low")]
        return [(("period",), (run_min_period, job, (high, low, res[("pulse", "d_lead")])))]
    if key == ("period",) and not res[key]:
        high, low = res[("pulse", "high")], res[("pulse", "low")]
        raise CharError(f"{job.corner}: clocking at both minimum pulse widths ({high:g} / {low:g} ns) "
                        f"does not capture every edge")
    return []


def summary(job: Job, res: dict) -> str:
    high, low = res[("pulse", "high")], res[("pulse", "low")]
    return f"min pulse width high {high:g} ns, low {low:g} ns; min period {high + low:g} ns"


# --- the file ------------------------------------------------------------------------------
NOTES = f"""\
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


def notes(job: Job) -> str:
    """What this cell's numbers assume, for the library's header comment."""
    return f"   {job.cell} (rising-edge flop, D and CLK on VDD, Q and QB on VDDH):\n" + NOTES


def cell_text(job: Job, res: dict, area: float) -> str:
    """The cell's group of the library (indented inside it)."""
    cfg = flop(job.cell)
    c = spice.corner(job.corner)
    T = lambda key: [[res[("timing", s, l)][key] for l in LOADS] for s in SLEWS]  # noqa: E731
    cap, leak = res[("cap",)], res[("leak",)]

    def net(r: dict, ev: str, state: tuple[int, int]) -> float:
        """Event energy (pJ) less the DC leakage of the state (CLK, D) over its window."""
        return r[ev] - sum(leak[state]) * r[f"w_{ev}"] * 1e-9     # pW * ns = 1e-9 pJ
    clk = {s: {"r": net(res[("clk", s)], "r", (1, 0)), "f": net(res[("clk", s)], "f", (0, 0))}
           for s in SLEWS}

    # Q internal energy: event minus CLK's own rise energy minus the rising output's C*V^2
    def qpow(ev: str, state: tuple[int, int]) -> list[list[float]]:
        return [[net(res[("timing", s, l)], ev, state) - clk[s]["r"] - l * c.vddh ** 2 for l in LOADS]
                for s in SLEWS]
    mpw_high, mpw_low = res[("pulse", "high")], res[("pulse", "low")]
    con = lambda kind, rise: [[res[("con", kind, rise, ds, cs)] for cs in CONSTRAINT_SLEWS]  # noqa: E731
                              for ds in CONSTRAINT_SLEWS]
    dpin, cpin, qpin, qbpin = cfg.data, cfg.clock, cfg.q, cfg.qb
    out = [f"""  cell ({job.cell}) {{
    area : {num(area)};
    cell_leakage_power : {num(sum(map(sum, leak.values())) / len(leak))};
"""]
    for (ck, dv), pw in leak.items():
        when = "&".join([("" if ck else "!") + cpin, ("" if dv else "!") + dpin,
                         ("" if dv else "!") + qpin, ("!" if dv else "") + qbpin])
        for pg, value in zip(("VDD", "VDDH"), pw):
            out.append(f"    leakage_power () {{\n      value : {num(value)};\n"
                       f'      when : "{when}";\n      related_pg_pin : {pg};\n    }}\n')
    out.append(pg_pins(cfg.powers, cfg.ground))
    out.append("""    ff (IQ, IQN) {
      next_state : "%s";
      clocked_on : "%s";
    }
""" % (dpin, cpin))
    i = "      "
    # D
    dcap = (cap["dr"] + cap["df"]) / 2
    out.append(f"""    pin ({dpin}) {{
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : data;
      capacitance : {num(dcap)};
      rise_capacitance : {num(cap['dr'])};
      fall_capacitance : {num(cap['df'])};
""")
    for kind in ("hold", "setup"):
        out.append(f'{i}timing () {{\n{i}  related_pin : "{cpin}";\n{i}  timing_type : {kind}_rising;\n')
        out.append(tbl("rise_constraint", CONSTRAINT, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                       con(kind, True), i + "  "))
        out.append(tbl("fall_constraint", CONSTRAINT, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                       con(kind, False), i + "  "))
        out.append(f"{i}}}\n")
    out.append("    }\n")
    # CLK
    ccap = (cap["cr"] + cap["cf"]) / 2
    out.append(f"""    pin ({cpin}) {{
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : {num(ccap)};
      rise_capacitance : {num(cap['cr'])};
      fall_capacitance : {num(cap['cf'])};
      min_pulse_width_high : {num(mpw_high)};
      min_pulse_width_low : {num(mpw_low)};
      min_period : {num(mpw_high + mpw_low)};
      internal_power () {{
""")
    out.append(tbl("rise_power", POWER_1D, SLEWS, None, [[clk[s]["r"] for s in SLEWS]], i + "  "))
    out.append(tbl("fall_power", POWER_1D, SLEWS, None, [[clk[s]["f"] for s in SLEWS]], i + "  "))
    out.append(f"{i}}}\n    }}\n")
    # Q, QB
    for pin, fn, rise_tag, fall_tag in ((qpin, "IQ", "qr", "qf"), (qbpin, "IQN", "qbr", "qbf")):
        out.append(f"""    pin ({pin}) {{
      direction : output;
      function : "{fn}";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : {num(LOADS[-1])};
      timing () {{
        related_pin : "{cpin}";
        timing_type : rising_edge;
        timing_sense : non_unate;
""")
        for grp, key in (("cell_rise", f"d_{rise_tag}"), ("rise_transition", f"s_{rise_tag}"),
                         ("cell_fall", f"d_{fall_tag}"), ("fall_transition", f"s_{fall_tag}")):
            out.append(tbl(grp, DELAY, SLEWS, LOADS, T(key), i + "  "))
        out.append(f"{i}}}\n")
        if pin == qpin:
            out.append(f'{i}internal_power () {{\n{i}  related_pin : "{cpin}";\n')
            out.append(tbl("rise_power", POWER, SLEWS, LOADS, qpow("e2", (1, 1)), i + "  "))
            out.append(tbl("fall_power", POWER, SLEWS, LOADS, qpow("e3", (1, 0)), i + "  "))
            out.append(f"{i}}}\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)
