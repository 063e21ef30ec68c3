"""plexbit's own deck, part two: DICE node-pair separation by net, per placed instance.

plx_cfg_dice_hv keeps its bit on X1/X3 and the complement on X2/X4; one particle
flips it only if it hits both nodes of a pair. So every drain/source diffusion
(Activ not under GatPoly) of X1 must lie at least dice_pair_sep (plexbit/tech.py)
from every one of X3, and X2 from X4 (Euclidean). The nodes are found by net: S/D
Activ, Cont, GatPoly (a poly jumper must not hide a diffusion) and the metal stack up
to TopMetal1, named by the labels on each metal's text layer (datatype 25) and by the
internal-net names on the kit's TEXT layer over Metal1 (tech.NOTE_LAYER).

The layout is flattened in memory and extracted once. Each labelled node net goes
to the DICE instance whose box (prBoundary) holds it, and its diffusion is clipped
to that box: X1 of one instance beside X3 of its neighbour is no pair. KLayout keeps
two unconnected nets with one label as two nets (no net names are joined here), so
the instances of an array never share a node net; a node net that reaches outside
its instance is reported. Items: a pair closer than dice_pair_sep, a node whose
label is missing or whose net has no diffusion, a node net shorted to another
named net, a node net leaving its instance.

    python -m plexbit.signoff.dice_pairs GDS TOP [--markdown]
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from plexbit import tech
from plexbit.cells import declare
from plexbit.signoff import placed

DICE = "plx_cfg_dice_hv"
NODES = declare.cell(DICE).internal          # X1..X4, labelled in its layout
PAIRS = (("X1", "X3"), ("X2", "X4"))
# S/D Activ first; each layer connects to the next (GatPoly and Cont: gate contacts)
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@dataclass
class Instance:
    name: str                       # "plx_cfg_dice_hv at (x, y) r0": lower-left of its box, orientation
    box: db.Box                     # top coordinates, dbu
    separations: dict[str, float | None] = field(default_factory=dict)  # "X1-X3" -> um; None: not measured
    items: list[str] = field(default_factory=list)


def _layer(ly: db.Layout, name: str, datatype: int | None = None) -> int:
    num, dt = tech.LAYERS[name]
    return ly.layer(num, dt if datatype is None else datatype)


def _instances(ly: db.Layout, top: db.Cell, cell_name: str) -> list[Instance]:
    """Every placed instance of cell_name below top (or top itself), with its box in top."""
    return [Instance(p.name, p.box) for p in placed.placements(ly, top, [cell_name])]


def _extract(ly: db.Layout, top: db.Cell):
    """Nets of the flattened top through S/D Activ and the whole metal stack, named by labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {n: l2n.make_layer(_layer(ly, n), n) for n in ("Activ", "GatPoly") + STACK}
    sd = L["Activ"] - L["GatPoly"]
    l2n.register(sd, "sd")
    chain = [sd] + [L[n] for n in STACK]
    for a in chain + [L["GatPoly"]]:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(L["GatPoly"], L["Cont"])
    for m in METALS:
        l2n.connect(L[m], l2n.make_text_layer(_layer(ly, m, tech.TEXT_DATATYPE), m + "_t"))
    l2n.connect(L["Metal1"], l2n.make_text_layer(_note_layer(ly), "notes"))
    l2n.extract_netlist()
    return l2n, L, sd


def _note_layer(ly: db.Layout) -> int:
    return ly.layer(*tech.LAYERS[tech.NOTE_LAYER])


def _labels(ly: db.Layout, top: db.Cell) -> list[tuple[str, db.Point]]:
    out = []
    for li in [_layer(ly, m, tech.TEXT_DATATYPE) for m in METALS] + [_note_layer(ly)]:
        for s in top.shapes(li).each():
            if s.is_text():
                out.append((s.text_string, s.text.trans.disp.to_p()))
    return out


def _seg_point(p: db.Point, a: db.Point, b: db.Point) -> tuple[float, tuple[float, float]]:
    """Distance from p to segment ab (dbu) and the nearest point on ab."""
    dx, dy = b.x - a.x, b.y - a.y
    n = dx * dx + dy * dy
    t = 0.0 if n == 0 else max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / n))
    q = (a.x + t * dx, a.y + t * dy)
    return math.hypot(p.x - q[0], p.y - q[1]), q


def min_distance(a: db.Region, b: db.Region) -> tuple[float, tuple, tuple]:
    """Smallest Euclidean distance (dbu) between two regions and its two end points.

    Exhaustive over boundary edges, so no facing or shielding rule of a DRC check can
    hide a pair; touching or overlapping regions are 0 apart."""
    hit = a.interacting(b)
    if not hit.is_empty():
        p = hit.bbox().center()
        return 0.0, (p.x, p.y), (p.x, p.y)
    ea = [e for poly in a.each_merged() for e in poly.each_edge()]
    eb = [e for poly in b.each_merged() for e in poly.each_edge()]
    best = (math.inf, None, None)
    for e in ea:
        for f in eb:
            for p, (s0, s1), p_first in ((e.p1, (f.p1, f.p2), True), (e.p2, (f.p1, f.p2), True),
                                         (f.p1, (e.p1, e.p2), False), (f.p2, (e.p1, e.p2), False)):
                d, q = _seg_point(p, s0, s1)
                if d < best[0]:
                    best = (d, (p.x, p.y), q) if p_first else (d, q, (p.x, p.y))
    return best


def _um(d_dbu: float, dbu: float) -> float:
    """A distance in um, cut (never rounded up) to 1 nm: a reported 5.000 is at least 5 um."""
    return math.floor(d_dbu * dbu * 1000 + 1e-6) / 1000


def _node_diffusions(l2n, L, sd, insts: list[Instance], dbu: float) -> list[dict[str, db.Region]]:
    """Per instance (as insts): each node's S/D diffusion, from the nets labelled with it
    that lie in the instance's box, clipped to the box. Shorts and nets leaving the box
    become items of the instance."""
    nodes = [{n: db.Region() for n in NODES} for _ in insts]
    circuit = next(l2n.netlist().each_circuit_top_down())   # flattened: the only circuit
    for net in circuit.each_net():
        names = set(net.expanded_name().split(",")) if net.name else set()
        mine = sorted(names & set(NODES))
        if not mine:
            continue
        reach = db.Box()
        for layer in [sd] + [L[n] for n in STACK + ("GatPoly",)]:
            reach += l2n.shapes_of_net(net, layer, True).bbox()
        diff = l2n.shapes_of_net(net, sd, True)
        for k, i in enumerate(insts):
            if not i.box.overlaps(reach):
                continue
            if len(names) > 1:
                i.items.append(f"{i.name}: nets {', '.join(sorted(names))} shorted into one at {reach.to_dtype(dbu)}")
            if not reach.inside(i.box):
                i.items.append(f"{i.name}: node {'/'.join(mine)} net leaves the cell box (reaches {reach.to_dtype(dbu)})")
            for n in mine:
                nodes[k][n] += diff & db.Region(i.box)
    return nodes


def _judge(i: Instance, node: dict[str, db.Region], labels, sep: float, dbu: float) -> None:
    """Missing nodes, then each pair measured; an item for every pair closer than sep."""
    present = {t for t, p in labels if t in NODES and i.box.contains(p)}
    for n in NODES:
        if n not in present:
            i.items.append(f"{i.name}: node {n}: no label {n} on the TEXT layer or a metal text layer")
        elif node[n].is_empty():
            i.items.append(f"{i.name}: node {n}: no drain/source diffusion on a net labelled {n}"
                           " (label off its metal, or the node has no diffusion)")
    for a, b in PAIRS:
        key = f"{a}-{b}"
        if node[a].is_empty() or node[b].is_empty():
            i.separations[key] = None
            continue
        d, pa, pb = min_distance(node[a], node[b])
        i.separations[key] = _um(d, dbu)
        if d < sep / dbu:
            at = f"({pa[0] * dbu:.3f}, {pa[1] * dbu:.3f}) - ({pb[0] * dbu:.3f}, {pb[1] * dbu:.3f})"
            i.items.append(f"dice_pair_sep {sep:.2f} um: {i.name}: {key} diffusions {_um(d, dbu):.3f} um apart at {at}")


def check(gds: Path, top: str, sep: float = tech.slice_value("dice_pair_sep"), cell: str = DICE) -> list[Instance]:
    """Every instance of cell in top (top itself if it is the cell), measured and judged."""
    ly, topc = placed.read_top(gds, top)
    insts = _instances(ly, topc, cell)
    if not insts:
        return []
    topc.flatten(-1, True)   # in memory only: every instance's shapes and labels in one circuit
    l2n, L, sd = _extract(ly, topc)
    labels = _labels(ly, topc)
    for i, node in zip(insts, _node_diffusions(l2n, L, sd, insts, ly.dbu)):
        _judge(i, node, labels, sep, ly.dbu)
    return insts


def items(insts: list[Instance]) -> list[str]:
    return [m for i in insts for m in i.items]


def _fmt(v: float | None) -> str:
    return "-" if v is None else f"{v:.3f}"


def markdown(results: list[tuple[str, list[Instance]]], sep: float = tech.slice_value("dice_pair_sep")) -> str:
    """A report section: per layout and instance, each pair's separation and its items."""
    lines = ["## DICE node-pair separation", "",
             f"Generated by `plexbit.signoff.dice_pairs.report_section`. Every drain/source diffusion (Activ not under "
             f"GatPoly) of X1 against every one of X3, and X2 against X4, in each placed instance of {DICE}; "
             f"nodes traced by net (S/D Activ, Cont, GatPoly, Metal1 to TopMetal1) and named by their labels. "
             f"Euclidean, cut to 1 nm; limit dice_pair_sep = {sep:.2f} um (plexbit/tech.py).", "",
             "| layout | instance | X1-X3 (um) | X2-X4 (um) | items |", "|---|---|---|---|---|"]
    notes = []
    for layout, insts in results:
        if not insts:
            lines.append(f"| {layout} | no {DICE} instance | - | - | 0 |")
        for i in insts:
            lines.append(f"| {layout} | {i.name} | {_fmt(i.separations.get('X1-X3'))} | "
                         f"{_fmt(i.separations.get('X2-X4'))} | {len(i.items)} |")
            notes += [f"- {layout}: {m}" for m in i.items]
    return "\n".join(lines + ([""] + notes if notes else [])) + "\n"


def report_section(layouts: list[tuple[Path, str]]) -> str:
    """Markdown for reports/: each (GDS, top) checked, e.g. the built cell and the abutment
    array: [(build/cells/gds/plx_cfg_dice_hv.gds, "plx_cfg_dice_hv"), (build/abut/plx_abut.gds, "plx_abut")]."""
    return markdown([(top, check(gds, top)) for gds, top in layouts])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="DICE node-pair separation by net, per instance")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--markdown", action="store_true", help="print the report section")
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"error: no such file {a.gds}", file=sys.stderr)
        return 2
    insts = check(a.gds, a.top)
    if a.markdown:
        print(markdown([(a.top, insts)]), end="")
    else:
        for i in insts:
            print(f"{i.name}: " + ", ".join(f"{k} {_fmt(v)} um" for k, v in i.separations.items()))
        for m in items(insts):
            print(m)
        print(f"{a.top}: {len(insts)} {DICE} instances, {len(items(insts))} items")
    return 1 if items(insts) else 0


if __name__ == "__main__":
    sys.exit(main())
