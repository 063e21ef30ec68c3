"""Checks 2 (timing) and 3 (constraints): table points against the bench."""
from __future__ import annotations

from plexbit.signoff.libtruth import search
from plexbit.signoff.libtruth.filecheck import (
    CLK_VAR, D_VAR, LOAD_VAR, SLEW_VAR, TIMING_TABLES, FileCheck, at, corner_points, g, miss)
from plexbit.signoff.libtruth.gates import Finding, judge
from plexbit.signoff.libtruth.structure import clean


def table_points(tables: dict, has_arc: bool, label: str, out: list[Finding]) -> list[tuple]:
    """(name, table, slew axis, a, b) of every point to measure in one arc's delay and
    transition tables (both index ends, the mixed corners, the middle); a missing table
    or an unreadable template goes to `out` as a MISS.  `label` names the arc."""
    items = []
    for name in TIMING_TABLES:
        t = tables.get(name)
        if t is None:
            if has_arc:
                out.append(miss(f"{label} {name}", "absent", "a table", "every arc has it", "timing"))
            continue
        sa, la = t.axis(SLEW_VAR), t.axis(LOAD_VAR)
        if sa is None or la is None or len(t.variables) != 2:
            out.append(miss(f"{label} {name} template", ",".join(t.variables),
                            f"{SLEW_VAR},{LOAD_VAR}", "cannot tell the indices apart", "timing"))
            continue
        items += [(name, t, sa, a, b) for a, b in corner_points(len(t.indices[sa]), len(t.indices[la]))]
    return items


def judge_point(arcs: dict, pin: str, other: str, name: str, what: str, file_v: float,
                time_unit: float) -> list[Finding]:
    """One table value against the measured arc (arcs: (pin, rise|fall) -> arc), with the
    counterparts a swap would show (the other edge, the other output)."""
    kind, way, counter = TIMING_TABLES[name]

    def measure(p, w):
        arc = arcs.get((p, w))
        return None if arc is None else (arc.delay if kind == "delay" else arc.transition)
    m = measure(pin, way)
    if m is None:
        return [miss(what, file_v / time_unit, "no output transition", "simulation", "timing")]
    cps = {counter: measure(pin, "fall" if way == "rise" else "rise"),
           f"{other} {name}": measure(other, way)}
    finding = judge(kind, what, file_v, m, {k: v for k, v in cps.items() if v is not None},
                    time_unit, "timing")
    return [finding] if finding else []


def timing(fc: FileCheck) -> list[Finding]:
    f, out, items = fc.flop, [], []
    other = {f.q: f.qb, f.qb: f.q}
    for pin in f.outputs:
        items += [(pin, *it) for it in table_points(fc.arc_tables(pin), fc.arc_group(pin) is not None, pin, out)]
    points = sorted({(t.indices[sa][a] * fc.lib.time, t.indices[1 - sa][b] * fc.lib.cap)
                     for _, _, t, sa, a, b in items})
    got = dict(zip(points, fc.runner.parallel([lambda p=p: fc.bench.timing(*p) for p in points])))
    for pin, name, t, sa, a, b in items:
        slew, load = t.indices[sa][a], t.indices[1 - sa][b]
        tp = got[(slew * fc.lib.time, load * fc.lib.cap)]
        out += judge_point(tp.arcs, pin, other[pin], name, f"{pin} {name}[{g(slew)},{g(load)}]",
                           at(t, sa, a, b) * fc.lib.time, fc.lib.time)
    return out


def constraints(fc: FileCheck) -> list[Finding]:
    f, out, items = fc.flop, [], []
    d = fc.pins.get(f.data)
    if d is None:
        return out
    for kind in ("setup", "hold"):
        grp = next((t for t in d.sub("timing") if clean(t.attr("related_pin")) == f.clock
                    and t.attr("timing_type") == f"{kind}_rising"), None)
        for name in ("rise_constraint", "fall_constraint"):
            if grp is None or not grp.sub(name):
                out.append(miss(f"{f.data} {kind}_rising {name}", "absent", "a table",
                                "setup and hold of the data pin", "constraints"))
                continue
            t = fc.lib.table(grp.sub(name)[0])
            da, ca = t.axis(D_VAR), t.axis(CLK_VAR)
            if da is None or ca is None or len(t.variables) != 2:
                out.append(miss(f"{f.data} {kind}_rising {name} template", ",".join(t.variables),
                                f"{D_VAR},{CLK_VAR}", "cannot tell the indices apart", "constraints"))
                continue
            n, m = len(t.indices[da]), len(t.indices[ca])
            for a, b in ((0, 0), (n - 1, m - 1)):
                items.append((kind, name == "rise_constraint", t, da, a, b))
    points = sorted({(t.indices[da][a] * fc.lib.time, t.indices[1 - da][b] * fc.lib.time)
                     for _, _, t, da, a, b in items})
    # every (setup|hold, rise|fall) at every point: each is the others' counterpart
    keys = [(k, r, p) for p in points for k in ("setup", "hold") for r in (True, False)]
    found = fc.runner.parallel([lambda k=k: search.constraint(fc.bench, k[0], k[1], *k[2], fc.load0)
                                for k in keys])
    got = dict(zip(keys, found))
    for kind, rise, t, da, a, b in items:
        ds, cs = t.indices[da][a], t.indices[1 - da][b]
        p = (ds * fc.lib.time, cs * fc.lib.time)
        name = "rise_constraint" if rise else "fall_constraint"
        what = f"{f.data} {kind}_rising {name}[{g(ds)},{g(cs)}]"
        file_v = at(t, da, a, b) * fc.lib.time
        s = got[(kind, rise, p)]
        if s.value is None:
            out.append(miss(what, file_v / fc.lib.time, "none", s.why, "constraints"))
            continue
        other_kind = "hold" if kind == "setup" else "setup"
        cps = {f"{other_kind}_rising {name}": got[(other_kind, rise, p)].value,
               f"{kind}_rising {'fall' if rise else 'rise'}_constraint": got[(kind, not rise, p)].value}
        finding = judge("constraint", what, file_v, s.value, {k: v for k, v in cps.items() if v is not None},
                        fc.lib.time, "constraints")
        out += [finding] if finding else []
    return out

