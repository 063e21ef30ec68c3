"""Critical charge of the stored bit: plx_lblc beside the kit's sg13g2_dfrbp_1, both extracted.

A particle strike is a double-exponential current (TAU_RISE, TAU_FALL) into a node that
sits low or out of a node that sits high. For each cell, clock parked low and high, bit
0 and 1, and each storage node, the smallest charge that flips the stored bit (Q read
STRIKE_SETTLE after the strike) is found by bisection in BISECT_STEPS steps up to Q_MAX.

  plx_lblc        storage: Q, QB (the 3.3 V SR latch); also struck, for the record: OUT,
                  OUTB (the SR latch inputs, held by the leakage-biased precharge) and
                  LX, IN, INB (the 1.2 V D latch, which holds the converter's input while
                  CLK is high)
  sg13g2_dfrbp_1  storage: net5, net2 (slave latch), net6, net4 (master latch)

Both cells are kpex 2.5D extractions (the kit cell from the kit's own GDS and CDL), at
the typ corner. Figure: the smallest critical charge of each cell's storage nodes.

    python -m plexbit.sim.qcrit --netlist build/pex/plx_lblc/plx_lblc_pex.spice [--report F]

Exit status: 0 plx_lblc's figure >= TARGET x the kit flop's, 1 below, 2 bad input / no kit.
"""
from __future__ import annotations

import functools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import Callable

from plexbit import kit
from plexbit.sim import bench_lblc, spice
from plexbit.sim.study import cli, smallest_passing

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "qcrit.md"
BUILD = REPO / "build" / "qcrit"
CORNER = "typ"
TAU_RISE, TAU_FALL = 5e-12, 50e-12      # s: strike current shape
T_STRIKE = 1.0                          # ns after the DC point
STRIKE_SETTLE = 5.0                     # ns from the strike to the read of Q
Q_MAX = 200.0                           # fC: a node not flipped by this much is "> Q_MAX"
BISECT_STEPS = 12                       # Q_MAX / 2**12 = 0.05 fC
TARGET = 2.0
KIT_CELL = "sg13g2_dfrbp_1"
KIT_PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
CELLS = {
    # cell: (instance line, {node struck: (its supply, a storage node)}, supply of Q)
    "plx_lblc": ("X1 d clk q qb vdd vddh 0 plx_lblc",
                 {"q": ("vddh", True), "qb": ("vddh", True), "x1.out": ("vddh", False),
                  "x1.outb": ("vddh", False), "x1.lx": ("vdd", False), "x1.in": ("vdd", False),
                  "x1.inb": ("vdd", False)}, "vddh"),
    KIT_CELL: ("X1 q qn clk d vdd vdd 0 sg13g2_dfrbp_1",
               {n: ("vdd", True) for n in ("x1.net5", "x1.net2", "x1.net6", "x1.net4")}, "vdd"),
}


class QcritError(RuntimeError):
    pass


def strike_source(name: str, node: str, charge_fc: float, high: bool) -> str:
    """A strike of charge_fc as a current source line: out of a high node, into a low one."""
    i0 = charge_fc * 1e-15 / (TAU_FALL - TAU_RISE)   # EXP pulse: charge = I0 (tau_f - tau_r)
    a, b = (node, "0") if high else ("0", node)
    return f"{name} {a} {b} EXP(0 {i0:.6g} {T_STRIKE}n {TAU_RISE:.3g} {T_STRIKE}n {TAU_FALL:.3g})\n"


def bisect(flips: Callable[[float], bool], q_max: float, steps: int) -> float | None:
    """The smallest charge (fC) for which flips() holds, to q_max / 2**steps; None: not
    even q_max flips. Assumes a larger charge flips whatever a smaller one does."""
    return smallest_passing(flips, q_max, steps) if flips(q_max) else None


def _holds(cell: str, c: spice.Corner, bit: int, vbias: float | None) -> dict[str, float]:
    """Nodes held for the DC point: the cell has stored `bit`, and D = bit (plx_lblc: the
    VCTRL pair at VBIAS too, as after a long idle; ngspice finds no CLK-low DC point without)."""
    if cell == "plx_lblc":
        return bench_lblc.initial_state(c, bit, vbias)
    hi, lo = c.vdd * bit, c.vdd * (1 - bit)
    return {"x1.net5": hi, "x1.net2": lo, "x1.net4": hi, "x1.net6": lo}   # net5 = Q, net4 = D


def deck(cell: str, netlist: str, c: spice.Corner, clk: int, bit: int, node: str | None,
         charge_fc: float, high: bool, vbias: float | None) -> str:
    inst, nodes, _ = CELLS[cell]
    strike = "" if node is None else strike_source("ISTRIKE", node, charge_fc, high)
    t_end = T_STRIKE + STRIKE_SETTLE
    prints = " ".join(f"v({n})[0]" for n in nodes)
    return f"""* {cell} critical charge, {c.name}, CLK={clk} bit={bit} node={node} {charge_fc:g} fC
{spice.header(c)}{netlist}
{inst}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
VCLK clk 0 {clk * c.vdd}
VD d 0 {bit * c.vdd}
{bench_lblc._ic(_holds(cell, c, bit, vbias))}
{strike}.control
tran 1p {t_end}n 0 2p
meas tran q_end find v(q) at={t_end - 0.01:g}n
print {prints}
.endc
.end
"""


def _run(cell: str, netlist: str, c: spice.Corner, clk: int, bit: int, node: str | None,
         charge: float, high: bool, run_dir: Path, vbias: float | None) -> dict[str, float]:
    d = spice.write_deck(run_dir, "strike.sp", deck(cell, netlist, c, clk, bit, node, charge, high, vbias))
    return spice.parse_values(spice.run(d))


def case(args: tuple) -> dict:
    """The critical charge of one node in one (cell, CLK, bit), in fC (None: > Q_MAX)."""
    cell, netlist, clk, bit, node, root = args
    c = spice.corner(CORNER)
    _, nodes, q_supply = CELLS[cell]
    volts = {"vdd": c.vdd, "vddh": c.vddh}
    vq = volts[q_supply]
    run_dir = Path(root) / cell / f"clk{clk}_bit{bit}_{node.removeprefix('x1.')}"
    vbias = bench_lblc.dc_vbias(netlist, c, run_dir, bit) if cell == "plx_lblc" else None
    base = _run(cell, netlist, c, clk, bit, None, 0.0, True, run_dir, vbias)
    if (base["q_end"] > vq / 2) != bool(bit):
        raise QcritError(f"{cell} CLK={clk}: Q={base['q_end']:.2f} V does not hold bit {bit} without a strike")
    supply, storage = nodes[node]
    high = base[f"v({node})[0]"] > volts[supply] / 2

    def flips(q: float) -> bool:
        v = _run(cell, netlist, c, clk, bit, node, q, high, run_dir, vbias)["q_end"]
        return (v > vq / 2) != bool(bit)

    qcrit = bisect(flips, Q_MAX, BISECT_STEPS)
    return {"cell": cell, "clk": clk, "bit": bit, "node": node, "storage": storage,
            "high": high, "qcrit": qcrit}


def kit_netlist(root: Path) -> Path:
    from plexbit.signoff import pex
    return pex.extract(kit.stdcell("gds", "sg13g2_stdcell.gds"), kit.stdcell("cdl", "sg13g2_stdcell.cdl"),
                       KIT_CELL, root / "pex" / KIT_CELL)


def _cases(cell: str, text: str, root: Path) -> list[dict]:
    """Every (CLK, bit, struck node) case of one cell, in one pool."""
    jobs = [(cell, text, clk, bit, node, root) for clk in (0, 1) for bit in (0, 1) for node in CELLS[cell][1]]
    with ProcessPoolExecutor(spice.workers(len(jobs))) as pool:
        return list(pool.map(case, jobs))


def kit_rows(root: Path) -> tuple[dict, ...]:
    """The kit flop extracted and struck, once per process and run folder: plx_lblc's study
    and the DICE's (plexbit.sim.qcrit_dice) both stand their cell beside the same rows."""
    return _kit_rows(Path(root).resolve())


@functools.cache
def _kit_rows(root: Path) -> tuple[dict, ...]:
    text = spice.load_netlist(kit_netlist(root), KIT_CELL, KIT_PORTS)
    return tuple(_cases(KIT_CELL, text, root))


def study(plx_netlist: Path, root: Path = BUILD) -> tuple[str, bool]:
    kit.pdk_root()
    if not Path(plx_netlist).is_file():
        raise QcritError(f"no such netlist: {plx_netlist}")
    text = spice.load_netlist(plx_netlist, "plx_lblc", bench_lblc.PORTS)
    return report(_cases("plx_lblc", text, root) + list(kit_rows(root)))


def report(rows: list[dict]) -> tuple[str, bool]:
    fmt = lambda q: f"> {Q_MAX:g}" if q is None else f"{q:.2f}"  # noqa: E731
    worst = {}
    for cell in CELLS:
        qs = [r["qcrit"] if r["qcrit"] is not None else float("inf") for r in rows if r["cell"] == cell and r["storage"]]
        worst[cell] = min(qs)
    ratio = worst["plx_lblc"] / worst[KIT_CELL]
    ok = ratio >= TARGET
    c = spice.corner(CORNER)
    lines = ["# Critical charge of the stored bit: plx_lblc beside sg13g2_dfrbp_1", "",
             "Generated by `python -m plexbit.sim.qcrit`; do not edit by hand.", "",
             f"Both cells kpex 2.5D extracted; {c.mos}, VDD {c.vdd:.2f} V, VDDH {c.vddh:.2f} V, {c.temp:g} C.",
             f"Strike: double exponential, tau {TAU_RISE * 1e12:g} / {TAU_FALL * 1e12:g} ps, out of a high node or "
             f"into a low one; Q read {STRIKE_SETTLE:g} ns later; bisection in {BISECT_STEPS} steps up to {Q_MAX:g} fC.",
             "CLK parked low or high, D = the stored bit. Storage nodes make the figure; plx_lblc's",
             "OUT/OUTB (the SR latch inputs) and LX/IN/INB (the 1.2 V D latch) are struck for the record.", "",
             "| cell | CLK | bit | node | storage | level | Q_crit (fC) |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['clk']} | {r['bit']} | {r['node'].removeprefix('x1.')} "
                     f"| {'yes' if r['storage'] else 'no'} | {'high' if r['high'] else 'low'} | {fmt(r['qcrit'])} |")
    weakest = min((r for r in rows if r["cell"] == "plx_lblc" and r["qcrit"] is not None), key=lambda r: r["qcrit"])
    lines += ["", f"Smallest storage-node Q_crit: plx_lblc {worst['plx_lblc']:.2f} fC, {KIT_CELL} "
              f"{worst[KIT_CELL]:.2f} fC: ratio {ratio:.2f} (target >= {TARGET:g}): {'PASS' if ok else 'FAIL'}.",
              f"Weakest plx_lblc node of all: {weakest['node'].removeprefix('x1.')} (CLK {weakest['clk']}, bit "
              f"{weakest['bit']}) at {weakest['qcrit']:.2f} fC, {weakest['qcrit'] / worst[KIT_CELL]:.2f} x the kit flop.", ""]
    return "\n".join(lines), ok


def main(argv: list[str] | None = None) -> int:
    return cli("plexbit.sim.qcrit", __doc__, study, REPORT, argv)


if __name__ == "__main__":
    sys.exit(main())
