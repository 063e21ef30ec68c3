"""Write margin of plx_cfg_dice_hv driven by the fabric's plx_lblc cells.

In the fabric one plx_lblc per column drives BL (its Q) and BLB (its QB); one plx_lblc per
frame drives WL (its Q) high for one CLK period. The bench (write_bench.py) puts those two
extracted plx_lblc, clocked legally (5 ns high, 15 ns low), on the DICE under test with
the column's and the frame's loads. For each point and both directions (write 0 over a
stored 1, 1 over a stored 0) it checks that the fabric's WL writes the new value (X1..X4,
Q and QB at clean levels just before the next CLK edge, BL already moved on to the next frame's
value), then bisects, with an ideal WL pulse of the lblc's measured edges, the shortest
WL pulse that still writes. Margin = fabric WL width / shortest writing width.

Points: the 15 PVT points (mos tt ss ff sf fs x -40 27 125 C, VDD 1.2 V, VDDH 3.3 V) with
the DICE schematic; then the typ and slow corners with the DICE extracted (or, without a
DICE layout yet, its schematic: the report says so).

    python -m plexbit.sim.write_margin --lblc build/pex/plx_lblc/plx_lblc_pex.spice \\
        [--dice build/pex/plx_cfg_dice_hv/plx_cfg_dice_hv_pex.spice] [--schematic F.cdl] [--report F]

Exit status: 0 every point writes with margin > 1, 1 a miss, 2 bad input / no kit.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from plexbit import kit
from plexbit.files import write_atomic
from plexbit.sim import bench_lblc, spice
from plexbit.sim.bias_tracking import MOS, TEMPS
from plexbit.sim.study import smallest_passing
from plexbit.sim.write_bench import (DICE, DICE_PORTS, NODES, Bench, WriteError, measure_fabric,
                                     writes_with_pulse)

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "dice_write.md"
BUILD = REPO / "build" / "write_margin"
DICE_SCHEMATIC = REPO / "cells" / DICE / f"{DICE}.cdl"
W_MAX_NS = bench_lblc.PERIOD_NS     # bisection range 0..one CLK period (the fabric's WL)
BISECT_STEPS = 12                   # 20 ns / 2**12 = 5 ps
CORNERS = ("typ", "slow")


def points() -> list[tuple[str, spice.Corner]]:
    """(kind, corner): the 15 PVT points, then the named corners."""
    return ([("pvt", spice.generic_corner(m, t)) for m in MOS for t in TEMPS]
            + [("corner", spice.corner(n)) for n in CORNERS])


def shortest_pulse(bench: Bench, c: spice.Corner, new: int, edges: tuple[float, float],
                   run_dir: Path, vbias: float) -> float | None:
    """Shortest WL pulse (ns, 50 % to 50 %) that writes `new`, by BISECT_STEPS halvings of
    0..W_MAX_NS; None when even W_MAX_NS does not write."""
    ok, dc = writes_with_pulse(bench, c, new, W_MAX_NS, edges, run_dir, vbias, {})
    if not ok:
        return None
    return smallest_passing(lambda w: writes_with_pulse(bench, c, new, w, edges, run_dir, vbias, dc)[0],
                            W_MAX_NS, BISECT_STEPS)


def direction(args: tuple) -> dict:
    """One point, one direction: the fabric write, then the shortest writing WL pulse."""
    kind, c, new, bench, root = args
    run_dir = Path(root) / c.name / f"write{new}"
    fab = measure_fabric(bench, c, new, run_dir)
    fab["w_min"] = shortest_pulse(bench, c, new, (fab["t_rise"], fab["t_fall"]), run_dir / "pulse", fab["vbias"])
    fab.update(kind=kind, point=c.name, new=new, lblc=bench.lblc_source, dice=bench.dice_source)
    return fab


def judge(rows: list[dict], dice_extracted: bool = True) -> tuple[bool, list[str]]:
    """Pass when every point is there (15 PVT, typ and slow, both directions; typ and slow
    with the DICE extracted unless dice_extracted is False) and at each the fabric's WL
    writes and is longer than the shortest writing pulse. Rows: dicts with kind, point,
    new (0/1), dice, ok (fabric write), why, w_min (ns or None), wl_ns (fabric WL width)."""
    reasons = []
    want = {(k, c.name, b) for k, c in points() for b in (0, 1)}
    got = {(r["kind"], r["point"], r["new"]) for r in rows}
    reasons += [f"{p}: no write-{b} row ({k})" for k, p, b in sorted(want - got)]
    for r in rows:
        tag = f"{r['point']} write {r['new']}"
        if dice_extracted and r["kind"] == "corner" and r["dice"] != "extracted":
            reasons.append(f"{tag}: DICE {r['dice']}, not extracted")
        if not r["ok"]:
            reasons.append(f"{tag}: the fabric's WL does not write ({r['why']})")
        if r["w_min"] is None:
            reasons.append(f"{tag}: no WL pulse up to {W_MAX_NS:g} ns writes")
        elif not r["w_min"] < r["wl_ns"]:
            reasons.append(f"{tag}: shortest writing WL {r['w_min']:.3f} ns >= fabric WL {r['wl_ns']:.3f} ns")
    return not reasons, reasons


def _fmt_w(w: float | None) -> str:
    return f"> {W_MAX_NS:g}" if w is None else f"{w:.3f}"


def _race(pair: dict[int, dict]) -> str:
    """The same-edge race's worst excursion; meaningless where the write itself failed."""
    return "n/a" if not (pair[0]["ok"] and pair[1]["ok"]) else f"{max(pair[b]['race_v'] for b in (0, 1)):.2f}"


def margin(pair: dict[int, dict]) -> float | None:
    """Fabric WL width / the larger shortest writing width of the two directions."""
    ws = [pair[b]["w_min"] for b in (0, 1)]
    return None if None in ws else min(pair[b]["wl_ns"] for b in (0, 1)) / max(ws)


def _method() -> list[str]:
    b, T = Bench, bench_lblc.PERIOD_NS
    return [
        f"Drivers: two plx_lblc, CLK {bench_lblc.HIGH_NS:g} ns high / {T - bench_lblc.HIGH_NS:g} ns low "
        f"(period {T:g} ns), DC point with bench_lblc's holds (CLK high, long idle): one drives BL (its Q) "
        "and BLB (its QB), the other WL (its Q), its D high for one CLK edge.",
        f"Loads: BL/BLB carry {b.LOAD_DICE} more DICE cells of the column (instances of the same netlist, "
        f"WL low, random bits, seed {b.SEED}); Q and QB each the gates of {b.GATE_LOADS} sg13_hv_nmos "
        f"w={b.GATE_W} l={b.GATE_L} (the pass switches); WL {b.WL_LOAD_FF:g} fF lumped (the access gates "
        "of the frame's other 7 columns).",
        "Sequence: the DICE and the BL lblc hold the old bit; D of the BL lblc takes the new bit before "
        "CLK edge 1, D of the WL lblc is high for edge 2 only (WL high one period), and at edge 3, where "
        "WL falls, D of the BL lblc turns back to the old bit (the next frame's data: a same-edge race). "
        f"Pass: just before edge 4 ({b.READ_NS - 3 * T:g} ns after edge 3), X1..X4, Q and QB within "
        f"{b.CLEAN:.0%} of VDDH of their new levels. Race: the largest excursion of X1..X4 from their "
        "new levels after edge 3.",
        "Shortest WL: an ideal WL pulse replaces the WL lblc: PWL with the WL lblc's measured edge rates "
        "(its 10-90 % times stretched to 0-100 % ramps); narrower than its mean ramp, a runt of the same "
        "slopes whose peak stays below VDDH. The BL lblc holds the new bit (CLK parked high), the DICE "
        f"the old; width VDDH/2 to VDDH/2, bisected over 0..{W_MAX_NS:g} ns in {BISECT_STEPS} steps; "
        f"same pass test {b.PULSE_HOLD_NS:g} ns after the pulse.",
        "Margin = fabric WL width (measured, VDDH/2 to VDDH/2) / the larger shortest width."]


def report(rows: list[dict], sources: str, dice_extracted: bool) -> tuple[str, bool]:
    ok, reasons = judge(rows, dice_extracted)
    pairs: dict[str, dict[int, dict]] = {}
    for r in rows:
        pairs.setdefault(r["point"], {})[r["new"]] = r
    lines = [f"# Write margin of {DICE} driven by plx_lblc", "",
             "Generated by `python -m plexbit.sim.write_margin`; do not edit by hand.", "",
             f"Netlists: {sources}.", ""] + _method() + [
             "", "| point | netlists (lblc / DICE) | write 0 ok | write 1 ok | WL (ns) | WL rise / fall 10-90 (ns) "
             "| shortest WL, write 0 (ns) | shortest WL, write 1 (ns) | margin | race (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for _, c in points():
        pair = pairs.get(c.name, {})
        if len(pair) < 2:
            lines.append(f"| {c.name} | missing | | | | | | | | |")
            continue
        w0, w1 = pair[0], pair[1]
        m = margin(pair)
        lines.append(f"| {c.name} | {w0['lblc']} / {w0['dice']} | {'yes' if w0['ok'] else 'NO'} "
                     f"| {'yes' if w1['ok'] else 'NO'} | {min(w0['wl_ns'], w1['wl_ns']):.2f} "
                     f"| {w0['t_rise']:.2f} / {w0['t_fall']:.2f} | {_fmt_w(w0['w_min'])} | {_fmt_w(w1['w_min'])} "
                     f"| {'n/a' if m is None else f'{m:.2f}'} | {_race(pair)} |")
    margins = [m for m in map(margin, pairs.values()) if m is not None]
    lines.append("")
    if margins:
        lines.append(f"Smallest margin over the points: {min(margins):.2f} (pass: > 1 at every point).")
    if not dice_extracted:
        lines.append("The DICE layout was not extracted: the typ and slow rows use its schematic too "
                     "(provisional until they are rerun with the extracted DICE).")
    lines.append(f"Result: {'PASS' if ok else 'FAIL'}.")
    if reasons:
        lines += ["", "## What failed", ""] + [f"- {r}" for r in reasons]
    failed = [r for r in rows if not r["ok"]]
    if failed:
        nets = ("bl", "blb", "wl") + NODES
        lines += ["", "## Node voltages of the failed fabric writes (V)", "",
                  "| point | write | when | " + " | ".join(n.upper() for n in nets) + " |",
                  "|---|---|---|" + "---|" * len(nets)]
        for r in failed:
            for when, vals in (("WL falls (VDDH/2)", r["at_wl_fall"]), ("read", r["at_check"])):
                lines.append(f"| {r['point']} | {r['new']} | {when} | "
                             + " | ".join(f"{vals[n]:.2f}" for n in nets) + " |")
    return "\n".join(lines) + "\n", ok


def study(lblc_netlist: Path, dice_netlist: Path | None, root: Path = BUILD,
          dice_schematic: Path = DICE_SCHEMATIC) -> tuple[str, bool]:
    """The report over all points and whether every point writes with margin. dice_netlist
    None: the typ and slow rows use the DICE schematic too, and the report says so."""
    kit.pdk_root()
    lblc = spice.load_netlist(lblc_netlist, bench_lblc.CELL, bench_lblc.PORTS)
    lblc_source = "schematic" if Path(lblc_netlist).suffix.lower() == ".cdl" else "extracted"
    schematic = Bench(lblc, spice.load_netlist(dice_schematic, DICE, DICE_PORTS), lblc_source, "schematic")
    extracted = schematic if dice_netlist is None else \
        Bench(lblc, spice.load_netlist(dice_netlist, DICE, DICE_PORTS), lblc_source, "extracted")
    benches = {"pvt": schematic, "corner": extracted}
    jobs = [(k, c, new, benches[k], root) for k, c in points() for new in (0, 1)]
    # the slowest points first, so that the pool does not end on a long one
    jobs.sort(key=lambda j: (j[1].mos != "mos_ss", j[1].temp < 100))
    with ProcessPoolExecutor(spice.workers(len(jobs))) as pool:
        rows = list(pool.map(direction, jobs))
    order = {c.name: i for i, (_, c) in enumerate(points())}
    rows.sort(key=lambda r: (order[r["point"]], r["new"]))
    sources = (f"plx_lblc {Path(lblc_netlist).name} ({lblc_source}); {DICE} {Path(dice_schematic).name} "
               f"(schematic) at the 15 PVT points, "
               + (f"{Path(dice_netlist).name} (extracted)" if dice_netlist else "the schematic")
               + " at typ and slow")
    return report(rows, sources, dice_netlist is not None)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.sim.write_margin", description=__doc__.splitlines()[0])
    ap.add_argument("--lblc", required=True, type=Path, help="extracted netlist with .SUBCKT plx_lblc")
    ap.add_argument("--dice", type=Path, help=f"extracted netlist with .SUBCKT {DICE} (default: schematic only)")
    ap.add_argument("--schematic", type=Path, default=DICE_SCHEMATIC, help=f"{DICE} schematic (a variant to try)")
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    try:
        text, ok = study(a.lblc, a.dice, a.build, a.schematic)
    except (spice.SpiceError, kit.NoKit, WriteError) as e:
        print(f"write_margin: {e}", file=sys.stderr)
        return 2
    write_atomic(a.report, text)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
