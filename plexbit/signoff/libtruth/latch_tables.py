"""Checks 2 (timing) and 3 (constraints) of a latch: table points against the latch bench.

Timing: the enable->Q/QB arcs (enable trains) and the data->Q/QB arcs (data runs with the
enable high) at both ends of each index, the mixed corners and the middle.  Constraints:
setup and hold of the data pins to the closing edge at the first and last index points.
data_bar moves with data as a pair, so its rise_constraint is data's fall_constraint and
the other way round: both are judged against the same measurement of the pair.
"""
from __future__ import annotations

from plexbit.signoff.libtruth import latch_search
from plexbit.signoff.libtruth.filecheck import CLK_VAR, D_VAR, at, g, miss
from plexbit.signoff.libtruth.gates import Finding, judge
from plexbit.signoff.libtruth.latch_check import LatchCheck
from plexbit.signoff.libtruth.latch_structure import CLOSES, data_pins
from plexbit.signoff.libtruth.structure import clean
from plexbit.signoff.libtruth.tables import judge_point, table_points


def timing(lc: LatchCheck) -> list[Finding]:
    c, out, items = lc.latch, [], []
    other = {c.q: c.qb, c.qb: c.q}
    for rel in (c.enable, c.data):
        for pin in c.outputs:
            items += [(rel, pin, *it) for it in table_points(lc.arc_tables(pin, rel),
                                                             lc.arc_group(pin, rel) is not None,
                                                             f"{rel}->{pin}", out)]
    points = sorted({(rel, t.indices[sa][a] * lc.lib.time, t.indices[1 - sa][b] * lc.lib.cap)
                     for rel, _, _, t, sa, a, b in items})
    run = {c.enable: lc.bench.enable_point, c.data: lc.bench.data_point}
    got = dict(zip(points, lc.runner.parallel([lambda p=p: run[p[0]](*p[1:]) for p in points])))
    for rel, pin, name, t, sa, a, b in items:
        slew, load = t.indices[sa][a], t.indices[1 - sa][b]
        arcs = got[(rel, slew * lc.lib.time, load * lc.lib.cap)].arcs
        out += judge_point(arcs, pin, other[pin], name, f"{rel}->{pin} {name}[{g(slew)},{g(load)}]",
                           at(t, sa, a, b) * lc.lib.time, lc.lib.time)
    return out


def constraints(lc: LatchCheck) -> list[Finding]:
    c, out, items = lc.latch, [], []
    edge = CLOSES[c.level]
    for pin in data_pins(c):
        p = lc.pins.get(pin)
        if p is None:
            continue
        for kind in ("setup", "hold"):
            grp = next((t for t in p.sub("timing") if clean(t.attr("related_pin")) == c.enable
                        and t.attr("timing_type") == f"{kind}_{edge}"), None)
            for name in ("rise_constraint", "fall_constraint"):
                if grp is None or not grp.sub(name):
                    out.append(miss(f"{pin} {kind}_{edge} {name}", "absent", "a table",
                                    "setup and hold of the data pins", "constraints"))
                    continue
                t = lc.lib.table(grp.sub(name)[0])
                da, ca = t.axis(D_VAR), t.axis(CLK_VAR)
                if da is None or ca is None or len(t.variables) != 2:
                    out.append(miss(f"{pin} {kind}_{edge} {name} template", ",".join(t.variables),
                                    f"{D_VAR},{CLK_VAR}", "cannot tell the indices apart", "constraints"))
                    continue
                n, m = len(t.indices[da]), len(t.indices[ca])
                # the pin's rise is data's rise, or data's fall for data_bar
                data_rise = (name == "rise_constraint") == (pin == c.data)
                for a, b in ((0, 0), (n - 1, m - 1)):
                    items.append((pin, kind, name, data_rise, t, da, a, b))
    points = sorted({(t.indices[da][a] * lc.lib.time, t.indices[1 - da][b] * lc.lib.time)
                     for *_, t, da, a, b in items})
    keys = [(k, r, p) for p in points for k in ("setup", "hold") for r in (True, False)]
    found = lc.runner.parallel([lambda k=k: latch_search.constraint(lc.bench, k[0], k[1], *k[2], lc.load0)
                                for k in keys])
    got = dict(zip(keys, found))
    for pin, kind, name, data_rise, t, da, a, b in items:
        ds, cs = t.indices[da][a], t.indices[1 - da][b]
        p = (ds * lc.lib.time, cs * lc.lib.time)
        what = f"{pin} {kind}_{edge} {name}[{g(ds)},{g(cs)}]"
        file_v = at(t, da, a, b) * lc.lib.time
        s = got[(kind, data_rise, p)]
        if s.value is None:
            out.append(miss(what, file_v / lc.lib.time, "none", s.why, "constraints"))
            continue
        other_kind = "hold" if kind == "setup" else "setup"
        other_name = "fall_constraint" if name == "rise_constraint" else "rise_constraint"
        cps = {f"{other_kind}_{edge} {name}": got[(other_kind, data_rise, p)].value,
               f"{kind}_{edge} {other_name}": got[(kind, not data_rise, p)].value}
        finding = judge("constraint", what, file_v, s.value, {k: v for k, v in cps.items() if v is not None},
                        lc.lib.time, "constraints")
        out += [finding] if finding else []
    return out
