"""The decks of the plx_cfg_dice_hv write study (plexbit/sim/write_margin.py).

Fabric write: two plx_lblc on one legal clock (bench_lblc's CLK: high at the DC point,
falls at 5 ns, rises at k x 20 ns). XBL drives BL/BLB, XWL drives WL. Edge 1 takes the
new bit into XBL, edge 2 a 1 into XWL (WL rises), edge 3 a 0 into XWL (WL falls) and the
old bit back into XBL (the next frame's data arrives on the edge that ends the write).
The DICE is read just before edge 4.

Pulse write: XWL replaced by an ideal WL pulse; XBL holds the new bit (CLK parked high,
its Q/QB static), the DICE the old one.

Loads, the same in both: LOAD_DICE more DICE cells on BL/BLB (the column's other frames:
WL low, random bits), GATE_LOADS hv nMOS gates on each of Q and QB (the pass switches the
bit drives), WL_LOAD_FF on WL (the access gates of the frame's other columns, lumped).
"""
from __future__ import annotations

import dataclasses
import random
from pathlib import Path

from plexbit.cells import declare
from plexbit.sim import bench_lblc, spice

DICE = "plx_cfg_dice_hv"
DICE_PORTS = list(declare.cell(DICE).ports)
NODES = ("x1", "x2", "x3", "x4", "q", "qb")   # DICE nodes checked; level = bit for x1 x3 q
STORAGE = NODES[:4]


class WriteError(RuntimeError):
    """A write deck gave no answer (a measurement missing)."""


@dataclasses.dataclass(frozen=True)
class Bench:
    lblc: str                # ngspice text with .SUBCKT plx_lblc
    dice: str                # ngspice text with .SUBCKT plx_cfg_dice_hv
    lblc_source: str         # "schematic" | "extracted"
    dice_source: str

    LOAD_DICE = 7            # a column of 8 frames: 7 more DICE on BL/BLB
    SEED = 1                 # their stored bits
    GATE_LOADS = 8           # pass-switch gates on Q and on QB
    GATE_W, GATE_L = "1u", "0.45u"
    # WL: 4 access gates (0.8 x 0.45 um hv, ~1.7 fF each) x 7 other columns of the frame
    WL_LOAD_FF = 50.0
    CLEAN = 0.10             # a node is clean within 10 % of VDDH of its rail
    READ_NS = 4 * bench_lblc.PERIOD_NS - 0.2   # fabric: read just before edge 4 (~18 ns after WL falls)
    PULSE_START_NS = 1.0     # ideal pulse: its rise begins here
    PULSE_HOLD_NS = 10.0     # read this long after the ideal pulse ends
    STEP = "tran 20p {stop}n 0 100p"   # max step 0.1 ns: edges are >= 0.1 ns, PWL corners are breakpoints


def load_bits() -> list[int]:
    rng = random.Random(Bench.SEED)
    return [rng.randint(0, 1) for _ in range(Bench.LOAD_DICE)]


def dice_holds(inst: str, bit: int, c: spice.Corner) -> dict[str, float]:
    hi, lo = c.vddh * bit, c.vddh * (1 - bit)
    return {f"{inst}.x1": hi, f"{inst}.x2": lo, f"{inst}.x3": hi, f"{inst}.x4": lo}


def lblc_holds(inst: str, q: str, qb: str, c: spice.Corner, d0: int, vbias: float) -> dict[str, float]:
    """bench_lblc's DC-point holds (CLK high, long idle, Q = D) for instance `inst`."""
    out = {}
    for k, v in bench_lblc.initial_state(c, d0, vbias).items():
        k = {"q": q, "qb": qb}.get(k, k.replace("x1.", f"{inst}.", 1))
        out[k] = v
    return out


def loads(c: spice.Corner, wl_load: bool) -> tuple[str, dict[str, float]]:
    """The column's other DICE, the pass-switch gates and the WL load; their DC holds."""
    lines, holds = [], {}
    for k, bit in enumerate(load_bits(), start=1):
        lines.append(f"XL{k} bl blb 0 lq{k} lqb{k} vdd vddh 0 {DICE}")
        holds.update(dice_holds(f"xl{k}", bit, c))
    for out in ("q", "qb"):
        lines += [f"XG{out}{k} 0 {out} 0 0 sg13_hv_nmos w={Bench.GATE_W} l={Bench.GATE_L}"
                  for k in range(Bench.GATE_LOADS)]
    if wl_load:
        lines.append(f"CWL wl 0 {Bench.WL_LOAD_FF:g}f")
    return "\n".join(lines), holds


def _meas_nodes(tag: str, at: str) -> str:
    nets = [f"xd.{n}" if n.startswith("x") else n for n in NODES] + ["bl", "blb", "wl"]
    return "\n".join(f"meas tran {tag}_{n.split('.')[-1]} find v({n}) {at}" for n in nets)


def _meas_race(new: int) -> str:
    """Worst excursion of each storage node towards the old bit from edge 3 (WL falls, BL
    turns back to the old bit) to the read: how close the same-edge race came."""
    t0, t1 = 3 * bench_lblc.PERIOD_NS, Bench.READ_NS
    lines = []
    for n in STORAGE:
        high = (n in ("x1", "x3")) == bool(new)
        lines.append(f"meas tran race_{n} {'min' if high else 'max'} v(xd.{n}) from={t0:g}n to={t1:g}n")
    return "\n".join(lines)


def fabric_deck(b: Bench, c: spice.Corner, new: int, vbias: float) -> str:
    old = 1 - new
    T, E = bench_lblc.PERIOD_NS, bench_lblc.EDGE_NS
    # D changes a quarter period before edges 1 (new bit), 2 (WL on) and 3 (WL off, old bit)
    t1, t2, t3 = T - T / 4, 2 * T - T / 4, 3 * T - T / 4
    lo, hi = old * c.vdd, new * c.vdd
    dbl = f"PWL({bench_lblc._pwl([(0, lo), (t1, lo), (t1 + E, hi), (t3, hi), (t3 + E, lo)])})"
    dwl = f"PWL({bench_lblc._pwl([(0, 0), (t2, 0), (t2 + E, c.vdd), (t3, c.vdd), (t3 + E, 0)])})"
    load_lines, holds = loads(c, wl_load=True)
    holds.update(dice_holds("xd", old, c))
    holds.update(lblc_holds("xbl", "bl", "blb", c, old, vbias))
    holds.update(lblc_holds("xwl", "wl", "wlb", c, 0, vbias))
    stop = Bench.READ_NS + 0.2
    v = c.vddh
    return f"""* {DICE} fabric write of {new} over {old}, {c.name}, DICE {b.dice_source}
{spice.header(c)}{b.lblc}
{b.dice}
XBL dbl clk bl blb vdd vddh 0 {bench_lblc.CELL}
XWL dwl clk wl wlb vdd vddh 0 {bench_lblc.CELL}
XD bl blb wl q qb vdd vddh 0 {DICE}
CWLB wlb 0 {bench_lblc.LOAD_FF:g}f
{load_lines}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
VCLK clk 0 {bench_lblc.clk_pulse(c)}
VDBL dbl 0 {dbl}
VDWL dwl 0 {dwl}
{bench_lblc._ic(holds)}
.control
{Bench.STEP.format(stop=f"{stop:g}")}
meas tran wl_up when v(wl)={v / 2:.4f} rise=1
meas tran wl_dn when v(wl)={v / 2:.4f} fall=1
meas tran wl_r10 when v(wl)={0.1 * v:.4f} rise=1
meas tran wl_r90 when v(wl)={0.9 * v:.4f} rise=1
meas tran wl_f90 when v(wl)={0.9 * v:.4f} fall=1
meas tran wl_f10 when v(wl)={0.1 * v:.4f} fall=1
{_meas_nodes("fall", f"when v(wl)={v / 2:.4f} fall=1")}
{_meas_nodes("end", f"at={Bench.READ_NS:g}n")}
{_meas_race(new)}
.endc
.end
"""


def _values(deck: Path, log: str, names: list[str]) -> dict[str, float]:
    vals = spice.parse_values(log)
    missing = [n for n in names if n not in vals]
    if missing:
        raise WriteError(f"{deck}: no {', '.join(missing)} (WL never toggled?)")
    return vals


def _levels(vals: dict[str, float], tag: str) -> dict[str, float]:
    return {n: vals[f"{tag}_{n}"] for n in NODES + ("bl", "blb", "wl")}


def unclean(levels: dict[str, float], new: int, c: spice.Corner) -> list[str]:
    """The DICE nodes that are not within CLEAN x VDDH of the new bit's levels."""
    want = {"x1": new, "x3": new, "q": new, "x2": 1 - new, "x4": 1 - new, "qb": 1 - new}
    return [f"{n.upper()}={levels[n]:.2f} V" for n in NODES
            if abs(levels[n] - want[n] * c.vddh) > Bench.CLEAN * c.vddh]


def measure_fabric(b: Bench, c: spice.Corner, new: int, run_dir: Path) -> dict:
    """The fabric write: ok, WL width and edges (ns), node levels at WL fall and at the read."""
    vbias = bench_lblc.dc_vbias(b.lblc, c, run_dir, 1 - new)
    deck = spice.write_deck(run_dir, "fabric.sp", fabric_deck(b, c, new, vbias))
    keys = ["wl_up", "wl_dn", "wl_r10", "wl_r90", "wl_f90", "wl_f10"]
    v = _values(deck, spice.run(deck), keys + [f"end_{n}" for n in NODES] + [f"race_{n}" for n in STORAGE])
    ns = {k: v[k] * 1e9 for k in keys}
    bad = unclean(_levels(v, "end"), new, c)
    want = {n: c.vddh * ((n in ("x1", "x3")) == bool(new)) for n in STORAGE}
    return {"ok": not bad, "why": ", ".join(bad), "vbias": vbias,
            "race_v": max(abs(v[f"race_{n}"] - want[n]) for n in STORAGE),
            "wl_ns": ns["wl_dn"] - ns["wl_up"],
            "t_rise": ns["wl_r90"] - ns["wl_r10"], "t_fall": ns["wl_f10"] - ns["wl_f90"],
            "at_wl_fall": _levels(v, "fall"), "at_check": _levels(v, "end")}


def wl_pulse(width: float, edges: tuple[float, float], vddh: float) -> str:
    """PWL of a WL pulse `width` ns wide at VDDH/2 with the measured edge rates (10-90 %
    times stretched to 0-100 % ramps). Narrower than its mean ramp, the pulse is a runt
    with the same slopes whose peak stays below VDDH, as a real driver's would."""
    r, f = (e / 0.8 for e in edges)
    t0 = Bench.PULSE_START_NS
    if width >= (r + f) / 2:
        flat = width - (r + f) / 2
        pts = [(t0, 0.0), (t0 + r, vddh)] + ([(t0 + r + flat, vddh)] if flat > 0 else []) \
            + [(t0 + r + flat + f, 0.0)]
    else:
        peak = vddh / 2 + width * vddh / (r + f)
        pts = [(t0, 0.0), (t0 + r * peak / vddh, peak), (t0 + (r + f) * peak / vddh, 0.0)]
    return "PWL(0 0 " + " ".join(f"{t:.6g}n {y:.4g}" for t, y in pts) + ")"


def pulse_deck(b: Bench, c: spice.Corner, new: int, width: float, edges: tuple[float, float],
               vbias: float, nodeset: dict[str, float]) -> str:
    load_lines, holds = loads(c, wl_load=False)   # the ideal source drives WL: its load is moot
    holds.update(dice_holds("xd", 1 - new, c))
    holds.update(lblc_holds("xbl", "bl", "blb", c, new, vbias))
    stop = Bench.PULSE_START_NS + sum(edges) / 0.8 + width + Bench.PULSE_HOLD_NS
    return f"""* {DICE} ideal-WL write of {new}, width {width:.4f} ns, {c.name}, DICE {b.dice_source}
{spice.header(c)}{b.lblc}
{b.dice}
XBL dbl clk bl blb vdd vddh 0 {bench_lblc.CELL}
XD bl blb wl q qb vdd vddh 0 {DICE}
{load_lines}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
VCLK clk 0 {c.vdd}
VDBL dbl 0 {new * c.vdd}
VWL wl 0 {wl_pulse(width, edges, c.vddh)}
{bench_lblc._ic(holds)}
{_nodeset(nodeset)}
.control
{Bench.STEP.format(stop=f"{stop:.6g}")}
{_meas_nodes("end", f"at={stop - 0.01:.6g}n")}
.endc
.end
"""


def _nodeset(dc: dict[str, float]) -> str:
    return ".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in dc.items()) if dc else ""


def dc_solution(log: str) -> dict[str, float]:
    """Node voltages of ngspice's printed initial transient solution (branch currents left out)."""
    out, inside = {}, False
    for line in log.splitlines():
        if line.startswith("Initial Transient Solution"):
            inside = True
            continue
        t = line.split()
        if inside and len(t) == 2 and "#" not in t[0]:
            try:
                out[t[0]] = float(t[1])
            except ValueError:
                continue          # the table's heading
        elif inside and out and not t:
            break
    return out


def writes_with_pulse(b: Bench, c: spice.Corner, new: int, width: float, edges: tuple[float, float],
                      run_dir: Path, vbias: float, nodeset: dict[str, float]) -> tuple[bool, dict[str, float]]:
    """Does the ideal WL pulse write `new`? Also the DC point's solution: it is the same for
    every width, so the next run starts Newton there (nodeset) and skips gmin stepping."""
    deck = spice.write_deck(run_dir, "pulse.sp", pulse_deck(b, c, new, width, edges, vbias, nodeset))
    log = spice.run(deck)
    v = _values(deck, log, [f"end_{n}" for n in NODES])
    return not unclean(_levels(v, "end"), new, c), dc_solution(log)
