"""Check 1, structure: what a file must say given the declaration, the corner in its
name and what the functional simulation showed.  Pure functions (no simulation here):
the behaviour is handed in, so tests can give any."""
from __future__ import annotations

import dataclasses
from pathlib import Path

from plexbit import tech
from plexbit.cells.declare import Flop, Latch
from plexbit.signoff.libtruth.gates import Finding, exact
from plexbit.signoff.libtruth.libreader import Group
from plexbit.signoff.libtruth.library import Library, corner_of_name, number

VOLT_TOL = 0.5e-3     # V: a voltage written with 3 decimals
TEMP_TOL = 0.05       # C


@dataclasses.dataclass(frozen=True)
class Behaviour:
    """What the functional simulation saw."""
    edge: str | None        # "rising" | "falling": the CLK edge that captures D; None: none does
    q_is_d: bool = True     # Q = D after the capturing edge (else Q = !D)
    both_ways: bool = True  # Q rises on some and falls on other capturing edges: non_unate


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    vddh: float
    temp: float


def _fix(f: Finding | None, check: str = "structure") -> list[Finding]:
    return [] if f is None else [dataclasses.replace(f, check=check)]


def _miss(what: str, file, expected, why: str) -> list[Finding]:
    return [Finding("MISS", what, file, expected, why, "structure")]


def corner_of_file(path: Path) -> tuple[Corner | None, list[Finding]]:
    """The simulation corner named by the file name, and what disagrees with tech.CORNERS."""
    nc = corner_of_name(path)
    if nc is None:
        return None, _miss("file name", Path(path).name, "<lib>_<corner>_<vdd>V_<vddh>V_<temp>C.lib",
                           "the corner is read from the file name")
    if nc.name not in tech.CORNERS:
        return None, _miss("file name corner", nc.name, "one of " + ", ".join(tech.CORNERS),
                           "not a plexbit corner (plexbit.tech.CORNERS)")
    mos, vdd, vddh, temp = tech.CORNERS[nc.name]
    out = []
    for what, got, want, tol in (("VDD", nc.vdd, vdd, VOLT_TOL), ("VDDH", nc.vddh, vddh, VOLT_TOL),
                                 ("temperature", nc.temp, temp, TEMP_TOL)):
        if abs(got - want) > tol:
            out += _miss(f"file name {what}", got, want, f"plexbit.tech.CORNERS['{nc.name}']")
    return Corner(nc.name, mos, vdd, vddh, temp), out


def _value(lib: Library, text: str | None, what: str) -> float | None:
    return None if text is None else number(text, f"{lib.path}: {what}")


def _close(what: str, got: float | None, want: float, tol: float) -> list[Finding]:
    if got is None:
        return _miss(what, "absent", want, "must equal the corner in the file name")
    if abs(got - want) > tol:
        return _miss(what, got, want, "must equal the corner in the file name")
    return []


def library_findings(lib: Library, corner: Corner, flop: Flop | Latch,
                     volts: dict[str, float] | None = None) -> list[Finding]:
    """voltage_map, operating_conditions and nom_* against the file name's corner.  `volts`:
    power pin -> V (default the flop's: its inputs' supply at VDD, its outputs' at VDDH)."""
    root, out = lib.root, []
    vmap = {a[0].strip(): a[1] for a in root.complex_all("voltage_map") if len(a) == 2}
    if volts is None:
        volts = {flop.supplies[flop.data]: corner.vdd, flop.supplies[flop.q]: corner.vddh}
    for pin, v in (*volts.items(), (flop.ground, 0.0)):
        got = _value(lib, vmap.get(pin), f"voltage_map {pin}")
        out += _close(f"voltage_map {pin}", None if got is None else got * lib.voltage, v, VOLT_TOL)
    ocs = root.sub("operating_conditions")
    default = root.attr("default_operating_conditions")
    oc = next((g for g in ocs if g.args and g.args[0] == default), ocs[0] if len(ocs) == 1 else None)
    if oc is None:
        out += _miss("operating_conditions", "absent", corner.name, "one (or the default) must be given")
    else:
        t = _value(lib, oc.attr("temperature"), "temperature")
        v = _value(lib, oc.attr("voltage"), "voltage")
        out += _close("operating_conditions temperature", t, corner.temp, TEMP_TOL)
        out += _close("operating_conditions voltage", None if v is None else v * lib.voltage,
                      corner.vdd, VOLT_TOL)
    t = _value(lib, root.attr("nom_temperature"), "nom_temperature")
    v = _value(lib, root.attr("nom_voltage"), "nom_voltage")
    out += _close("nom_temperature", t, corner.temp, TEMP_TOL)
    out += _close("nom_voltage", None if v is None else v * lib.voltage, corner.vdd, VOLT_TOL)
    return out


def clean(text: str | None) -> str | None:
    """An expression or a name as written, without quotes and blanks."""
    return None if text is None else text.replace('"', "").replace(" ", "")


def pins(cell: Group) -> dict[str, Group]:
    return {a.strip(): g for g in cell.sub("pin") for a in g.args}


def clock_timing(pin: Group, clock: str) -> list[Group]:
    return [g for g in pin.sub("timing") if clean(g.attr("related_pin")) == clock]


def supply_findings(cell: Group, flop: Flop | Latch) -> list[Finding]:
    """pg_pins, and every signal pin's direction, power and ground, from the declaration."""
    out: list[Finding] = []
    p = pins(cell)
    pg = {a.strip(): g for g in cell.sub("pg_pin") for a in g.args}
    for name in flop.powers + (flop.ground,):
        want = "primary_ground" if name == flop.ground else "primary_power"
        if name not in pg:
            out += _miss(f"pg_pin {name}", "absent", want, "every supply pin is a pg_pin")
        else:
            out += _fix(exact(f"pg_pin {name} pg_type", pg[name].attr("pg_type"), want))
    for name in flop.inputs + flop.outputs:
        if name not in p:
            out += _miss(f"pin {name}", "absent", "present", "a pin of the declaration")
            continue
        want = "input" if name in flop.inputs else "output"
        out += _fix(exact(f"pin {name} direction", p[name].attr("direction"), want))
        out += _fix(exact(f"pin {name} related_power_pin", p[name].attr("related_power_pin"),
                          flop.supplies[name], "the declaration's supply"))
        out += _fix(exact(f"pin {name} related_ground_pin", p[name].attr("related_ground_pin"),
                          flop.ground, "the declaration's ground"))
    return out


def cell_findings(cell: Group, flop: Flop, b: Behaviour) -> list[Finding]:
    out = supply_findings(cell, flop)
    p = pins(cell)
    if b.edge is None:
        return out + _miss("functional simulation", "Q does not follow D", "Q = D after a CLK edge",
                           "no clock edge captured D")
    out += _ff_findings(cell, p, flop, b)
    edge_type = f"{b.edge}_edge"
    for name in flop.outputs:
        if name not in p:
            continue
        groups = clock_timing(p[name], flop.clock)
        if not groups:
            out += _miss(f"pin {name} timing", "absent", f"related_pin {flop.clock}", "an arc from the clock")
        for g in p[name].sub("timing"):
            out += _fix(exact(f"pin {name} timing related_pin", clean(g.attr("related_pin")), flop.clock))
            out += _fix(exact(f"pin {name} timing_type", g.attr("timing_type"), edge_type,
                              f"simulation: Q changes on the {b.edge} CLK edge"))
            sense = g.attr("timing_sense")
            if b.both_ways and sense not in (None, "non_unate"):
                out += _miss(f"pin {name} timing_sense", sense, "non_unate",
                             "simulation: the output both rises and falls on the same CLK edge")
    if flop.data in p:
        kinds = {(clean(g.attr("related_pin")), g.attr("timing_type")) for g in p[flop.data].sub("timing")}
        for kind in (f"setup_{b.edge}", f"hold_{b.edge}"):
            if (flop.clock, kind) not in kinds:
                out += _miss(f"pin {flop.data} {kind}", "absent", f"related_pin {flop.clock}",
                             "the data pin's constraint arcs")
    return out


def _ff_findings(cell: Group, p: dict[str, Group], flop: Flop, b: Behaviour) -> list[Finding]:
    ffs = cell.sub("ff")
    if len(ffs) != 1 or len(ffs[0].args) != 2:
        return _miss("ff", f"{len(ffs)} ff groups", "one ff (IQ, IQN)", "a flop has one state")
    ff = ffs[0]
    iq, iqn = (a.strip() for a in ff.args)
    clocked = flop.clock if b.edge == "rising" else f"!{flop.clock}"
    out = _fix(exact("ff clocked_on", clean(ff.attr("clocked_on")), clocked, "simulation: the capturing edge"))
    out += _fix(exact("ff next_state", clean(ff.attr("next_state")), flop.data, "the data pin"))
    return out + function_findings(p, flop, iq, iqn, b.q_is_d, "simulation: Q = D after the edge")


def function_findings(p: dict[str, Group], cell: Flop | Latch, iq: str, iqn: str, q_is_d: bool,
                      why: str) -> list[Finding]:
    """The outputs' functions against the state (iq, iqn) the simulation says Q holds;
    the two exchanged is SWAPPED."""
    same = (iq, {iq, f"!{iqn}", f"{iqn}'"})        # Q's function when Q = D: (as named, all spellings)
    other = (iqn, {iqn, f"!{iq}", f"{iq}'"})
    want = {cell.q: same if q_is_d else other, cell.qb: other if q_is_d else same}
    got = {n: clean(p[n].attr("function")) for n in cell.outputs if n in p}
    if len(got) == 2 and got[cell.q] in want[cell.qb][1] and got[cell.qb] in want[cell.q][1]:
        return [Finding("SWAPPED", f"pins {cell.q}/{cell.qb} function", got[cell.q],
                        want[cell.q][0], f"{why}; {cell.q} carries {cell.qb}'s function", "structure")]
    out: list[Finding] = []
    for n, f in got.items():
        if f not in want[n][1]:
            out += _miss(f"pin {n} function", f, want[n][0], why)
    return out
