"""The combinational cell (declare.Comb): its arcs, found from each output's declared
function, the scenarios that sensitise them, and the shape of its Liberty group.

Arcs.  For every free input i (one that is not a declared complement; a complement
moves with its pin and is never a related pin) and output o: the side states (the other
free inputs, complements opposite their pins) in which toggling i toggles o, each with
its sense (positive: o follows i).
  * One sense in every such state: one arc without `when`, measured at the first of
    them in logic.assignments' order (binary counting over the side inputs in port
    order, all zeros first).
  * Both senses (a mux select): per sense the fewest cubes that cover exactly its states
    (logic.minimal_cover: one arc per cube, not per state, as the kit's sg13g2_mux4_1
    writes its S0 and S1 arcs), each a conditional arc with the cube as `when`,
    measured at the cube's first state; then one non_unate arc without `when` whose
    every table entry is the largest of the conditional arcs' (what a tool that ignores
    `when` must assume).
An arc group (one measurement) is one related input at one side state; it measures
every output that input toggles there.  Its id is the input and the side bits in port
order ("S0_00101": A0 A1 A2 A3 S1), filesystem-safe for its run folder.

Scenario of a group at one slew: a DC point with the side state and i low; i (and its
complements, same ramp) rises at T_RISE and falls at T_FALL (50 % points), every output
loaded alike.  Energy windows open 0.2 ns + half the ramp before each 50 % point and
close SPAN ns after it.
"""
from __future__ import annotations

import dataclasses
import textwrap

from plexbit.cells import logic
from plexbit.views.char.scenario import Event, Scenario, Window
from plexbit.views.char.stimuli import SLEW_FRAC, CharError, Numerics, ramp, wave
from plexbit.views.liberty_io import LOADS, SLEWS, num

NAME = "combinational"
T_RISE = 1.5                    # ns, the related input's rise (50 %): after the slowest ramp's start
SPAN = 5.0                      # ns, an energy window closes this long after its edge
# ns, its fall: the fall's window opens 0.3 ns after the rise's closed, at every slew
T_FALL = T_RISE + SPAN + ramp(max(SLEWS)) / 2 + 0.5
SETTLED = 0.5                   # the outputs must have moved within this share of SPAN
PIN_LOAD = 0.004                # pF on every output in the capacitance and leakage runs
CAP_RAMP, CAP_PERIOD = 0.1, 7.0  # ns, pin capacitance: the ramp, one input's stretch
CAP_PARK, CAP_RISE, CAP_FALL = 0.5, 2.0, 4.5   # ns into a stretch: park the others, move, return
CAP_LESS_DC = True
LEAK_WINDOW = (1.0, 3.0)        # ns: no slow node to settle, the DC point is the state
# 0.1 ns step limit, edges followed by error control (as the latch's delays and energies)
TIMING = Numerics(0.005, 0.1, reltol=1e-4, trtol=1)
NUMERICS = {"timing": TIMING, "cap": Numerics(0.005, 0.005, 1e-4, 1), "leak": Numerics(0.1, 0.1),
            "energy": TIMING}
HAS_PERIOD = False
HAS_PIN_ENERGY = False
POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    when: tuple | None           # a cube ((pin, bit), ...), None: unconditional
    group: str | None            # its measurement; None: the worst of the conditional arcs


def check(cfg) -> None:
    if cfg.kind != NAME or not cfg.outputs or not cfg.free_inputs:
        raise CharError(f"{cfg.name}: not a combinational cell with inputs and outputs")


def prepare(job) -> dict:
    return {}


# --- arcs from the function -------------------------------------------------------------------
def sides(cfg, related: str) -> tuple[str, ...]:
    return tuple(p for p in cfg.free_inputs if p != related)


def full(cfg, related: str, side: dict, bit: int) -> dict:
    """Every input's bit: the side state, the related input at `bit`, complements opposite."""
    return cfg.drive(side | {related: bit})


def sensitising(cfg, related: str, output: str) -> list[tuple[dict, str]]:
    """(side state, sense) of every side state in which toggling `related` toggles `output`."""
    f = cfg.expression(output)
    out = []
    for side in logic.assignments(sides(cfg, related)):
        low, high = f.value(full(cfg, related, side, 0)), f.value(full(cfg, related, side, 1))
        if low != high:
            out.append((side, POSITIVE if high else NEGATIVE))
    return out


def group_id(related: str, side: dict) -> str:
    return related + ("_" + "".join(str(b) for b in side.values()) if side else "")


def arcs(cfg) -> list[Arc]:
    """Every timing arc, by output, related input (port order), then sense."""
    out = []
    for o in cfg.outputs:
        for i in cfg.free_inputs:
            found = sensitising(cfg, i, o)
            senses = {s for _, s in found}
            if len(senses) == 1:
                out.append(Arc(i, o, found[0][1], None, group_id(i, found[0][0])))
            elif senses:
                names = sides(cfg, i)
                for sense in (POSITIVE, NEGATIVE):
                    states = [tuple(side.values()) for side, s in found if s == sense]
                    for cube in logic.minimal_cover(states, names):
                        first = next(side for side, s in found if s == sense
                                     and all(side[p] == b for p, b in cube))
                        out.append(Arc(i, o, sense, cube, group_id(i, first)))
                out.append(Arc(i, o, NON_UNATE, None, None))
    return out


def groups(cfg) -> dict[str, tuple[str, dict]]:
    """Arc group id -> (related input, side state), in the order of the arcs."""
    out = {}
    for arc in arcs(cfg):
        if arc.group and arc.group not in out:
            i = arc.related
            bits = arc.group[len(i) + 1:]
            out[arc.group] = (i, dict(zip(sides(cfg, i), map(int, bits))))
    return out


def moved(cfg, related: str, side: dict) -> list[tuple[str, bool]]:
    """(output, rises with the related input) of every output the related input toggles."""
    out = []
    for o in cfg.outputs:
        f = cfg.expression(o)
        low, high = f.value(full(cfg, related, side, 0)), f.value(full(cfg, related, side, 1))
        if low != high:
            out.append((o, bool(high)))
    return out


def tag(output: str, rise: bool) -> str:
    return f"{output.lower()}{'r' if rise else 'f'}"


def lead(slew: float) -> float:
    """How long before an input's 50 % point its energy window opens."""
    return ramp(slew) / 2 + 0.2


def _waves(job, bits: dict, moves=()) -> dict:
    """Every input's wave from every input's start bit and the free inputs' moves
    (pin, t, bit, slew); a complement moves with its pin, opposite."""
    cfg = job.cfg
    out = {}
    for p in cfg.inputs:
        src, flip = (cfg.complements[p], 1) if p in cfg.complements else (p, 0)
        v = job.swing(p)
        out[p] = wave(v * bits[p], [(t, v * (b ^ flip), s) for q, t, b, s in moves if q == src])
    return out


def arc_groups(cfg) -> list[str]:
    return list(groups(cfg))


def arc_scenario(job, group: str, slew: float) -> Scenario:
    cfg = job.cfg
    i, side = groups(cfg)[group]
    events = []
    for o, rises in moved(cfg, i, side):
        events += [Event(tag(o, rises), i, True, o, rises, T_RISE, slew),
                   Event(tag(o, not rises), i, False, o, not rises, T_FALL, slew)]
    waves = _waves(job, full(cfg, i, side, 0), [(i, T_RISE, 1, slew), (i, T_FALL, 0, slew)])
    le = lead(slew)
    windows = (Window("r", T_RISE - le, T_RISE + SPAN), Window("f", T_FALL - le, T_FALL + SPAN))
    return Scenario(waves, {}, tuple(events), windows, end=T_FALL + SPAN + 0.1)


# --- no constraints, no pulse limits ------------------------------------------------------------
def constraint_kinds(cfg) -> list:
    return []


def pulse_limits(cfg) -> list:
    return []


def pulse_needs(cfg) -> list:
    return []


def pulse_args(res: dict) -> tuple:
    return ()


def period_widths(res: dict):
    return None


# --- pins, leakage ------------------------------------------------------------------------------
def park(cfg, related: str) -> dict:
    """The side state a pin's capacitance is measured in: the first in which it moves no
    output (its load on the driver alone), else the first."""
    states = logic.assignments(sides(cfg, related))
    return next((s for s in states if not moved(cfg, related, s)), states[0])


def cap_scenario(job):
    """Each free input in turn (port order), CAP_PERIOD ns each: the others move to its
    park state, then it (with its complements) rises and falls; every pin's own source
    is measured over its moves."""
    cfg = job.cfg
    s = CAP_RAMP * SLEW_FRAC
    free = cfg.free_inputs
    start = park(cfg, free[0]) | {free[0]: 0}
    bits, steps, moves = dict(start), [], []
    for n, i in enumerate(free):
        base = n * CAP_PERIOD
        for p, b in (park(cfg, i) | {i: 0}).items():
            if bits[p] != b:
                steps.append((p, base + CAP_PARK, b, s))
                bits[p] = b
        steps += [(i, base + CAP_RISE, 1, s), (i, base + CAP_FALL, 0, s)]
        for p in (i,) + tuple(d for d, q in cfg.complements.items() if q == i):
            flip = p != i
            moves += [(p, 1 ^ flip, base + CAP_RISE), (p, 0 ^ flip, base + CAP_FALL)]
    waves = _waves(job, cfg.drive(start), steps)
    end = (len(free) - 1) * CAP_PERIOD + CAP_FALL + CAP_RAMP + 1.1
    return Scenario(waves, {}, end=end), moves, s


def leak_states(cfg) -> list[dict]:
    """Every consistent input state (logic.assignments of the free inputs), with the
    outputs' values the leakage run checks."""
    out = []
    for a in logic.assignments(cfg.free_inputs):
        st = cfg.drive(a)
        out.append(st | {o: cfg.expression(o).value(st) for o in cfg.outputs})
    return out


def leak_scenario(job, state: dict) -> Scenario:
    return Scenario(_waves(job, state), {}, end=LEAK_WINDOW[1] + 0.05)


# --- the pool -------------------------------------------------------------------------------------
def after(job, res: dict, key: tuple) -> None:
    """An arc group's outputs must have moved well inside their energy windows."""
    if key[0] != "arcs":
        return
    worst = max(v for point in res["arcs"][key[1]].values() for k, v in point.items() if k[:2] in ("d_", "s_"))
    if worst > SETTLED * SPAN:
        raise CharError(f"{job.cell} {job.corner} arcs {key[1]}: an output takes {worst:.3g} ns to move, too "
                        f"long for {SPAN:g} ns energy windows")


def summary(job, res: dict) -> str:
    n = len(arcs(job.cfg))
    return f"{n} timing arcs from {len(res['arcs'])} arc groups, {len(res['leak'])} leakage states"


# --- the file ---------------------------------------------------------------------------------------
def notes(job) -> str:
    """What this cell's numbers assume, for the library's header comment."""
    cfg = job.cfg
    comp = ", ".join(f"{d} = !{p}" for d, p in cfg.complements.items())
    text = [f"{job.cell} (combinational; {', '.join(f'{o} = {cfg.expression(o).liberty()}' for o in cfg.outputs)}"
            + (f"; {comp}, moved together" if comp else "") + "): arcs from the function.  An input whose "
            "every sensitising state has one sense has one arc, measured in the first such state "
            "(side inputs counted in binary, port order, all zeros first); one whose states have both senses "
            "has a conditional arc per cube of the fewest cubes covering each sense's states (measured in "
            "the cube's first state) and a non_unate arc without `when` holding each entry's largest value.",
            f"Delays: from a DC point, the related input rises {num(T_RISE)} ns and falls {num(T_FALL)} ns in; "
            f"every output carries the table's load.",
            f"Energy: a window runs from 0.2 ns + half the related input's ramp before its 50 % point to "
            f"{num(SPAN)} ns after it, less the leakage of the state it ends in, less load * V^2 of each output "
            f"that rises in it; it belongs to the first output (port order) the edge moves.  The internal_power "
            f"without `when` of a conditional set is the mean of its cubes'.  An input's toggles that move no "
            f"output carry no internal power here.",
            f"Pin capacitance: each input alone, {num(CAP_RAMP)} ns ramps, the other inputs in the first state "
            f"in which it moves no output.  Leakage: every consistent input state."]
    return "\n".join(textwrap.fill(t, 92, initial_indent="   ", subsequent_indent="   ") for t in text)


def _worst(tables: list[dict], keys: list[str]) -> dict:
    return {pt: {k: max(t[pt][k] for t in tables) for k in keys} for pt in tables[0]}


def _power(job, res: dict, arc: Arc):
    """(rise rows, fall rows) of the output's internal power for one measured arc, or
    None when the group's energy belongs to an earlier output."""
    from plexbit.views.char import power
    cfg = job.cfg
    i, side = groups(cfg)[arc.group]
    outs = moved(cfg, i, side)
    if outs[0][0] != arc.output:
        return None
    leak, m = res["leak"], res["arcs"][arc.group]
    rises_with_input = dict(outs)[arc.output]

    def rows(window: str, input_rises: bool):
        risers = [o for o, r in outs if r == input_rises]
        charge = sum(job.swing(o) ** 2 for o in risers)
        end = full(cfg, i, side, int(input_rises))
        return [[power.window_net(m[(s, c)], window, leak, end) - c * charge for c in LOADS] for s in SLEWS]

    up, down = rows("r", True), rows("f", False)
    return (up, down) if rises_with_input else (down, up)


def cell_view(job, res: dict, area: float):
    from plexbit.views.char import lib, tables
    cfg = job.cfg
    pins = [lib.PinView(p, tables.input_attrs(job, p, res["cap"][p])) for p in cfg.inputs]
    all_arcs = arcs(cfg)
    for o in cfg.outputs:
        timing, powers = [], []
        rt, ft = tag(o, True), tag(o, False)
        for arc in (a for a in all_arcs if a.output == o):
            when = logic.cube_text(arc.when) if arc.when else None
            if arc.group is not None:
                timing.append(tables.delay_group(res["arcs"][arc.group], arc.related, "combinational",
                                                 arc.sense, rt, ft, when=when))
                pw = _power(job, res, arc)
                if pw:
                    powers.append((arc.related, pw, when))
                continue
            conditional = [a for a in all_arcs if a.output == o and a.related == arc.related and a.when]
            worst = _worst([res["arcs"][a.group] for a in conditional], [f"{x}_{t}" for x in "ds" for t in (rt, ft)])
            timing.append(tables.delay_group(worst, arc.related, "combinational", NON_UNATE, rt, ft))
            mine = [pw for rel, pw, w in powers if rel == arc.related and w]
            if mine:
                powers.append((arc.related, tuple(_mean([p[k] for p in mine]) for k in (0, 1)), None))
        groups_ = timing + [tables.power_group(rel, up, down, when=w) for rel, (up, down), w in powers]
        pins.append(lib.PinView(o, tables.output_attrs(job, o, cfg.expression(o).liberty()), groups_))
    leakage = [(lib.when([(p, st[p]) for p in cfg.inputs]), pg, v) for st, pw in res["leak"] for pg, v in pw.items()]
    return lib.CellView(job.cell, area, leakage, cfg.powers, cfg.ground, "", pins)


def _mean(tables: list) -> list:
    return [[sum(t[r][c] for t in tables) / len(tables) for c in range(len(tables[0][r]))]
            for r in range(len(tables[0]))]
