"""Checks 4 (capacitance), 5 (leakage) and 6 (internal power) against the bench."""
from __future__ import annotations

from plexbit.cells.declare import Flop
from plexbit.signoff.libtruth.filecheck import LOAD_VAR, POWER_SLEW_VAR, FileCheck, at, g, miss
from plexbit.signoff.libtruth.gates import Finding, judge
from plexbit.signoff.libtruth.libreader import Group
from plexbit.signoff.libtruth.structure import clean


def when_state(flop: Flop, when: str | None) -> tuple[int, int, int] | None:
    """(CLK, D, Q) of a `when` conjunction (!X or X' negate; & or * join) that names all
    three (QB, if named, must be !Q and may stand for it); None for anything else."""
    if not when:
        return None
    vals: dict[str, int] = {}
    for lit in clean(when).replace("*", "&").split("&"):
        neg = lit.startswith("!") or lit.endswith("'")
        name = lit.strip("!'")
        if name not in (flop.clock, flop.data, flop.q, flop.qb) or vals.get(name, int(not neg)) != int(not neg):
            return None
        vals[name] = int(not neg)
    if flop.qb in vals:
        q = 1 - vals[flop.qb]
        if vals.setdefault(flop.q, q) != q:
            return None
    if not all(k in vals for k in (flop.clock, flop.data, flop.q)):
        return None
    return vals[flop.clock], vals[flop.data], vals[flop.q]


def judge_pin_capacitance(pin: str, group: Group, rise: float, fall: float, unit: float) -> list[Finding]:
    """An input pin's capacitance, rise_ and fall_capacitance against the measured rise
    and fall charge (F); capacitance is their mean."""
    out = []
    for attr, m in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise), ("fall_capacitance", fall)):
        v = group.attr(attr)
        if v is None:
            out.append(miss(f"{pin} {attr}", "absent", m / unit, "an input pin's load", "capacitance"))
            continue
        finding = judge("capacitance", f"{pin} {attr}", float(v) * unit, m, unit=unit, check="capacitance")
        out += [finding] if finding else []
    return out


def capacitance(fc: FileCheck) -> list[Finding]:
    cap, out = fc.bench.capacitance(), []
    for pin in fc.flop.inputs:
        if pin in fc.pins:
            out += judge_pin_capacitance(pin, fc.pins[pin], cap[(pin, "rise")], cap[(pin, "fall")], fc.lib.cap)
    return out


def leakage(fc: FileCheck) -> list[Finding]:
    entries = [(e.attr("when"), e.attr("related_pg_pin"), e.attr("value")) for e in fc.cell.sub("leakage_power")]
    states = sorted({s for s in (when_state(fc.flop, e[0]) for e in entries) if s is not None})
    got = dict(zip(states, fc.runner.parallel([lambda s=s: fc.bench.leakage(*s) for s in states])))
    out = []
    for when, pg, value in entries:
        what = f"leakage_power[{clean(when)},{pg}]"
        st = when_state(fc.flop, when)
        if value is None or pg not in fc.flop.powers:
            out.append(miss(what, value or "absent", f"value and related_pg_pin in {fc.flop.powers}",
                            "a leakage entry per supply", "leakage"))
        elif st is None or got[st] is None:
            out.append(miss(what, float(value), "state not reached", "when must name a reachable "
                            f"({fc.flop.clock}, {fc.flop.data}, {fc.flop.q}) state", "leakage"))
        else:
            finding = judge("leakage", what, float(value) * fc.lib.leakage, got[st][pg],
                            unit=fc.lib.leakage, check="leakage")
            out += [finding] if finding else []
    return out


def power_groups(fc: FileCheck, pin: str) -> list[Group]:
    p = fc.pins.get(pin)
    return [] if p is None else p.sub("internal_power")


def internal_power(fc: FileCheck) -> list[Finding]:
    f, out = fc.flop, []
    if power_groups(fc, f.qb):
        out.append(miss(f"{f.qb} internal_power", "present", "none",
                        f"the clock event's energy sits on {f.q} alone", "internal_power"))
    todo = []      # (what, file J, slew, load, key, counterpart key)
    q_load = fc.load0
    for pin, related in ((f.q, f.clock), (f.clock, None)):
        groups = [p for p in power_groups(fc, pin) if clean(p.attr("related_pin")) == related]
        if not groups:
            out.append(miss(f"{pin} internal_power", "absent", "present", "the clock arc's energy",
                            "internal_power"))
            continue
        for name in ("rise_power", "fall_power"):
            if not groups[0].sub(name):
                out.append(miss(f"{pin} {name}", "absent", "a table", "internal_power", "internal_power"))
                continue
            t = fc.lib.table(groups[0].sub(name)[0])
            sa, la = t.axis(POWER_SLEW_VAR), t.axis(LOAD_VAR)
            if sa is None or (pin == f.q and la is None):
                out.append(miss(f"{pin} {name} template", ",".join(t.variables), POWER_SLEW_VAR,
                                "cannot tell the indices apart", "internal_power"))
                continue
            a = len(t.indices[sa]) // 2
            slew = t.indices[sa][a]
            if pin == f.q:
                b = len(t.indices[la]) // 2
                load = t.indices[la][b]
                q_load = load * fc.lib.cap
                todo.append((f"{pin} {name}[{g(slew)},{g(load)}]", at(t, sa, a, b), slew * fc.lib.time,
                             load * fc.lib.cap, "q_" + name[:4], "q_" + ("fall" if name[0] == "r" else "rise")))
            else:
                todo.append((f"{pin} {name}[{g(slew)}]", t.values[a][0], slew * fc.lib.time, None,
                             "clk_" + name[:4], "clk_" + ("fall" if name[0] == "r" else "rise")))
    # the clock pin's table has no load: its point takes Q's middle load (Q does not move)
    points = sorted({(s, q_load if ld is None else ld) for _, _, s, ld, _, _ in todo})
    got = dict(zip(points, fc.runner.parallel([lambda p=p: fc.power_bench.energies(*p) for p in points])))
    for what, file_v, slew, load, key, counter in todo:
        e = got[(slew, q_load if load is None else load)]
        if e is None:
            out.append(miss(what, file_v, "no leakage figure", "state not reached", "internal_power"))
            continue
        finding = judge("power", what, file_v * fc.lib.energy, e[key], {counter.replace("_", " "): e[counter]},
                        fc.lib.energy, "internal_power")
        out += [finding] if finding else []
    return out

