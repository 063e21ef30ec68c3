"""Critical charge of plx_cfg_dice_hv (3.3 V DICE bit) beside the kit's sg13g2_dfrbp_1.

Both cells extracted (kpex 2.5D), typ corner.

The strike is plexbit.sim.qcrit's: a double-exponential current (5 / 50 ps) out of a node
that sits high or into one that sits low. The DICE holds (WL low, BL and BLB held low:
a parked column, which gives a struck high node less help through its access device
than a bit line at the stored level would). Struck, for both stored bits:

  single nodes  X1..X4 (storage), Q and QB (the buffered outputs), and every other net on
                a device terminal that is not a port (an extraction's internal nets)
  node pairs    X1+X3 and X2+X4, the same pulse on both: the DICE's known weak spot,
                which the layout's node-pair separation (tech.py dice_pair_sep) guards

Q_crit is the smallest charge per struck node that leaves the cell upset STRIKE_SETTLE
after the strike (any of X1..X4, Q, QB on the wrong side of VDDH/2), bisected in
BISECT_STEPS steps up to Q_MAX. The gate: no single node flips up to Q_MAX, every
strike at Q_MAX took its node past VDDH/2 (it landed), every unflipped cell had
recovered (all nodes within RESTORED of their rails) well before the read, and every
number was found. The kit flop's rows are plexbit.sim.qcrit's own cases (up to 200 fC).

    python -m plexbit.sim.qcrit_dice --netlist build/pex/plx_cfg_dice_hv/plx_cfg_dice_hv_pex.spice [--report F]

Exit status: 0 gate met, 1 not met, 2 bad input / no kit / a run that gave no number.
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from plexbit import kit
from plexbit.cells import declare
from plexbit.sim import qcrit, spice
from plexbit.sim.study import cli

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "build" / "reports" / "dice_qcrit.md"   # the committed copy is part of dice_hardening.md
BUILD = REPO / "build" / "qcrit_dice"
CELL = "plx_cfg_dice_hv"
DECLARED = declare.cell(CELL)
PORTS = list(DECLARED.ports)
INSTANCE = f"X1 bl blb wl q qb vdd vddh 0 {CELL}"
CORNER = qcrit.CORNER
Q_MAX = 1000.0                  # fC: a node not flipped by 1 pC is "> Q_MAX"
BISECT_STEPS = 14               # Q_MAX / 2**14 = 0.06 fC
STRIKE_SETTLE = qcrit.STRIKE_SETTLE
# Q is read STRIKE_SETTLE (5 ns) after the strike. A 1 pC strike's current (peak 22 mA,
# e-folding 50 ps) is down to the uA the storage devices restore with in ~0.5 ns, and the
# extracted cell is back at its rails ~1.3 ns after the strike at worst: each unflipped
# row's recovery is measured, and must come within half the settle time (a 2x margin).
RECOVERY_MARGIN = 2.0
RESTORED = 0.05                 # x VDDH: a node this close to its rail has recovered
STORAGE = DECLARED.internal               # X1, X3 hold the bit; X2, X4 its complement
OUTPUTS = (DECLARED.q, DECLARED.qb)
PAIRS = (("X1", "X3"), ("X2", "X4"))
WATCHED = STORAGE + OUTPUTS               # the state that must survive a strike
# At 1 pC the struck node is driven far past a rail (-11 V, +17 V: the models' drain
# junctions turn on but do not hold 22 mA at a diode drop); the trapezoidal rule rings at
# that turn-on and ngspice stops ("timestep too small"). Gear integration does not ring
# (on the schematic it gives the same Q_crit as trapezoidal to within 0.1 %); tolerances
# stay at ngspice's defaults.
INTEGRATION = ".option method=gear\n"
HOLDS_BIT = {"X1": True, "X3": True, "Q": True, "X2": False, "X4": False, "QB": False}


QcritError = qcrit.QcritError


def spice_node(net: str) -> str:
    """ngspice name of a net of the instanced cell: ports at the top, the rest inside X1."""
    return net.lower() if net.upper() in PORTS else f"x1.{net.lower()}"


def internal_nets(text: str) -> list[str]:
    """Nets on a device terminal that are not ports, upper-cased. Nets that only parasitic
    elements touch (sub-nodes of an RC network) are skipped: no device sees them alone."""
    nets = set()
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and tok[5].lower() in spice.KIT_MOS:
            nets.update(t.upper() for t in tok[1:5])
    return sorted(nets - {p.upper() for p in PORTS} - {"0"})


def struck_nets(text: str) -> list[str]:
    nets = internal_nets(text)
    missing = [n for n in STORAGE if n not in nets]
    if missing:
        raise QcritError(f"storage net(s) {', '.join(missing)} on no device of {CELL}: "
                         "the netlist does not name them (extraction without the schematic's names?)")
    return list(STORAGE) + list(OUTPUTS) + [n for n in nets if n not in STORAGE]


def rail(net: str, bit: int, vddh: float) -> float:
    return vddh if HOLDS_BIT[net] == bool(bit) else 0.0


def deck(netlist: str, c: spice.Corner, bit: int, nets: tuple[str, ...], charge_fc: float,
         high: bool) -> str:
    held = " ".join(f"v({spice_node(n)})={rail(n, bit, c.vddh):g}" for n in STORAGE)
    strikes = "".join(qcrit.strike_source(f"ISTRIKE{i}", spice_node(n), charge_fc, high)
                      for i, n in enumerate(nets, 1)) if charge_fc > 0 else ""
    probes = " ".join(f"v({spice_node(n)})" for n in WATCHED + nets)
    return f"""* {CELL} critical charge, {c.name}, bit={bit} struck={'+'.join(nets)} {charge_fc:g} fC
{spice.header(c)}{INTEGRATION}{netlist}
{INSTANCE}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
VWL wl 0 0
VBL bl 0 0
VBLB blb 0 0
.ic {held}
{strikes}.control
tran 1p {qcrit.T_STRIKE + STRIKE_SETTLE:g}n 0 2p
wrdata strike.dat {probes}
.endc
.end
"""


def run(netlist: str, c: spice.Corner, bit: int, nets: tuple[str, ...], charge_fc: float,
        high: bool, run_dir: Path) -> dict:
    """One strike: is the cell upset at the read, the struck nets' extreme, the recovery time."""
    d = spice.write_deck(run_dir, "strike.sp", deck(netlist, c, bit, nets, charge_fc, high))
    spice.run(d)
    ts, rows = spice.read_wrdata(run_dir / "strike.dat")
    if not ts or ts[-1] < (qcrit.T_STRIKE + STRIKE_SETTLE) * 1e-9 * 0.999:
        raise QcritError(f"{d}: the transient stopped before the read")
    cols = WATCHED + nets
    wave = {n: [r[i] for r in rows] for i, n in enumerate(cols)}
    upset = any((wave[n][-1] > c.vddh / 2) != (rail(n, bit, c.vddh) > 0) for n in WATCHED)
    away = [t for k, t in enumerate(ts)
            if any(abs(wave[n][k] - rail(n, bit, c.vddh)) > RESTORED * c.vddh for n in WATCHED)]
    after = [t for t in away if t >= qcrit.T_STRIKE * 1e-9]
    # the struck nets' worst excursion; for a pair, the one that went less far
    pick = min if high else max
    extreme = max(pick(wave[n]) for n in nets) if high else min(pick(wave[n]) for n in nets)
    return {"upset": upset, "start": [wave[n][0] for n in cols], "extreme": extreme,
            "recovery": (max(after) * 1e9 - qcrit.T_STRIKE) if after else 0.0,
            "held_before": not [t for t in away if t < qcrit.T_STRIKE * 1e-9]}


def case(args: tuple) -> dict:
    """Q_crit of one single-node or pair strike at one stored bit (None: > Q_MAX)."""
    netlist, bit, nets, root = args
    c = spice.corner(CORNER)
    run_dir = Path(root) / CELL / f"bit{bit}_{'+'.join(nets)}"
    base = run(netlist, c, bit, nets, 0.0, True, run_dir)
    if base["upset"] or not base["held_before"] or base["recovery"] > 0:
        raise QcritError(f"{CELL} does not hold bit {bit} without a strike (see {run_dir})")
    levels = {base["start"][len(WATCHED) + i] > c.vddh / 2 for i in range(len(nets))}
    if len(levels) != 1:
        raise QcritError(f"{'+'.join(nets)} do not sit at one level with bit {bit}: not a pair")
    high = levels.pop()
    results: dict[float, dict] = {}

    def flips(q: float) -> bool:
        results[q] = run(netlist, c, bit, nets, q, high, run_dir)
        return results[q]["upset"]

    q_crit = qcrit.bisect(flips, Q_MAX, BISECT_STEPS)
    top = results[Q_MAX]
    return {"kind": "pair" if len(nets) > 1 else "node", "bit": bit, "node": "+".join(nets),
            "level": "high" if high else "low", "qcrit": q_crit, "extreme": top["extreme"],
            "recovery": None if top["upset"] else top["recovery"]}


def _number(row: dict, key: str) -> float | None:
    v = row.get(key, math.nan)
    return None if v is None else (v if isinstance(v, (int, float)) and math.isfinite(v) else math.nan)


def judge(rows: list[dict], vddh: float | None = None) -> tuple[bool, list[str]]:
    """(gate met, reasons it is not). Rows as case() gives them; qcrit None means not
    flipped up to Q_MAX, a missing or non-finite qcrit means the run gave no number.
    A pair that never flips is no failure: the gate is single-node immunity, and a pair
    harder than Q_MAX only means the cell is harder than the DICE needs to be."""
    vddh = spice.corner(CORNER).vddh if vddh is None else vddh
    reasons = []
    nodes = {r.get("node") for r in rows if r.get("kind") == "node"} | set(WATCHED)
    expected = {("node", b, n) for b in (0, 1) for n in nodes} | \
               {("pair", b, "+".join(p)) for b in (0, 1) for p in PAIRS}
    got = [(r.get("kind"), r.get("bit"), r.get("node")) for r in rows]
    for kind, bit, node in sorted(expected - set(got), key=str):
        reasons.append(f"no row for {kind} {node}, bit {bit}")
    for r in rows:
        what = f"{r.get('node')} (bit {r.get('bit')})"
        q = _number(r, "qcrit")
        if q is not None and (math.isnan(q) or not 0 < q <= Q_MAX):
            reasons.append(f"{what}: no critical charge found ({r.get('qcrit', 'missing')!r})")
            continue
        extreme = _number(r, "extreme")
        crossed = extreme is not None and not math.isnan(extreme) and \
            (extreme < vddh / 2 if r.get("level") == "high" else extreme > vddh / 2)
        if not crossed:
            reasons.append(f"{what}: a {Q_MAX:g} fC strike never took it past VDDH/2 ({r.get('extreme')!r} V): "
                           "the strike did not land")
        if r.get("kind") == "node" and q is not None:
            reasons.append(f"{what}: a single-node strike of {q:.2f} fC flips the bit")
        if q is None:
            rec = _number(r, "recovery")
            if rec is None or math.isnan(rec) or rec > STRIKE_SETTLE / RECOVERY_MARGIN:
                reasons.append(f"{what}: recovery from {Q_MAX:g} fC {r.get('recovery')!r} ns, not within "
                               f"{STRIKE_SETTLE / RECOVERY_MARGIN:g} ns of the strike (read at {STRIKE_SETTLE:g} ns)")
    return not reasons, reasons


def _qtext(q: float | None, q_max: float = Q_MAX) -> str:
    return f"> {q_max:g}" if q is None else "no number" if math.isnan(q) else f"{q:.2f}"


def _vtext(v: float | None, missing: str) -> str:
    return missing if v is None else "?" if math.isnan(v) else f"{v:.2f}"


def _pair_text(r: dict, kit_min: float | None) -> str:
    q = _number(r, "qcrit")
    text = f"{r.get('node')} bit {r.get('bit')}: {_qtext(q)} fC"
    if q is None:
        return text + " (never flips)"
    return text + (f" ({q / kit_min:.1f} x the kit flop)" if kit_min and not math.isnan(q) else "")


def report(rows: list[dict], kit_rows: list[dict], netlist_name: str,
           other_nets: list[str]) -> tuple[str, bool]:
    ok, reasons = judge(rows)
    rows = sorted(rows, key=lambda r: (r.get("kind") == "pair", str(r.get("bit"))))   # single nodes first
    c = spice.corner(CORNER)
    kit_q = [r["qcrit"] for r in kit_rows if r["storage"] and r["qcrit"] is not None]
    kit_min = min(kit_q) if kit_q else None
    recoveries = [v for r in rows if (v := _number(r, "recovery")) is not None and not math.isnan(v)]
    lines = [f"# Critical charge of {CELL} beside {qcrit.KIT_CELL}", "",
             "Generated by `python -m plexbit.sim.qcrit_dice`; do not edit by hand.", "",
             f"Netlist `{netlist_name}`; {c.mos}, VDDH {c.vddh:.2f} V, {c.temp:g} C. ngspice's default "
             "tolerances; Gear integration (the trapezoidal rule rings, and stops, where a 1 pC strike "
             "drives a node past the rails).",
             f"Strike: double exponential, tau {qcrit.TAU_RISE * 1e12:g} / {qcrit.TAU_FALL * 1e12:g} ps, out of a "
             f"high node or into a low one; bisection in {BISECT_STEPS} steps up to {Q_MAX:g} fC (the charge on "
             "each struck node).",
             f"WL low, BL and BLB held low. Upset: any of {', '.join(WATCHED)} on the wrong side of VDDH/2 "
             f"{STRIKE_SETTLE:g} ns after the strike.",
             f"Other internal nets (on a device, not a port, not X1..X4): {', '.join(other_nets) or 'none'}.",
             f"'at {Q_MAX:g} fC': the struck node's farthest excursion (a pair: the node that went less far; an ideal "
             "current source drives it far past the rail that its drain junctions would hold in silicon). "
             f"'recovery': from a {Q_MAX:g} fC strike until every node is back within {RESTORED * 100:g} % of VDDH "
             "of its rail.", "",
             f"| strike | bit | node | level | at {Q_MAX:g} fC (V) | recovery (ns) | Q_crit (fC) |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.get('kind')} | {r.get('bit')} | {r.get('node')} | {r.get('level')} | "
                     f"{_vtext(_number(r, 'extreme'), '?')} | {_vtext(_number(r, 'recovery'), 'flipped')} | "
                     f"{_qtext(_number(r, 'qcrit'))} |")
    lines += ["", f"{qcrit.KIT_CELL}, storage nodes (plexbit.sim.qcrit's own cases: trapezoidal, up to "
              f"{qcrit.Q_MAX:g} fC in {qcrit.BISECT_STEPS} steps):", "",
              "| CLK | bit | node | level | Q_crit (fC) |", "|---|---|---|---|---|"]
    for r in kit_rows:
        lines.append(f"| {r['clk']} | {r['bit']} | {r['node'].removeprefix('x1.')} | "
                     f"{'high' if r['high'] else 'low'} | {_qtext(r['qcrit'], qcrit.Q_MAX)} |")
    flips = [f"{r['node']} (bit {r['bit']}) at {q:.2f} fC" for r in rows if r.get("kind") == "node"
             and (q := _number(r, "qcrit")) is not None and not math.isnan(q)]
    lines += ["", "Single nodes: " + ("flipped by " + "; ".join(flips) if flips else
                                      f"none flips the bit up to {Q_MAX:g} fC") + ".",
              "Pairs (charge on each node): " + "; ".join(_pair_text(r, kit_min) for r in rows
                                                          if r.get("kind") == "pair") + ".",
              f"{qcrit.KIT_CELL}: smallest storage-node Q_crit {_qtext(kit_min, qcrit.Q_MAX)} fC.",
              f"Slowest recovery from {Q_MAX:g} fC: "
              + (f"{max(recoveries):.2f} ns" if recoveries else "none recovered")
              + f" (read at {STRIKE_SETTLE:g} ns; must be within {STRIKE_SETTLE / RECOVERY_MARGIN:g} ns).",
              f"Gate (no single-node flip up to {Q_MAX:g} fC, every strike landed, every unflipped cell "
              f"recovered in time, every number found): {'PASS' if ok else 'FAIL'}."]
    lines += [f"- {why}" for why in reasons] + [""]
    return "\n".join(lines), ok


def load(netlist: Path) -> str:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise QcritError(f"no such netlist: {netlist}")
    return spice.load_netlist(netlist, CELL, PORTS)


def dice_jobs(text: str, root: Path) -> list[tuple]:
    """The pairs first (long bisections), then every single node (mostly 2 runs each)."""
    return [(case, (text, bit, pair, root)) for bit in (0, 1) for pair in PAIRS] + \
           [(case, (text, bit, (n,), root)) for bit in (0, 1) for n in struck_nets(text)]


def run_jobs(jobs: list[tuple]) -> list[dict]:
    """(function, args) pairs run in a process pool (one ngspice thread each); results in job order."""
    with ProcessPoolExecutor(spice.workers(len(jobs))) as pool:
        futures = [pool.submit(fn, args) for fn, args in jobs]
        return [f.result() for f in futures]


def dice_rows(netlist: Path, root: Path = BUILD) -> list[dict]:
    """The DICE's rows alone (no kit flop), for judge()."""
    return run_jobs(dice_jobs(load(netlist), root))


def study(netlist: Path, root: Path = BUILD) -> tuple[str, bool]:
    kit.pdk_root()
    text = load(netlist)
    kit_rows = list(qcrit.kit_rows(qcrit.BUILD))    # the rows plx_lblc's study stands beside
    rows = run_jobs(dice_jobs(text, root))
    path = Path(netlist).resolve()
    name = str(path.relative_to(REPO)) if path.is_relative_to(REPO) else path.name
    return report(rows, kit_rows, name, [n for n in struck_nets(text) if n not in WATCHED])


def main(argv: list[str] | None = None) -> int:
    return cli("plexbit.sim.qcrit_dice", __doc__, study, REPORT, argv)


if __name__ == "__main__":
    sys.exit(main())
