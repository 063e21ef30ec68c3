"""Checks 4-7 of a latch: capacitance, leakage, internal power and the enable's
min_pulse_width_high, against the latch bench.

Energy convention (internal power): a window's energy is what the supplies deliver in it
less the parked leakage of the state it ends in times its length (the signal sources'
own energy is pin capacitance, not internal power).  Enable windows tile the pulse
train: a rise window from ENERGY_LEAD + half the ramp before the rise's 50 % point to as
long before the fall, a fall window from there to as long before the next rise.
Enable rise/fall_power: windows of pulses that write nothing (mean of Q = 1 and Q = 0).
Q related the enable: the rise window of the pulse that makes Q rise (fall), less the
enable's rise_power, less load x V^2 (the output that rises).  Q related data (the
enable high): ENERGY_LEAD + half the data ramp before data's 50 % point to DATA_WINDOW
after it, less load x V^2 of the output that rises; rise_power for data rising.
"""
from __future__ import annotations

from plexbit.cells.declare import Latch
from plexbit.signoff.libtruth import latch_search
from plexbit.signoff.libtruth.filecheck import LOAD_VAR, POWER_SLEW_VAR, at, g, miss
from plexbit.signoff.libtruth.gates import Finding, judge
from plexbit.signoff.libtruth.latch_bench import Q_FALL, Q_RISE, STAYS, TRAIN
from plexbit.signoff.libtruth.latch_check import LatchCheck
from plexbit.signoff.libtruth.power import judge_pin_capacitance
from plexbit.signoff.libtruth.structure import clean

def when_state(latch: Latch, when: str | None) -> tuple[int, int, int] | None:
    """(enable, data, Q) of a `when` conjunction (!X or X' negate; & or * join) naming the
    enable, data and Q (data_bar, QB, if named, must be their complements and may stand
    for them); None for anything else."""
    if not when:
        return None
    names = {latch.enable: "en", latch.data: "d", latch.q: "q", latch.qb: "qb"}
    if latch.data_bar:
        names[latch.data_bar] = "db"
    vals: dict[str, int] = {}
    for lit in clean(when).replace("*", "&").split("&"):
        neg = lit.startswith("!") or lit.endswith("'")
        key = names.get(lit.strip("!'"))
        if key is None or vals.get(key, int(not neg)) != int(not neg):
            return None
        vals[key] = int(not neg)
    for bar, plain in (("db", "d"), ("qb", "q")):
        if bar in vals and vals.setdefault(plain, 1 - vals[bar]) != 1 - vals[bar]:
            return None
    if not all(k in vals for k in ("en", "d", "q")):
        return None
    return vals["en"], vals["d"], vals["q"]


def parked_states() -> list[tuple[int, int, int]]:
    """The (enable, data, Q) states a latch open while the enable is high can rest in."""
    return [(en, d, q) for en in (0, 1) for d in (0, 1) for q in (0, 1) if en == 0 or d == q]


def capacitance(lc: LatchCheck) -> list[Finding]:
    cap, out = lc.bench.capacitance(), []
    for pin in lc.latch.inputs:
        if pin in lc.pins and (pin, "rise") in cap:
            out += judge_pin_capacitance(pin, lc.pins[pin], cap[(pin, "rise")], cap[(pin, "fall")], lc.lib.cap)
    return out


def leakage(lc: LatchCheck) -> list[Finding]:
    c, out = lc.latch, []
    used = {c.supplies[s] for s in c.signals}       # others: structure says none may be given
    states = parked_states()
    got = dict(zip(states, lc.runner.parallel([lambda s=s: lc.bench.leakage(*s) for s in states])))
    seen = set()
    for e in lc.cell.sub("leakage_power"):
        when, pg, value = e.attr("when"), e.attr("related_pg_pin"), e.attr("value")
        what = f"leakage_power[{clean(when)},{pg}]"
        st = when_state(c, when)
        if pg is not None and pg not in used:
            continue
        if value is None or pg is None:
            out.append(miss(what, value or "absent", f"value and related_pg_pin in {sorted(used)}",
                            "a leakage entry per state", "leakage"))
        elif st not in got or got[st] is None:
            out.append(miss(what, float(value), "state not reached", "when must name a parked "
                            f"({c.enable}, {c.data}, {c.q}) state", "leakage"))
        else:
            seen.add((st, pg))
            finding = judge("leakage", what, float(value) * lc.lib.leakage, got[st][pg],
                            unit=lc.lib.leakage, check="leakage")
            out += [finding] if finding else []
    for st in states:
        for pg in sorted(used):
            if (st, pg) not in seen:
                out.append(miss(f"leakage_power[{c.enable}={st[0]},{c.data}={st[1]},{c.q}={st[2]},{pg}]",
                                "absent", "an entry", "every parked state", "leakage"))
    if None not in got.values():
        mean = sum(sum(got[s][pg] for pg in used) for s in states) / len(states)
        v = lc.cell.attr("cell_leakage_power")
        if v is None:
            out.append(miss("cell_leakage_power", "absent", mean / lc.lib.leakage, "the states' mean", "leakage"))
        else:
            finding = judge("leakage", "cell_leakage_power", float(v) * lc.lib.leakage, mean,
                            unit=lc.lib.leakage, check="leakage")
            out += [finding] if finding else []
    return out


def energies(lc: LatchCheck, slew: float, load: float, data_slew: float | None = None) -> dict | None:
    """en_rise, en_fall, q_rise, q_fall (enable arc) and, given data_slew, d_rise, d_fall
    (Q's data arc) in J by the energy convention; None without a leakage figure."""
    b, v = lc.bench, lc.bench.v
    states = [(1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 1)]
    calls = [lambda s=s: b.leakage(*s) for s in states] + [lambda: b.enable_point(slew, load)]
    if data_slew is not None:
        calls.append(lambda: b.data_point(data_slew, load))
    found = lc.runner.parallel(calls)
    leaks, ep = found[:4], found[4]
    if any(x is None for x in leaks):
        return None
    leak = {s: sum(x.values()) for s, x in zip(states, leaks)}
    net = lambda e, state: e[0] - leak[state] * e[1]  # noqa: E731
    stay = lambda k, en: (en, TRAIN[k], TRAIN[k])  # noqa: E731
    en_rise = sum(net(ep.rise_energy[k], stay(k, 1)) for k in STAYS) / len(STAYS)
    en_fall = sum(net(ep.fall_energy[k], stay(k, 0)) for k in STAYS) / len(STAYS)
    charge = load * v ** 2          # the output that rises draws load x V^2
    out = {"en_rise": en_rise, "en_fall": en_fall,
           "q_rise": net(ep.rise_energy[Q_RISE], stay(Q_RISE, 1)) - en_rise - charge,
           "q_fall": net(ep.rise_energy[Q_FALL], stay(Q_FALL, 1)) - en_rise - charge}
    if data_slew is not None:
        dp = found[5]
        out["d_rise"] = net(dp.energy[True], (1, 1, 1)) - charge
        out["d_fall"] = net(dp.energy[False], (1, 0, 0)) - charge
    return out


def internal_power(lc: LatchCheck) -> list[Finding]:
    c, out, todo = lc.latch, [], []   # todo: (what, file J, rel, slew, load, key, counterpart key)
    qb = lc.pins.get(c.qb)
    if qb is not None and qb.sub("internal_power"):
        out.append(miss(f"{c.qb} internal_power", "present", "none", f"the energy sits on {c.q} alone",
                        "internal_power"))
    q_load = lc.load0
    for pin, rel, prefix in ((c.q, c.enable, "q_"), (c.q, c.data, "d_"), (c.enable, None, "en_")):
        p = lc.pins.get(pin)
        groups = [x for x in (p.sub("internal_power") if p else []) if clean(x.attr("related_pin")) == rel]
        label = f"{rel}->{pin}" if rel else pin
        if not groups:
            out.append(miss(f"{label} internal_power", "absent", "present", "the arc's energy", "internal_power"))
            continue
        for name in ("rise_power", "fall_power"):
            if not groups[0].sub(name):
                out.append(miss(f"{label} {name}", "absent", "a table", "internal_power", "internal_power"))
                continue
            t = lc.lib.table(groups[0].sub(name)[0])
            sa, la = t.axis(POWER_SLEW_VAR), t.axis(LOAD_VAR)
            if sa is None or (rel and la is None):
                out.append(miss(f"{label} {name} template", ",".join(t.variables), POWER_SLEW_VAR,
                                "cannot tell the indices apart", "internal_power"))
                continue
            a = len(t.indices[sa]) // 2
            slew = t.indices[sa][a] * lc.lib.time
            key, counter = prefix + name[:4], prefix + ("fall" if name[0] == "r" else "rise")
            if rel:
                b = len(t.indices[la]) // 2
                load = t.indices[la][b] * lc.lib.cap
                q_load = load if rel == c.enable else q_load
                todo.append((f"{label} {name}[{g(slew / lc.lib.time)},{g(load / lc.lib.cap)}]",
                             at(t, sa, a, b), rel, slew, load, key, counter))
            else:
                todo.append((f"{label} {name}[{g(slew / lc.lib.time)}]", t.values[a][0], rel, slew, None,
                             key, counter))
    # the enable's table has no load: its point takes Q's middle load (Q does not move)
    points = sorted({(s, q_load if ld is None else ld, rel == c.data) for _, _, rel, s, ld, _, _ in todo})
    got = dict(zip(points, lc.runner.parallel(
        [lambda p=p: energies(lc, p[0], p[1], p[0] if p[2] else None) for p in points])))
    for what, file_v, rel, slew, load, key, counter in todo:
        e = got[(slew, q_load if load is None else load, rel == c.data)]
        if e is None:
            out.append(miss(what, file_v, "no leakage figure", "state not reached", "internal_power"))
            continue
        finding = judge("power", what, file_v * lc.lib.energy, e[key], {counter.replace("_", " "): e[counter]},
                        lc.lib.energy, "internal_power")
        out += [finding] if finding else []
    return out


def pulse_width(lc: LatchCheck) -> list[Finding]:
    """min_pulse_width_high of the enable at its slowest tabulated transition and the
    lightest load (latch_search.min_pulse_high)."""
    c, unit = lc.latch, lc.lib.time
    s = latch_search.min_pulse_high(lc.bench, lc.slowest_enable(), lc.load0)
    v, what = lc.attr(c.enable, "min_pulse_width_high"), f"{c.enable} min_pulse_width_high"
    if v is None:
        return [miss(what, "absent", "none" if s.value is None else s.value / unit, "no min_pulse_width",
                     "pulse_width")]
    if s.value is None:
        return [miss(what, v / unit, "none", s.why, "pulse_width")]
    finding = judge("pulse", what, v, s.value, unit=unit, check="pulse_width")
    return [finding] if finding else []
