"""plexbit's own deck: the slice numbers the kit's deck cannot see.

Three checks: the lv-to-hv NWell gap (here), the DICE node-pair separation per
placed plx_cfg_dice_hv (plexbit/signoff/dice_pairs.py) and the rails and VDDH strap
of every placed slice, unbroken and labelled (plexbit/signoff/rails.py); check()
returns the items of all three.

lv-to-hv NWell spacing by net. The kit's NW.b1 (1.80 um between NWells on
different nets) traces nets through transistor channels, so in a CMOS cell
every well looks like one net and the rule never fires. Here an NWell's net
is traced only through its N+ taps and metal, named by the pin labels; two
NWells on different named supplies (VDD vs VDDH) closer than
tech.LV_HV_WELL_GAP are reported, and so is a well with no supply at all.

    python -m plexbit.signoff.slice_deck GDS TOP
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from plexbit import tech
from plexbit.signoff import dice_pairs, placed, rails

SUPPLIES = ("VDD", "VDDH")


def _l2n(ly: db.Layout, cell: db.Cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = {n: l2n.make_layer(ly.layer(*tech.LAYERS[n]), n) for n in
         ("NWell", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    # an N+ tap: Activ in NWell, not P+ and not under a gate
    ntap = (L["Activ"] & L["NWell"]) - L["pSD"] - L["GatPoly"]
    l2n.register(ntap, "ntap")
    chain = [L["NWell"], ntap, L["Cont"], L["Metal1"], L["Via1"], L["Metal2"], L["Via2"], L["Metal3"]]
    for a in chain:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    for m in ("Metal1", "Metal2", "Metal3"):
        txt = l2n.make_text_layer(ly.layer(tech.LAYERS[m][0], tech.TEXT_DATATYPE), m + "_t")
        l2n.connect(L[m], txt)
    l2n.extract_netlist()
    return l2n, L


def check(gds: Path, top: str, gap: float = tech.LV_HV_WELL_GAP) -> list[str]:
    ly, cell = placed.read_top(gds, top)
    cell.flatten(-1, True)   # labels of sub-cells then name the nets of the whole array
    l2n, L = _l2n(ly, cell)
    wells: dict[str, db.Region] = {}
    misses = []
    for circuit in l2n.netlist().each_circuit_top_down():
        for net in circuit.each_net():
            reg = l2n.shapes_of_net(net, L["NWell"], True)
            if reg.is_empty():
                continue
            # a net's name may come from a label in a sub-cell: use the top-level name if any
            name = net.expanded_name()
            supply = next((s for s in SUPPLIES if name == s or name.startswith(s + ",") or name.endswith("," + s)), None)
            if supply is None:
                misses.append(f"NWell without a VDD/VDDH tie at {reg.bbox().to_dtype(ly.dbu)} (net {name or '?'})")
                continue
            wells.setdefault(supply, db.Region()).insert(reg)
        break  # the top circuit holds the flattened view we asked for
    d = int(round(gap / ly.dbu))
    if "VDD" in wells and "VDDH" in wells:
        pairs = wells["VDD"].merged().separation_check(wells["VDDH"].merged(), d, False, db.Metrics.Euclidian)
        for ep in pairs.each():
            misses.append(f"lv_hv_well_gap {gap:.2f} um: VDD and VDDH NWells {ep.distance() * ly.dbu:.3f} um apart at {ep.bbox().to_dtype(ly.dbu)}")
        overlap = wells["VDD"] & wells["VDDH"]
        if not overlap.is_empty():
            misses.append(f"VDD and VDDH NWells touch at {overlap.bbox().to_dtype(ly.dbu)}")
    return misses + dice_pairs.items(dice_pairs.check(gds, top)) + rails.check(gds, top)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plexbit slice deck (lv-to-hv NWell gap by net, DICE node pairs "
                                             "per instance, rails and VDDH strap per slice)")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"error: no such file {a.gds}", file=sys.stderr)
        return 2
    misses = check(a.gds, a.top)
    for m in misses[:20]:
        print(m)
    print(f"{a.top}: slice deck {len(misses)} items")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
