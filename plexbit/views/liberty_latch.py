"""Liberty benches and cell group of a D latch transparent while its enable is high
(plx_cfg_dice_hv: WL enable, BL data, BLB its complement, Q and QB out, all on VDDH).

Pins and their roles come from the declaration (cells/<cell>/cell.yaml); the storage
nodes that hold the bit (and its complement) from the netlist: the internal nodes the
enable connects to data (data_bar).  Every deck starts from a DC point with those nodes
held at the stored bit (.ic, released at t = 0).

  * enable->Q/QB (index_1 enable transition, index_2 load on both outputs): Q holds the
    old bit, the data pair takes the new one DATA_LEAD before the enable rises; enable
    HIGH ns high
  * data->Q/QB (index_1 data transition): enable high (DC), Q = data, the pair moves
  * setup_falling / hold_falling of data and data_bar (CONSTRAINT_SLEWS^2, bisection in
    CONSTRAINT_STEPS steps), min_pulse_width_high of the enable
  * pin capacitances, leakage in LEAK_STATES, internal power (enable; Q related enable;
    Q related data)

Conventions: this module's file header (liberty_text) and the README's Liberty section; each run is one
ngspice process (one thread) in build/charlib/<cell>/<corner>/<run>/.
"""
from __future__ import annotations

import dataclasses
import math
import re
import textwrap
from pathlib import Path
from typing import ClassVar

from plexbit.cells import declare
from plexbit.sim import spice
from plexbit.views import liberty_run as lr
from plexbit.views.liberty_io import (CONSTRAINT, CONSTRAINT_SLEWS, DELAY, LOADS, POWER, POWER_1D, SLEWS,
                                      CharError, num, pg_pins, tbl)
from plexbit.views.liberty_run import PUSHOUT, ramp

HIGH, LOW = 10.0, 20.0          # ns, enable pulses of the delay and power benches
PERIOD = HIGH + LOW
FIRST_RISE = 4.0                # ns, first enable rise (50 %) after the DC point
DATA_LEAD = 3.0                 # ns, the pair takes its new bit this long before the enable moves
HOLD_LEAD = 5.0                 # ns, hold: the pair takes v1 this long before the enable falls
DATA_SLEW = 0.08                # ns, the pair's transition in the enable benches
DATA_FIRST, DATA_GAP = 2.0, 15.0  # ns, data->Q bench: first data edge, time to the second
DATA_WINDOW = 10.0              # ns, a data event's energy window runs this long after it
SETTLE = 10.0                   # ns, the new bit must still hold this long after the last move
CLEAN = 0.1                     # of the supply: "holds the bit" = beyond 90 % / 10 %
CONSTRAINT_WINDOW = (-1.0, 1.0)  # ns, searched data-to-enable offset (the DICE: within +-0.5)
CONSTRAINT_STEPS = 10           # window / 2**10 = 2 ps
PIN_LOAD = 0.004                # pF on both outputs in the constraint, cap and leakage benches
PULSE_SLEW, PULSE_LOAD = SLEWS[-1], LOADS[0]   # min pulse: slowest enable, lightest load
PULSE_STEPS = 10                # (HIGH - floor) / 2**10 < 10 ps; written rounded up to 10 ps
CAP_RAMP, CAP_AFTER = 0.1, 1.0  # ns, pin capacitance: the ramp, integrated this long after it
LEAK_STATES = ((0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1))  # (enable, data, Q)
LEAK_READ = (10.0, 20.0)        # ns, leakage: the supply current averaged over this span
TSTEP = 0.005                   # ns, print step (tstop nudges)
TMAX = 0.1                      # ns, max step (edges are followed by the error control below)
RELTOL, TRTOL = 1e-4, 1         # tighter than ngspice's 1e-3, 7: within 1 ps and 1 % of 5 ps
                                # steps (delays, transitions, energies, constraints) at a
                                # fifth of their cost; a run costs about its model loading


def latch(cell: str) -> declare.Latch:
    """The cell's declaration: this module characterises latches open while enable is high."""
    try:
        c = declare.cell(cell)
    except KeyError as e:
        raise CharError(e.args[0]) from None
    if not isinstance(c, declare.Latch):
        raise CharError(f"{cell} is declared a {c.kind}, not a latch")
    if c.level != "high":
        raise CharError(f"{cell}: transparent while {c.enable} is {c.level}; these benches are for high")
    return c


@dataclasses.dataclass(frozen=True)
class Job(lr.Job):
    bit_nodes: tuple      # internal nodes holding the bit (the enable connects them to data)
    bar_nodes: tuple      # ... and its complement (connected to data_bar)
    models: str           # the kit's model lines for the devices the netlist uses
    kind: ClassVar[str] = "latch"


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


def model_lines(c: spice.Corner, text: str) -> str:
    """The kit's model libraries the netlist needs (loading an unused one costs each run
    a third of a second): a cornerMOS<lv|hv>.lib line only if sg13_<lv|hv>_ devices occur."""
    keep = []
    for line in spice.model_lines(c).splitlines():
        fam = re.search(r"cornerMOS(\w+)\.lib", line)
        if fam is None or f"sg13_{fam.group(1).lower()}_" in text.lower():
            keep.append(line)
    if not keep:
        raise CharError("the netlist uses none of the kit's MOS models")
    return "\n".join(keep) + "\n"


def prepare(netlist: str | Path, cell: str, corner: str, root: Path | None = None) -> Job:
    cfg = latch(cell)
    order, converted, root, cell_sp = lr.load(netlist, cell, cfg.ports, corner, root or lr.BUILD / cell / corner)
    bits, bars = storage_nodes(converted, cfg)
    return Job(cell, corner, str(cell_sp), order, str(root), bits, bars,
               model_lines(spice.corner(corner), converted))


# --- decks -------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Inst:
    """One copy of the cell in a deck: its stored bit at the DC point, each input's
    (start value V, [(50 % time ns, new value V, 20-80 % slew ns), ...]), its output load."""
    bit: int
    waves: dict
    load: float = PIN_LOAD


def volts(c: spice.Corner) -> dict[str, float]:
    return {"VDD": c.vdd, "VDDH": c.vddh}


def swing(job: Job, pin: str) -> float:
    """The pin's high level: the corner's voltage of its declared supply."""
    return volts(spice.corner(job.corner))[latch(job.cell).supplies[pin]]


def node(pin: str, k: int) -> str:
    return f"{pin.lower()}_{k}"


def pair(job: Job, v0: int, steps: list[tuple[float, int, float]]) -> dict:
    """Waves of data and data_bar moving together (bits -> volts; data_bar the complement)."""
    cfg = latch(job.cell)
    v = swing(job, cfg.data)
    out = {cfg.data: (v * v0, [(t, v * b, s) for t, b, s in steps])}
    if cfg.data_bar:
        out[cfg.data_bar] = (v * (1 - v0), [(t, v * (1 - b), s) for t, b, s in steps])
    return out


def enable(job: Job, v0: int, steps: list[tuple[float, int, float]]) -> dict:
    cfg = latch(job.cell)
    v = swing(job, cfg.enable)
    return {cfg.enable: (v * v0, [(t, v * b, s) for t, b, s in steps])}


def _deck(job: Job, insts: list[Inst], body: str, tstop: float, tmax: float) -> str:
    cfg = latch(job.cell)
    c = spice.corner(job.corner)
    v = volts(c)
    lines = [f"* plexbit charlib {job.cell} {job.corner}", job.models.rstrip(), f".include {job.netlist}",
             f".temp {c.temp:g}", f".option method=gear gmin={spice.GMIN:g} reltol={RELTOL:g} trtol={TRTOL:g}"]
    ic = {}
    for k, inst in enumerate(insts):
        lines += [f"V{p}_{k} {node(p, k)} 0 {v[p]:g}" for p in cfg.powers]
        nets = [("0" if p == cfg.ground else node(p, k)) for p in job.order]
        lines.append(f"XC{k} {' '.join(nets)} {job.cell}")
        lines += [f"C{p}_{k} {node(p, k)} 0 {inst.load:g}p" for p in cfg.outputs]
        for p in cfg.inputs:
            v0, steps = inst.waves[p]
            lines.append(f"V{p}_{k} {node(p, k)} 0 {lr.pwl(v0, steps) if steps else f'{v0:g}'}")
        vh = swing(job, cfg.q)
        ic.update({f"xc{k}.{n.lower()}": vh * inst.bit for n in job.bit_nodes})
        ic.update({f"xc{k}.{n.lower()}": vh * (1 - inst.bit) for n in job.bar_nodes})
    lines.append(".ic " + " ".join(f"v({n})={x:.6g}" for n, x in ic.items()))
    return "\n".join(lines) + "\n" + body + f".tran {TSTEP:g}n {tstop:g}n 0 {tmax:g}n\n.end\n"


def _run(job: Job, run: str, name: str, insts: list[Inst], body: str, tstop: float,
         tmax: float) -> dict[str, float]:
    return lr.run(Path(job.root) / run, name, lambda t_end: _deck(job, insts, body, t_end, tmax), tstop, TSTEP)


def _dir(rise: bool) -> str:
    return "RISE" if rise else "FALL"


def _delay(tag: str, a: str, a_rise: bool, b: str, b_rise: bool, td: float, v: float) -> str:
    """50 % of a to 50 % of b, both counted from td (ns)."""
    return (f".meas tran d_{tag} TRIG v({a}) VAL={v / 2:g} TD={td:g}n {_dir(a_rise)}=1 "
            f"TARG v({b}) VAL={v / 2:g} TD={td:g}n {_dir(b_rise)}=1\n")


def _slew(tag: str, out: str, rise: bool, td: float, v: float) -> str:
    a, b = (0.2 * v, 0.8 * v) if rise else (0.8 * v, 0.2 * v)
    return (f".meas tran s_{tag} TRIG v({out}) VAL={a:g} TD={td:g}n {_dir(rise)}=1 "
            f"TARG v({out}) VAL={b:g} TD={td:g}n {_dir(rise)}=1\n")


def _energy_meas(job: Job, tag: str, k: int, t1: float, t2: float) -> str:
    return "".join(f".meas tran q{p.lower()}_{tag} INTEG i(V{p}_{k}) FROM={t1:g}n TO={t2:g}n\n"
                   for p in latch(job.cell).powers)


def _energy(job: Job, m: dict, tag: str) -> float:
    """pJ the supplies delivered in window `tag` (charge in C; the source's current is
    positive into its + node, so a supply delivering energy reads negative)."""
    v = volts(spice.corner(job.corner))
    return -sum(m[f"q{p.lower()}_{tag}"] * v[p] for p in latch(job.cell).powers) * 1e12


def _lead(slew: float) -> float:
    """How long before an input's 50 % point its energy window opens."""
    return ramp(slew) / 2 + 0.2


def _holds(job: Job, m: dict, out: str, bit: int) -> bool:
    v = m.get(out)
    vh = swing(job, latch(job.cell).q)
    return v is not None and (v > (1 - CLEAN) * vh if bit else v < CLEAN * vh)


# --- delays and energy --------------------------------------------------------------------
def run_enable_timing(job: Job, slew: float, load: float) -> dict:
    """enable->Q/QB delays, transitions and the rise-window energies of a write of 1 (first
    pulse) and of 0 (second), leakage not yet out (windows' lengths under w_r, w_f)."""
    cfg = latch(job.cell)
    vh = swing(job, cfg.q)
    e1, e2 = FIRST_RISE, FIRST_RISE + PERIOD
    waves = pair(job, 0, [(e1 - DATA_LEAD, 1, DATA_SLEW), (e2 - DATA_LEAD, 0, DATA_SLEW)])
    waves |= enable(job, 0, [(e1, 1, slew), (e1 + HIGH, 0, slew), (e2, 1, slew), (e2 + HIGH, 0, slew)])
    wl, q, qb = node(cfg.enable, 0), node(cfg.q, 0), node(cfg.qb, 0)
    r, lead = ramp(slew), _lead(slew)
    body = ""
    for tag, out, rise, e in (("qr", q, True, e1), ("qbf", qb, False, e1),
                              ("qf", q, False, e2), ("qbr", qb, True, e2)):
        body += _delay(tag, wl, True, out, rise, e - r, vh) + _slew(tag, out, rise, e - r, vh)
    body += _energy_meas(job, "r", 0, e1 - lead, e1 + HIGH - lead)
    body += _energy_meas(job, "f", 0, e2 - lead, e2 + HIGH - lead)
    m = _run(job, f"enable_s{slew:g}_c{load:g}", "deck.sp", [Inst(0, waves, load)], body,
             e2 + HIGH - lead + 0.1, TMAX)
    keys = [f"{k}_{t}" for k in ("d", "s") for t in ("qr", "qbf", "qf", "qbr")]
    lr.need(m, keys + [f"q{p.lower()}_{t}" for p in cfg.powers for t in "rf"],
            f"{cfg.enable} timing {slew} {load}")
    return {**{k: m[k] * 1e9 for k in keys}, "e_r": _energy(job, m, "r"), "e_f": _energy(job, m, "f"),
            "w_r": HIGH, "w_f": HIGH}


def run_data_timing(job: Job, slew: float, load: float) -> dict:
    """data->Q/QB with the enable high: data rises (Q rises), then falls; energies of each
    event's window, leakage not yet out."""
    cfg = latch(job.cell)
    vh = swing(job, cfg.q)
    t1, t2 = DATA_FIRST, DATA_FIRST + DATA_GAP
    waves = pair(job, 0, [(t1, 1, slew), (t2, 0, slew)]) | enable(job, 1, [])
    bl, q, qb = node(cfg.data, 0), node(cfg.q, 0), node(cfg.qb, 0)
    r, lead = ramp(slew), _lead(slew)
    body = ""
    for tag, a_rise, out, rise, t in (("qr", True, q, True, t1), ("qbf", True, qb, False, t1),
                                      ("qf", False, q, False, t2), ("qbr", False, qb, True, t2)):
        body += _delay(tag, bl, a_rise, out, rise, t - r, vh) + _slew(tag, out, rise, t - r, vh)
    body += _energy_meas(job, "r", 0, t1 - lead, t1 + DATA_WINDOW)
    body += _energy_meas(job, "f", 0, t2 - lead, t2 + DATA_WINDOW)
    m = _run(job, f"data_s{slew:g}_c{load:g}", "deck.sp", [Inst(0, waves, load)], body,
             t2 + DATA_WINDOW + 0.1, TMAX)
    keys = [f"{k}_{t}" for k in ("d", "s") for t in ("qr", "qbf", "qf", "qbr")]
    lr.need(m, keys + [f"q{p.lower()}_{t}" for p in cfg.powers for t in "rf"], f"{cfg.data} timing {slew} {load}")
    return {**{k: m[k] * 1e9 for k in keys}, "e_r": _energy(job, m, "r"), "e_f": _energy(job, m, "f"),
            "w_r": lead + DATA_WINDOW, "w_f": lead + DATA_WINDOW}


def run_enable_energy(job: Job, slew: float) -> dict:
    """pJ of an enable pulse that writes nothing (data = Q), one copy holding 0 and one
    holding 1: its rise window and its fall window, leakage not yet out."""
    e, lead = FIRST_RISE, _lead(slew)
    insts = [Inst(b, pair(job, b, []) | enable(job, 0, [(e, 1, slew), (e + HIGH, 0, slew)])) for b in (0, 1)]
    body = "".join(_energy_meas(job, f"r{k}", k, e - lead, e + HIGH - lead)
                   + _energy_meas(job, f"f{k}", k, e + HIGH - lead, e + PERIOD - lead) for k in (0, 1))
    m = _run(job, f"enable_power_s{slew:g}", "deck.sp", insts, body, e + PERIOD - lead + 0.1, TMAX)
    lr.need(m, [f"q{p.lower()}_{t}{k}" for p in latch(job.cell).powers for t in "rf" for k in (0, 1)],
            "enable power")
    return {"r": [_energy(job, m, f"r{k}") for k in (0, 1)], "f": [_energy(job, m, f"f{k}") for k in (0, 1)],
            "w_r": HIGH, "w_f": LOW}


# --- constraints and the pulse limit ---------------------------------------------------------
def _setup_try(job: Job, d_rise: bool, dslew: float, cslew: float, offset: float | None,
               run: str, name: str) -> float | None:
    """Enable high, Q = v0; the pair moves to v1 `offset` before the enable's falling 50 %
    point (None: DATA_LEAD).  The data->Q delay (ns) if Q took v1 and holds it SETTLE after
    the enable fell, else None."""
    cfg = latch(job.cell)
    vh = swing(job, cfg.q)
    tf = FIRST_RISE
    v1 = int(d_rise)
    t_data = tf - (DATA_LEAD if offset is None else offset)
    waves = pair(job, 1 - v1, [(t_data, v1, dslew)]) | enable(job, 1, [(tf, 0, cslew)])
    bl, q = node(cfg.data, 0), node(cfg.q, 0)
    body = _delay("q", bl, d_rise, q, d_rise, t_data - ramp(dslew), vh)
    body += f".meas tran v_end FIND v({q}) AT={tf + SETTLE:g}n\n"
    tstop = tf + max(SETTLE, -CONSTRAINT_WINDOW[0] + ramp(dslew)) + 0.05
    m = _run(job, run, name, [Inst(1 - v1, waves)], body, tstop, TMAX)
    return m["d_q"] * 1e9 if "d_q" in m and _holds(job, m, "v_end", v1) else None


def _hold_try(job: Job, d_rise: bool, dslew: float, cslew: float, offset: float,
              run: str, name: str) -> bool:
    """Enable high, Q = v0; the pair goes to v1 HOLD_LEAD before the enable falls and back
    to v0 `offset` after its falling 50 % point ("rise" = the return is a data rise).  Pass:
    Q does not cross 50 % after that point and holds v1 SETTLE after the return."""
    cfg = latch(job.cell)
    vh = swing(job, cfg.q)
    tf = HOLD_LEAD + 1.0
    v0 = int(d_rise)
    waves = pair(job, v0, [(tf - HOLD_LEAD, 1 - v0, dslew), (tf + offset, v0, dslew)])
    waves |= enable(job, 1, [(tf, 0, cslew)])
    q = node(cfg.q, 0)
    body = (f".meas tran t_back WHEN v({q})={vh / 2:g} TD={tf:g}n CROSS=1\n"
            f".meas tran v_end FIND v({q}) AT={tf + offset + SETTLE:g}n\n")
    tstop = tf + CONSTRAINT_WINDOW[1] + ramp(dslew) + SETTLE + 0.05
    m = _run(job, run, name, [Inst(v0, waves)], body, tstop, TMAX)
    return "t_back" not in m and _holds(job, m, "v_end", 1 - v0)


def _search(ok, lo: float, hi: float, steps: int, what: str) -> float:
    """Smallest passing value to (hi - lo) / 2**steps by bisection, lo failing and hi
    passing; an end of the window is tried only when the search comes to it (then a
    passing lo or a failing hi is an error, never a limit)."""
    b = lr.bisect(ok, lo, hi, steps)
    if b == hi and not ok(hi, "hi.sp"):
        raise CharError(f"{what}: fails at {hi:g} ns, widen the search window")
    if b - lo <= (hi - lo) / 2 ** steps * (1 + 1e-9) and ok(lo, "lo.sp"):   # every trial failed
        raise CharError(f"{what}: passes at {lo:g} ns, widen the search window")
    return b


def run_setup_nominal(job: Job, d_rise: bool, dslew: float) -> float:
    """The data->Q delay (ns) with the pair moving DATA_LEAD before the enable falls: the
    reference of every setup trial at this data transition (the enable's own transition
    comes DATA_LEAD later and does not change it)."""
    run = f"setup_{'rise' if d_rise else 'fall'}_d{dslew:g}"
    got = _setup_try(job, d_rise, dslew, CONSTRAINT_SLEWS[0], None, run, "nominal.sp")
    if got is None:
        raise CharError(f"{run}: Q did not take the data with it settled {DATA_LEAD:g} ns before "
                        f"the enable fell (see {Path(job.root) / run})")
    return got


def run_constraint(job: Job, kind: str, d_rise: bool, dslew: float, cslew: float,
                   nominal: float | None = None) -> float:
    """Smallest passing setup (data before the enable falls; nominal: run_setup_nominal's
    delay) or hold (data after) time, ns; "rise" is the data edge at the offset."""
    run = f"{kind}_{'rise' if d_rise else 'fall'}_d{dslew:g}_c{cslew:g}"
    if kind == "setup":
        def ok(x: float, name: str) -> bool:
            dly = _setup_try(job, d_rise, dslew, cslew, x, run, name)
            return dly is not None and dly <= PUSHOUT * nominal
    else:
        def ok(x: float, name: str) -> bool:
            return _hold_try(job, d_rise, dslew, cslew, x, run, name)
    return _search(ok, *CONSTRAINT_WINDOW, CONSTRAINT_STEPS, run)


def _pulse_try(job: Job, width: float, name: str) -> dict | None:
    """Two copies, one writing 1 over 0 and one 0 over 1, by one enable pulse `width` ns
    long (50 % to 50 %) at the slowest enable transition and the lightest load; the
    enable->Q delays (ns) if both writes hold SETTLE after the enable fell, else None."""
    cfg = latch(job.cell)
    vh = swing(job, cfg.q)
    e = FIRST_RISE
    insts = [Inst(1 - b, pair(job, 1 - b, [(e - DATA_LEAD, b, DATA_SLEW)])
                  | enable(job, 0, [(e, 1, PULSE_SLEW), (e + width, 0, PULSE_SLEW)]), PULSE_LOAD) for b in (1, 0)]
    body = ""
    for k, b in enumerate((1, 0)):
        q = node(cfg.q, k)
        body += _delay(f"w{k}", node(cfg.enable, k), True, q, bool(b), e - ramp(PULSE_SLEW), vh)
        body += f".meas tran v_end{k} FIND v({q}) AT={e + width + SETTLE:g}n\n"
    m = _run(job, "pulse_high", name, insts, body, e + width + SETTLE + 0.05, TMAX)
    if not all(f"d_w{k}" in m and _holds(job, m, f"v_end{k}", b) for k, b in enumerate((1, 0))):
        return None
    return {k: m[f"d_w{k}"] * 1e9 for k in (0, 1)}


def run_min_pulse(job: Job) -> float:
    """Smallest enable high time (ns) whose writes of 1 and of 0 complete with enable->Q
    within PUSHOUT of a HIGH-long pulse's; never below the ramp itself (the floor, the
    limit where it passes); rounded up to 10 ps."""
    ref = _pulse_try(job, HIGH, "ref.sp")
    if ref is None:
        raise CharError(f"pulse_high: a {HIGH:g} ns enable pulse does not write "
                        f"(see {Path(job.root) / 'pulse_high'})")

    def ok(w: float, name: str) -> bool:
        got = _pulse_try(job, w, name)
        return got is not None and all(got[k] <= PUSHOUT * ref[k] for k in ref)

    lo = ramp(PULSE_SLEW) + 0.01
    found = lo if ok(lo, "lo.sp") else lr.bisect(ok, lo, HIGH, PULSE_STEPS)
    return math.ceil(found * 100 - 1e-6) / 100


# --- pins, leakage --------------------------------------------------------------------------
def run_pincap(job: Job) -> dict:
    """pF (rise, fall) of each input: charge its source gives over a CAP_RAMP ramp and
    CAP_AFTER after it, less its DC current, over the swing.  Data and data_bar each move
    alone with the enable low and Q = 0; then the enable with data = Q = 0."""
    cfg = latch(job.cell)
    s = CAP_RAMP * lr.SLEW_FRAC
    moves = [(cfg.data, 1, 2.0), (cfg.data, 0, 4.5)]
    if cfg.data_bar:
        moves += [(cfg.data_bar, 0, 7.0), (cfg.data_bar, 1, 9.5)]
    moves += [(cfg.enable, 1, 12.0), (cfg.enable, 0, 14.5)]
    start = {cfg.data: 0, cfg.data_bar: 1, cfg.enable: 0}
    waves = {p: (swing(job, p) * start[p], [(t, swing(job, p) * b, s) for q, b, t in moves if q == p])
             for p in cfg.inputs}
    body = ""
    for i, (p, _, t) in enumerate(moves):
        a, b = t - CAP_RAMP / 2, t + CAP_RAMP / 2 + CAP_AFTER
        body += (f".meas tran q{i} INTEG i(V{p}_0) FROM={a:g}n TO={b:g}n\n"
                 f".meas tran i{i} FIND i(V{p}_0) AT={a - 0.05:g}n\n")
    m = _run(job, "pincap", "deck.sp", [Inst(0, waves)], body, moves[-1][2] + CAP_RAMP + CAP_AFTER + 0.1, TSTEP)
    lr.need(m, [f"{x}{i}" for i in range(len(moves)) for x in "qi"], "pin capacitance")
    out: dict[str, dict[int, float]] = {}
    for i, (p, b, _) in enumerate(moves):
        q = m[f"q{i}"] - m[f"i{i}"] * (CAP_RAMP + CAP_AFTER) * 1e-9
        out.setdefault(p, {})[b] = abs(q) / swing(job, p) * 1e12
    return {p: (v[1], v[0]) for p, v in out.items()}


def leak_supplies(cfg: declare.Latch) -> tuple[str, ...]:
    """The power pins the cell's devices use: those its signal pins swing to (a power pin
    no signal names only passes through the cell, e.g. the DICE's VDD)."""
    used = set(cfg.supplies.values())
    return tuple(p for p in cfg.powers if p in used)


def run_leakage(job: Job) -> dict:
    """pW per leaking supply in each of LEAK_STATES: one copy per state, its bit held at
    the DC point, every input parked; the supply's current averaged over LEAK_READ."""
    cfg = latch(job.cell)
    insts = [Inst(q, pair(job, d, []) | enable(job, en, [])) for en, d, q in LEAK_STATES]
    sup = leak_supplies(cfg)
    body = "".join(f".meas tran i_{p.lower()}{k} AVG i(V{p}_{k}) FROM={LEAK_READ[0]:g}n TO={LEAK_READ[1]:g}n\n"
                   for k in range(len(insts)) for p in sup)
    m = _run(job, "leakage", "deck.sp", insts, body, LEAK_READ[1] + 0.05, TMAX)
    lr.need(m, [f"i_{p.lower()}{k}" for k in range(len(insts)) for p in sup], "leakage")
    v = volts(spice.corner(job.corner))
    out = {}
    for k, state in enumerate(LEAK_STATES):
        out[state] = {p: -m[f"i_{p.lower()}{k}"] * v[p] * 1e12 for p in sup}
        if min(out[state].values()) < 0:
            raise CharError(f"leakage: negative supply current in state {state}: {out[state]} pW")
    return out


# --- the corner's runs --------------------------------------------------------------------------
def tasks(job: Job) -> dict[tuple, tuple]:
    out = {("pulse", "high"): (run_min_pulse, job, ())}
    for d_rise in (True, False):
        for ds in CONSTRAINT_SLEWS:
            out[("nominal", d_rise, ds)] = (run_setup_nominal, job, (d_rise, ds))
            for cs in CONSTRAINT_SLEWS:
                out[("con", "hold", d_rise, ds, cs)] = (run_constraint, job, ("hold", d_rise, ds, cs))
    for s in SLEWS:
        for c in LOADS:
            out[("enable", s, c)] = (run_enable_timing, job, (s, c))
            out[("data", s, c)] = (run_data_timing, job, (s, c))
        out[("enable_power", s)] = (run_enable_energy, job, (s,))
    out[("cap",)] = (run_pincap, job, ())
    out[("leak",)] = (run_leakage, job, ())
    return out


LATER = 2 * len(CONSTRAINT_SLEWS) ** 2     # the setup searches, once their nominal delay is known
PRIORITY = {"pulse": 0, "nominal": 0, "con": 1}   # the long chains first


def followups(job: Job, res: dict, key: tuple) -> list:
    """The setup searches of a data transition once its nominal delay is known."""
    if key[0] != "nominal":
        return []
    _, d_rise, ds = key
    return [(("con", "setup", d_rise, ds, cs), (run_constraint, job, ("setup", d_rise, ds, cs, res[key])))
            for cs in CONSTRAINT_SLEWS]


def summary(job: Job, res: dict) -> str:
    return f"min pulse width high {res[('pulse', 'high')]:g} ns"


# --- the file ----------------------------------------------------------------------------------
def notes(job: Job) -> str:
    """What this cell's numbers assume, for the library's header comment."""
    cfg = latch(job.cell)
    en, d, db, q = cfg.enable, cfg.data, cfg.data_bar, cfg.q
    both = f"{d}/{db}" if db else d
    pct = round((PUSHOUT - 1) * 100)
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
        f"{', '.join(leak_supplies(cfg))} only (the supplies its devices use)."]
    return "\n".join(textwrap.fill(t, 92, initial_indent="   ", subsequent_indent="   ") for t in text)


def cell_text(job: Job, res: dict, area: float) -> str:
    """The cell's group of the library (indented inside it)."""
    cfg = latch(job.cell)
    vh = swing(job, cfg.q)
    en, d, db, q, qb = cfg.enable, cfg.data, cfg.data_bar, cfg.q, cfg.qb
    leak = res[("leak",)]
    total = {s: sum(v.values()) for s, v in leak.items()}

    def net(e: float, w: float, state: tuple[int, int, int]) -> float:
        """Window energy (pJ) less the parked leakage of the state it ends in."""
        return e - total[state] * w * 1e-9         # pW * ns = 1e-9 pJ

    pw = {s: res[("enable_power", s)] for s in SLEWS}
    en_rise = {s: sum(net(pw[s]["r"][b], pw[s]["w_r"], (1, b, b)) for b in (0, 1)) / 2 for s in SLEWS}
    en_fall = {s: sum(net(pw[s]["f"][b], pw[s]["w_f"], (0, b, b)) for b in (0, 1)) / 2 for s in SLEWS}

    def grid(kind: str, key: str) -> list[list[float]]:
        return [[res[(kind, s, c)][key] for c in LOADS] for s in SLEWS]

    def qpow(kind: str, ev: str, state: tuple[int, int, int]) -> list[list[float]]:
        """Event energy less leakage, less the enable's own rise (enable events), less the
        rising output's load energy."""
        own = en_rise if kind == "enable" else {s: 0.0 for s in SLEWS}
        return [[net(res[(kind, s, c)][f"e_{ev}"], res[(kind, s, c)][f"w_{ev}"], state) - own[s] - c * vh ** 2
                 for c in LOADS] for s in SLEWS]

    con = lambda kind, rise: [[res[("con", kind, rise, ds, cs)] for cs in CONSTRAINT_SLEWS]  # noqa: E731
                              for ds in CONSTRAINT_SLEWS]
    out = [f"  cell ({job.cell}) {{\n    area : {num(area)};\n"
           f"    cell_leakage_power : {num(sum(total.values()) / len(total))};\n"]
    for (e, dv, qv), by_supply in leak.items():
        bits = [(en, e), (d, dv)] + ([(db, 1 - dv)] if db else []) + [(q, qv), (qb, 1 - qv)]
        when = "&".join(("" if b else "!") + p for p, b in bits)
        for pg, value in by_supply.items():
            out.append(f"    leakage_power () {{\n      value : {num(value)};\n"
                       f'      when : "{when}";\n      related_pg_pin : {pg};\n    }}\n')
    out.append(pg_pins(cfg.powers, cfg.ground))
    out.append(f'    latch (IQ, IQN) {{\n      enable : "{en}";\n      data_in : "{d}";\n    }}\n')
    i = "      "
    cap = res[("cap",)]

    def pin_head(p: str, extra: str = "") -> str:
        rise, fall = cap[p]
        return (f"    pin ({p}) {{\n{i}direction : input;\n{extra}{i}related_power_pin : {cfg.supplies[p]};\n"
                f"{i}related_ground_pin : {cfg.ground};\n{i}capacitance : {num((rise + fall) / 2)};\n"
                f"{i}rise_capacitance : {num(rise)};\n{i}fall_capacitance : {num(fall)};\n")

    for p, rise_is_data_rise in ((d, True), (db, False)):
        if p is None:
            continue
        out.append(pin_head(p))
        for kind in ("hold", "setup"):
            out.append(f'{i}timing () {{\n{i}  related_pin : "{en}";\n{i}  timing_type : {kind}_falling;\n')
            out.append(tbl("rise_constraint", CONSTRAINT, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                           con(kind, rise_is_data_rise), i + "  "))
            out.append(tbl("fall_constraint", CONSTRAINT, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                           con(kind, not rise_is_data_rise), i + "  "))
            out.append(f"{i}}}\n")
        out.append("    }\n")
    out.append(pin_head(en, f"{i}clock : true;\n") + f"{i}min_pulse_width_high : {num(res[('pulse', 'high')])};\n"
               f"{i}internal_power () {{\n")
    out.append(tbl("rise_power", POWER_1D, SLEWS, None, [[en_rise[s] for s in SLEWS]], i + "  "))
    out.append(tbl("fall_power", POWER_1D, SLEWS, None, [[en_fall[s] for s in SLEWS]], i + "  "))
    out.append(f"{i}}}\n    }}\n")
    for p, fn, rise, fall, sense in ((q, "IQ", "qr", "qf", "positive_unate"),
                                     (qb, "IQN", "qbr", "qbf", "negative_unate")):
        out.append(f"    pin ({p}) {{\n{i}direction : output;\n{i}function : \"{fn}\";\n"
                   f"{i}related_power_pin : {cfg.supplies[p]};\n{i}related_ground_pin : {cfg.ground};\n"
                   f"{i}max_capacitance : {num(LOADS[-1])};\n")
        for kind, rel, ttype, tsense in (("enable", en, "rising_edge", "non_unate"),
                                         ("data", d, "combinational", sense)):
            out.append(f'{i}timing () {{\n{i}  related_pin : "{rel}";\n{i}  timing_type : {ttype};\n'
                       f"{i}  timing_sense : {tsense};\n")
            for grp, key in (("cell_rise", f"d_{rise}"), ("rise_transition", f"s_{rise}"),
                             ("cell_fall", f"d_{fall}"), ("fall_transition", f"s_{fall}")):
                out.append(tbl(grp, DELAY, SLEWS, LOADS, grid(kind, key), i + "  "))
            out.append(f"{i}}}\n")
        if p == q:
            for kind, rel in (("enable", en), ("data", d)):
                out.append(f'{i}internal_power () {{\n{i}  related_pin : "{rel}";\n')
                out.append(tbl("rise_power", POWER, SLEWS, LOADS, qpow(kind, "r", (1, 1, 1)), i + "  "))
                out.append(tbl("fall_power", POWER, SLEWS, LOADS, qpow(kind, "f", (1, 0, 0)), i + "  "))
                out.append(f"{i}}}\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)
