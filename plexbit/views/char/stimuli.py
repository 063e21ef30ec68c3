"""Decks of the characteriser: copies of the cell, their sources, their start state and
the .meas statements, written in the absolute time of a scenario.

A deck holds one or more copies ("instances") of the cell.  Copy k has its own supplies
(so that each copy's energy is its own), its own input sources and output loads; its
nets are <pin>_<k> and its internal nodes xc<k>.<node>.  Each copy starts from a DC
point with some of its nodes held (.ic, released at t = 0): a kind's holds for a stored
state, or every node of a snapshot taken in another deck (`Snapshot`), which restarts
the copy where that deck was.  A deck may start at a scenario time t0 > 0 (its own time
0): every source and measurement is written in scenario time and shifted here, so a
measurement reads the same whether its deck starts at 0 or at a snapshot.

Numerics are named per use (`Numerics`): the step limit and tolerances of a deck are
those of what it measures.
"""
from __future__ import annotations

import dataclasses
import re

from plexbit.sim import spice
from plexbit.views.liberty_io import CharError  # noqa: F401  (one error class for reader and characteriser)

SLEW_FRAC = 0.6                 # 20-80 % of a linear ramp


def need(m: dict, keys: list[str], what: str) -> None:
    """Every named measurement is there (a failed .meas is absent), or a one-line error."""
    miss = [k for k in keys if k not in m]
    if miss:
        raise CharError(f"{what}: measurement(s) {', '.join(miss)} failed (no output transition?)")


def ramp(slew: float) -> float:
    """Length (ns) of the linear ramp whose 20-80 % transition is `slew`."""
    return slew / SLEW_FRAC


@dataclasses.dataclass(frozen=True)
class Wave:
    """An input: its value at t = 0 and its moves (50 % time ns, new value V, 20-80 % slew ns)."""
    v0: float
    moves: tuple = ()

    def at(self, t: float) -> float:
        """The value at scenario time t (ns)."""
        v = self.v0
        for t50, vn, slew in self.moves:
            r = ramp(slew)
            if t >= t50 + r / 2:
                v = vn
            elif t > t50 - r / 2:
                return v + (vn - v) * (t - (t50 - r / 2)) / r
            else:
                break
        return v

    def points(self, t0: float = 0.0) -> list[tuple[float, float]]:
        """PWL corners (deck time ns, V) of the wave in a deck that starts at scenario time t0."""
        pts = [(0.0, self.at(t0))]
        v = self.v0
        for t50, vn, slew in self.moves:
            r = ramp(slew)
            a, b = t50 - r / 2, t50 + r / 2
            if b > t0:
                if a > t0:
                    pts.append((a - t0, v))
                pts.append((b - t0, vn))
            v = vn
        return pts

    def pwl(self, t0: float = 0.0, always: bool = False) -> str:
        """Source text: a DC value when the wave stays put (unless `always`), else PWL."""
        pts = self.points(t0)
        if len(pts) == 1 and not always:
            return f"{pts[0][1]:.6g}"
        return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"

    def vector(self, t0: float = 0.0) -> str:
        """The PWL corners as an ngspice vector, for `alter @V[pwl] = [...]`."""
        pts = self.points(t0)
        if len(pts) == 1:
            pts.append((1e6, pts[0][1]))
        return "[ " + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + " ]"


def wave(v0: float, moves=()) -> Wave:
    return Wave(v0, tuple(sorted(moves)))


@dataclasses.dataclass(frozen=True)
class Snapshot:
    """Every node of one copy at scenario time `t` (ns): internal nodes by their netlist
    name, output pins by pin name; what a restarted copy holds at its DC point."""
    t: float
    nodes: dict


@dataclasses.dataclass(frozen=True)
class Inst:
    """One copy of the cell: its input waves (pin -> Wave), the load on each output (pF),
    and what its DC point holds: internal nodes (netlist names) and pins (upper-case
    names) -> V, or a Snapshot."""
    waves: dict
    load: float
    holds: object = None          # dict | Snapshot | None


@dataclasses.dataclass(frozen=True)
class Numerics:
    """The transient's settings: print step, step limit (ns), reltol, trtol (None: ngspice's),
    gmin (None: the job's)."""
    tstep: float
    tmax: float
    reltol: float | None = None
    trtol: float | None = None
    gmin: float | None = None     # None: the job's

    def options(self, gmin: float, defaults: bool = False) -> str:
        """The .option settings (defaults: ngspice's own values where this leaves one
        unset, so that a session's `option` command puts them back)."""
        opts = [("gmin", gmin if self.gmin is None else self.gmin), ("reltol", self.reltol), ("trtol", self.trtol)]
        if defaults:
            opts = [(k, v if v is not None else NGSPICE_DEFAULTS[k]) for k, v in opts]
        return " ".join(f"{k}={v:g}" for k, v in opts if v is not None)

    def tran(self, tstop: float) -> str:
        return f"tran {self.tstep:g}n {tstop:.6g}n 0 {self.tmax:g}n"


def node(pin: str, k: int) -> str:
    """The deck net of copy k's pin."""
    return f"{pin.lower()}_{k}"


def inner(name: str, k: int) -> str:
    """The deck name of copy k's internal node."""
    return f"xc{k}.{name.lower()}"


NGSPICE_DEFAULTS = {"reltol": 1e-3, "trtol": 7.0}
_DIR = {True: "RISE", False: "FALL"}


class Deck:
    """One deck: the cell's copies and measurements, in scenario time from t0 on.

    job: the characterisation job (cell declaration, corner, netlist, port order,
    internal node names, model lines, gmin)."""

    def __init__(self, job, insts: list[Inst], t0: float = 0.0, pwl: bool = False):
        self.job = job
        self.pwl = pwl                # every input a PWL source (a session alters them)
        self.insts = list(insts)
        self.t0 = t0
        self.meas: list[str] = []
        for inst in self.insts:
            if isinstance(inst.holds, Snapshot) and abs(inst.holds.t - t0) > 1e-9:
                raise CharError(f"a copy restarts from a snapshot at {inst.holds.t:g} ns in a deck "
                                f"that starts at {t0:g} ns")

    # --- time ---
    def at(self, t: float) -> str:
        """Scenario time t (ns) in deck time, as ngspice text."""
        if t < self.t0 - 1e-9:
            raise CharError(f"a measurement at {t:g} ns lies before the deck's start ({self.t0:g} ns)")
        return f"{t - self.t0:.6g}n"

    # --- measurements (scenario time; names lower-case in the results) ---
    def delay(self, tag: str, a: str, a_rise: bool, va: float, b: str, b_rise: bool, vb: float,
              after: float) -> None:
        """50 % of net a (swing va) to 50 % of net b (swing vb), both counted from `after`."""
        td = self.at(max(after, self.t0))
        self.meas.append(f"meas tran d_{tag} TRIG v({a}) VAL={va / 2:g} TD={td} {_DIR[a_rise]}=1 "
                         f"TARG v({b}) VAL={vb / 2:g} TD={td} {_DIR[b_rise]}=1")

    def slew(self, tag: str, out: str, rise: bool, v: float, after: float) -> None:
        """20-80 % (rise) or 80-20 % (fall) of net out, counted from `after`."""
        lo, hi = 0.2 * v, 0.8 * v
        a, b = (lo, hi) if rise else (hi, lo)
        td = self.at(max(after, self.t0))
        self.meas.append(f"meas tran s_{tag} TRIG v({out}) VAL={a:g} TD={td} {_DIR[rise]}=1 "
                         f"TARG v({out}) VAL={b:g} TD={td} {_DIR[rise]}=1")

    def charge(self, tag: str, source: str, t1: float, t2: float) -> None:
        """Charge (C) through voltage source `source` from t1 to t2 (positive into its + node)."""
        self.meas.append(f"meas tran q_{tag} INTEG i({source}) FROM={self.at(t1)} TO={self.at(t2)}")

    def energy_meas(self, k: int, tag: str, t1: float, t2: float) -> None:
        """The charge every supply of copy k delivers from t1 to t2 (read by `energy`)."""
        for p in self.job.cfg.powers:
            self.charge(f"{tag}_{p.lower()}_{k}", self.supply(k, p), t1, t2)

    def energy(self, m: dict, k: int, tag: str, what: str) -> float:
        """pJ copy k's supplies delivered in window `tag` (a supply delivering energy draws
        current out of its + node: the charge reads negative)."""
        keys = {p: f"q_{tag}_{p.lower()}_{k}" for p in self.job.cfg.powers}
        need(m, list(keys.values()), what)
        return -sum(m[key] * self.job.volts[p] for p, key in keys.items()) * 1e12

    def window_meas(self, k: int, windows) -> None:
        for w in windows:
            self.energy_meas(k, w.tag, w.t1, w.t2)

    def window_energies(self, m: dict, k: int, windows, what: str) -> dict:
        """{e_<window> pJ, w_<window> ns} of copy k."""
        out = {}
        for w in windows:
            out |= {f"e_{w.tag}": self.energy(m, k, w.tag, what), f"w_{w.tag}": w.length}
        return out

    def average(self, tag: str, source: str, t1: float, t2: float) -> None:
        self.meas.append(f"meas tran i_{tag} AVG i({source}) FROM={self.at(t1)} TO={self.at(t2)}")

    def find(self, tag: str, expr: str, t: float) -> None:
        self.meas.append(f"meas tran {tag} FIND {expr} AT={self.at(t)}")

    def when(self, tag: str, net: str, v: float, after: float) -> None:
        """The first crossing of v by net after `after` (or the deck's start)."""
        self.meas.append(f"meas tran {tag} WHEN v({net})={v:g} TD={self.at(max(after, self.t0))} CROSS=1")

    def snapshot(self, k: int, t: float) -> list[str]:
        """Ask for copy k's nodes at scenario time t (read back with `snapshot_from`)."""
        tags = []
        for n in self.job.nodes:
            tag = f"sn{k}_{_t(t)}_{_safe(n)}"
            self.find(tag, f"v({inner(n, k)})", t)
            tags.append(tag)
        for p in self.job.cfg.outputs:
            tag = f"sn{k}_{_t(t)}_{_safe(p)}"
            self.find(tag, f"v({node(p, k)})", t)
        return tags

    def snapshot_from(self, m: dict, k: int, t: float) -> Snapshot:
        vals = {}
        for n in self.job.nodes + tuple(self.job.cfg.outputs):
            tag = f"sn{k}_{_t(t)}_{_safe(n)}"
            if tag not in m:
                raise CharError(f"{self.job.cell} {self.job.corner}: snapshot of copy {k} at {t:g} ns "
                                f"lacks node {n}")
            vals[n] = m[tag]
        return Snapshot(t, vals)

    # --- text ---
    def supply(self, k: int, power: str) -> str:
        """Copy k's voltage source for a power pin (its current: what that supply delivers)."""
        return f"V{power}_{k}"

    def source(self, k: int, pin: str) -> str:
        return f"V{pin}_{k}"

    def body(self, numerics: Numerics) -> str:
        """The deck without its .tran and measurements (a session's circuit)."""
        job, cfg = self.job, self.job.cfg
        c = job.c
        v = job.volts
        opts = f"method=gear {numerics.options(job.gmin)}"
        lines = [f"* plexbit charlib {job.cell} {job.corner}", job.models.rstrip(), f".include {job.netlist}",
                 f".temp {c.temp:g}", f".option {opts}"]
        ic: dict[str, float] = {}
        for k, inst in enumerate(self.insts):
            lines += [f"{self.supply(k, p)} {node(p, k)} 0 {v[p]:g}" for p in cfg.powers]
            nets = [("0" if p == cfg.ground else node(p, k)) for p in job.order]
            lines.append(f"XC{k} {' '.join(nets)} {job.cell}")
            lines += [f"C{p}_{k} {node(p, k)} 0 {inst.load:g}p" for p in cfg.outputs]
            for p in cfg.inputs:
                if p not in inst.waves:
                    raise CharError(f"{job.cell}: copy {k} has no wave on input {p}")
                lines.append(f"{self.source(k, p)} {node(p, k)} 0 {inst.waves[p].pwl(self.t0, self.pwl)}")
            holds = inst.holds.nodes if isinstance(inst.holds, Snapshot) else (inst.holds or {})
            for name, value in holds.items():
                ic[node(name, k) if name in cfg.pins else inner(name, k)] = value
        if ic:
            lines.append(".ic " + " ".join(f"v({n})={x:.9g}" for n, x in ic.items()))
        return "\n".join(lines) + "\n"

    def text(self, numerics: Numerics, tstop: float) -> str:
        """The whole batch deck, run to scenario time tstop."""
        return (self.body(numerics) + "".join(f".{m}\n" for m in self.meas)
                + f".{numerics.tran(tstop - self.t0)}\n.end\n")


def _t(t: float) -> str:
    return f"{t:.4f}".replace(".", "p").replace("-", "m")


def _safe(n: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", n).lower()


def circuit_nodes(text: str, cell: str, ports: tuple[str, ...]) -> tuple[str, ...]:
    """The internal nets of .SUBCKT cell in ngspice text (every device terminal that is not
    a port): what a snapshot records."""
    inside, nets = False, []
    up = {p.upper() for p in ports}
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        head = t[0].upper()
        if head == ".SUBCKT":
            inside = len(t) > 1 and t[1].lower() == cell.lower()
            continue
        if head == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        if head[0] == "X" and len(t) >= 6 and t[5].lower() in spice.KIT_MOS:
            terms = t[1:5]
        elif head[0] in "RC":
            terms = t[1:3]
        else:
            continue
        for n in terms:
            if n.upper() not in up and n not in ("0", "gnd") and n.lower() not in [x.lower() for x in nets]:
                nets.append(n)
    return tuple(nets)
