"""Level 1: the DICE node-pair separation of our slice deck (plexbit/signoff/dice_pairs.py).

First its gates, on small layouts drawn here in tmp_path (Activ, GatPoly, Cont, Metal1
and labels; a cell named like the DICE, so the deck takes it for one): each pair just
inside and just past dice_pair_sep, straight and diagonal, a missing label, nodes
traced through a poly jumper and the via stack, and instances side by side and
flipped. Then the real cell and the abutment array (its damaged copies are test_12's).
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db
import pytest

from plexbit import tech
from plexbit.signoff import dice_pairs, slice_deck

from conftest import BUILD, DICE, ROOT

SEP = tech.slice_value("dice_pair_sep")
W, H = 14 * tech.STEP_W, 2 * tech.ROW_H     # 6.72 x 7.56, two kit rows like the DICE
PAD = 0.5                                   # node diffusion: 0.5 x 0.5 um


def nm(v: float) -> int:
    return int(round(v * 1000))


class Sketch:
    """A DICE stand-in: one S/D diffusion per node, contacted to a labelled Metal1 pad."""

    def __init__(self, ly: db.Layout, name: str = DICE):
        self.ly, self.cell = ly, ly.create_cell(name)
        self.box(db.Box(0, 0, nm(W), nm(H)), "prBoundary")

    def box(self, b: db.Box, layer: str, datatype: int | None = None):
        num, dt = tech.LAYERS[layer]
        self.cell.shapes(self.ly.layer(num, dt if datatype is None else datatype)).insert(b)

    def label(self, text: str, x: float, y: float, layer: str = "Metal1"):
        t = db.Text(text, db.Trans(nm(x), nm(y)))
        self.cell.shapes(self.ly.layer(tech.LAYERS[layer][0], tech.TEXT_DATATYPE)).insert(t)

    def node(self, name: str | None, x: float, y: float, diffusion: bool = True, labelled: bool = True):
        """Pad with its lower-left at (x, y): Activ, one contact, Metal1, the label."""
        cx, cy = x + PAD / 2, y + PAD / 2
        if diffusion:
            self.box(db.Box(nm(x), nm(y), nm(x + PAD), nm(y + PAD)), "Activ")
            self.box(db.Box(nm(cx - 0.08), nm(cy - 0.08), nm(cx + 0.08), nm(cy + 0.08)), "Cont")
        self.box(db.Box(nm(x), nm(y), nm(x + PAD), nm(y + PAD)), "Metal1")
        if labelled and name:
            self.label(name, cx, cy)


def dice(tmp: Path, x13=(0.3, 0.8 + 5.2, 1.0), x24=(0.3, 0.8 + 5.2, 5.0), dy13: float = 0.0,
         skip_label: str | None = None, no_diffusion: str | None = None) -> Path:
    """A stand-in DICE: X1 at x13[0], X3 at x13[1] (both at y x13[2], X3 raised by dy13);
    X2 and X4 likewise on x24. Written to tmp/<DICE>.gds."""
    ly = db.Layout()
    ly.dbu = 0.001
    s = Sketch(ly)
    for n, x, y in (("X1", x13[0], x13[2]), ("X3", x13[1], x13[2] + dy13),
                    ("X2", x24[0], x24[2]), ("X4", x24[1], x24[2])):
        s.node(n, x, y, diffusion=n != no_diffusion, labelled=n != skip_label)
    path = tmp / f"{DICE}.gds"
    ly.write(str(path))
    return path


def at_gap(gap: float, pair=("X1", "X3"), tmp: Path = None) -> Path:
    """X3 (or X4) a horizontal gap from X1 (or X2), the other pair far apart."""
    row = (0.3, 0.3 + PAD + gap)
    far = (0.3, 0.3 + PAD + 5.3)
    if pair == ("X1", "X3"):
        return dice(tmp, x13=(*row, 1.0), x24=(*far, 5.0))
    return dice(tmp, x13=(*far, 1.0), x24=(*row, 5.0))


def only(insts):
    assert len(insts) == 1, [i.name for i in insts]
    return insts[0]


# --- gates: straight ----------------------------------------------------------

@pytest.mark.parametrize("pair", [("X1", "X3"), ("X2", "X4")], ids=["X1-X3", "X2-X4"])
@pytest.mark.parametrize("gap,fails", [(SEP - 0.01, True), (SEP, False), (SEP + 0.01, False)],
                         ids=["4.99", "5.00", "5.01"])
def test_pair_gap_gate(tmp_path, pair, gap, fails):
    inst = only(dice_pairs.check(at_gap(gap, pair, tmp_path), DICE))
    key = "-".join(pair)
    assert inst.separations[key] == pytest.approx(gap, abs=1e-9), inst.separations
    hits = [m for m in inst.items if "dice_pair_sep" in m and key in m]
    assert bool(hits) == fails, inst.items
    assert len(inst.items) == len(hits), inst.items     # nothing else is wrong with the sketch
    # and the deck's one entry point reports the same (the sketch draws no rails: its
    # rail items, which test_08 judges, are left aside)
    misses = [m for m in slice_deck.check(at_gap(gap, pair, tmp_path), DICE) if "dice_pair_sep" in m]
    assert bool(misses) == fails, misses


# --- gates: diagonal (Euclidean, no facing edges) -------------------------------

@pytest.mark.parametrize("dy,fails", [(3.999, True), (4.001, False)], ids=["inside", "outside"])
def test_diagonal_gate(tmp_path, dy, fails):
    """X3 3.0 um to the right of X1 and dy above it: sqrt(9 + dy^2) = 4.9994 or 5.0008."""
    path = dice(tmp_path, x13=(0.3, 0.8 + 3.0, 0.3), dy13=PAD + dy, x24=(0.3, 6.0, 6.5))
    inst = only(dice_pairs.check(path, DICE))
    expect = math.hypot(3.0, dy)
    assert inst.separations["X1-X3"] == pytest.approx(math.floor(expect * 1000) / 1000, abs=1e-9)
    assert bool(inst.items) == fails, inst.items


def test_measure_agrees_with_klayout_separation_check(tmp_path):
    """The exhaustive edge measure and KLayout's own Euclidean separation check agree at the limit."""
    d = nm(SEP)
    for gap, dy in ((SEP - 0.01, None), (SEP, None), (3.0, 3.999), (3.0, 4.001)):
        a = db.Region(db.Box(0, 0, nm(PAD), nm(PAD)))
        off = (nm(PAD + gap), 0) if dy is None else (nm(PAD + gap), nm(PAD + dy))
        b = db.Region(db.Box(off[0], off[1], off[0] + nm(PAD), off[1] + nm(PAD)))
        mine = dice_pairs.min_distance(a, b)[0] < d
        kl = not a.separation_check(b, d, False, db.Metrics.Euclidian).is_empty()
        assert mine == kl, (gap, dy)


# --- nodes missing, traced, shorted ---------------------------------------------

@pytest.mark.parametrize("node", ["X1", "X4"])
def test_missing_label_is_an_item(tmp_path, node):
    inst = only(dice_pairs.check(dice(tmp_path, skip_label=node), DICE))
    assert any(f"no label {node}" in m for m in inst.items), inst.items
    assert any(f"no label {node}" in m for m in slice_deck.check(tmp_path / f"{DICE}.gds", DICE))


def test_node_without_diffusion_is_an_item(tmp_path):
    inst = only(dice_pairs.check(dice(tmp_path, no_diffusion="X3"), DICE))
    assert any("node X3: no drain/source diffusion" in m for m in inst.items), inst.items
    assert inst.separations["X1-X3"] is None


def three_nodes() -> tuple[db.Layout, "Sketch"]:
    """A layout with X1, X2 and X4 drawn clear of each other; the test places X3."""
    ly = db.Layout()
    ly.dbu = 0.001
    s = Sketch(ly)
    s.node("X1", 0.3, 1.0)
    s.node("X2", 0.3, 5.0)
    s.node("X4", 0.3 + PAD + 5.3, 5.0)
    return ly, s


def test_gate_and_other_nets_are_no_diffusion_of_the_node(tmp_path):
    """A transistor beside X1: its gate Activ and its source (another net) are closer than
    the limit, its drain (X3) is 5.00 away: no item."""
    ly, s = three_nodes()
    x3 = 0.3 + PAD + SEP                                    # X3 drain pad starts here
    s.box(db.Box(nm(x3 - 1.2), nm(1.0), nm(x3 + PAD), nm(1.0 + PAD)), "Activ")   # source | gate | drain
    s.box(db.Box(nm(x3 - 0.5), nm(0.6), nm(x3), nm(1.9)), "GatPoly")
    s.node("X3", x3, 1.0)
    s.node("VSS", x3 - 1.2, 1.0, diffusion=False)           # source pad on its own net
    s.box(db.Box(nm(x3 - 0.93), nm(1.17), nm(x3 - 0.77), nm(1.33)), "Cont")
    ly.write(str(tmp_path / "t.gds"))
    inst = only(dice_pairs.check(tmp_path / "t.gds", DICE))
    assert inst.separations["X1-X3"] == pytest.approx(SEP, abs=1e-9)
    assert not inst.items, inst.items


def test_node_traced_through_poly_and_via_stack(tmp_path):
    """X3's diffusion is reached from its Metal4 label only through Metal1, a poly jumper and
    the Via1-Via3 stack; it sits 4.99 from X1, which must be seen."""
    ly, s = three_nodes()
    x3 = 0.3 + PAD + SEP - 0.01
    s.node(None, x3, 1.0)                                   # X3 diffusion, unlabelled pad
    s.box(db.Box(nm(x3), nm(1.4), nm(x3 + PAD), nm(3.0)), "Metal1")
    s.box(db.Box(nm(x3), nm(2.6), nm(x3 + PAD), nm(4.0)), "GatPoly")    # poly jumper
    s.box(db.Box(nm(x3 + 0.17), nm(2.72), nm(x3 + 0.33), nm(2.88)), "Cont")
    s.box(db.Box(nm(x3 + 0.17), nm(3.72), nm(x3 + 0.33), nm(3.88)), "Cont")
    s.box(db.Box(nm(x3), nm(3.6), nm(x3 + PAD), nm(4.0)), "Metal1")
    for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
        s.box(db.Box(nm(x3 + 0.155), nm(3.705), nm(x3 + 0.345), nm(3.895)), via)
        s.box(db.Box(nm(x3), nm(3.6), nm(x3 + PAD), nm(4.0)), metal)
    s.label("X3", x3 + 0.25, 3.8, "Metal4")
    ly.write(str(tmp_path / "t.gds"))
    inst = only(dice_pairs.check(tmp_path / "t.gds", DICE))
    assert inst.separations["X1-X3"] == pytest.approx(SEP - 0.01, abs=1e-9)
    assert any("X1-X3" in m for m in inst.items), inst.items


def test_shorted_nodes_are_an_item(tmp_path):
    path = dice(tmp_path)
    ly = db.Layout()
    ly.read(str(path))
    c = ly.cell(DICE)
    c.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(db.Box(nm(0.3), nm(1.0), nm(6.5), nm(1.2)))
    ly.write(str(path))
    inst = only(dice_pairs.check(path, DICE))
    assert any("X1, X3 shorted" in m for m in inst.items), inst.items
    assert inst.separations["X1-X3"] == 0.0


# --- instances ------------------------------------------------------------------

def array(tmp: Path, cell_gds: Path) -> Path:
    """Three instances: A at x=0, B right beside it (A's X3 0.52 from B's X1), C flipped in x
    on an odd row (mirrored in y, as the placer orients it: R180)."""
    ly = db.Layout()
    ly.read(str(cell_gds))
    top = ly.create_cell("arr")
    c = ly.cell(DICE).cell_index()
    top.insert(db.CellInstArray(c, db.Trans(db.Trans.R0, 0, 0)))
    top.insert(db.CellInstArray(c, db.Trans(db.Trans.R0, nm(W), 0)))
    top.insert(db.CellInstArray(c, db.Trans(db.Trans.R180, nm(3 * W), nm(H + tech.ROW_H))))
    path = tmp / "arr.gds"
    ly.write(str(path))
    return path


def test_every_instance_reported_and_checked_alone(tmp_path):
    path = array(tmp_path, dice(tmp_path))
    insts = dice_pairs.check(path, "arr")
    assert [i.name.split(" ")[-1] for i in insts] == ["r0", "r0", "r180"], [i.name for i in insts]
    assert [i.box.left for i in insts] == [0, nm(W), nm(2 * W)]
    for i in insts:
        assert i.separations == {"X1-X3": pytest.approx(5.2), "X2-X4": pytest.approx(5.2)}, i.name
        assert not i.items, i.items       # A's X3 next to B's X1 is no pair
    # the sketches draw no rails (test_08 judges the deck's rail items): no pair item
    assert not [m for m in slice_deck.check(path, "arr") if "dice_pair_sep" in m or "node" in m]
    md = dice_pairs.markdown([("arr", insts)])
    assert all(i.name in md for i in insts)


def test_same_label_in_two_instances_stays_two_nets(tmp_path):
    """KLayout keeps unconnected nets with one label apart unless told to join them: the
    per-instance assignment rests on it."""
    path = array(tmp_path, dice(tmp_path))
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell("arr")
    top.flatten(-1, True)
    l2n, _, _ = dice_pairs._extract(ly, top)
    names = [n.name for c in l2n.netlist().each_circuit() for n in c.each_net()]
    assert names.count("X1") == 3, names


def test_one_bad_instance_of_three(tmp_path):
    path = array(tmp_path, dice(tmp_path))
    ly = db.Layout()
    ly.read(str(path))
    # widen C's X3 (top coordinates: C is R180, so its X3 sits at its left) towards its X1
    c = [i for i in dice_pairs.check(path, "arr")][2]
    top = ly.cell("arr")
    x1c = c.box.right - nm(0.3)                       # C's X1 right edge (mirrored)
    y = c.box.top - nm(1.0)
    top.shapes(ly.layer(*tech.LAYERS["Activ"])).insert(db.Box(x1c - nm(PAD + 5.2), y - nm(PAD),
                                                              x1c - nm(PAD + 4.99), y))
    ly.write(str(path))
    insts = dice_pairs.check(path, "arr")
    assert [bool(i.items) for i in insts] == [False, False, True], [i.items for i in insts]
    assert insts[2].separations["X1-X3"] == pytest.approx(4.99)


def test_nested_and_arrayed_instances(tmp_path):
    """Instances inside a sub-cell, as a GDS array (AREF), the sub-cell placed twice (once
    mirrored): each member is found where it lands."""
    ly = db.Layout()
    ly.read(str(dice(tmp_path)))
    top, mid = ly.create_cell("arr"), ly.create_cell("mid")
    mid.insert(db.CellInstArray(ly.cell(DICE).cell_index(), db.Trans(0, 0), db.Vector(nm(W), 0),
                                db.Vector(0, nm(H)), 3, 1))
    top.insert(db.CellInstArray(mid.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(mid.cell_index(), db.Trans(db.Trans.M0, 0, nm(4 * H))))
    ly.write(str(tmp_path / "nested.gds"))
    insts = dice_pairs.check(tmp_path / "nested.gds", "arr")
    assert [(i.box.left, i.box.bottom) for i in insts] == [(nm(k * W), y) for y in (0, nm(3 * H)) for k in range(3)]
    assert all(not i.items and i.separations["X1-X3"] == pytest.approx(5.2) for i in insts)


def test_bad_input_exits_nonzero(tmp_path):
    assert dice_pairs.main([str(tmp_path / "none.gds"), DICE]) == 2
    with pytest.raises(SystemExit, match="no cell"):
        dice_pairs.check(dice(tmp_path), "nosuchcell")


# --- the real cell --------------------------------------------------------------

def test_built_cell_passes(library):
    inst = only(dice_pairs.check(library["gds"] / f"{DICE}.gds", DICE))
    assert not inst.items, inst.items
    for key in ("X1-X3", "X2-X4"):
        assert inst.separations[key] is not None and inst.separations[key] >= SEP, inst.separations
    report = dice_pairs.report_section([(library["gds"] / f"{DICE}.gds", DICE)])
    print(report)
    assert f"| {inst.separations['X1-X3']:.3f} | {inst.separations['X2-X4']:.3f} | 0 |" in report


def test_committed_report_states_the_measured_separations(library):
    """reports/dice_hardening.md's separation rows (the cell and every instance of the
    abutment array) are what the deck measures now."""
    from plexbit.signoff import abut
    from report_rows import differences, table_rows
    array = abut.build(library["gds"] / "plx.gds", BUILD / "abut_report" / f"{abut.TOP}.gds")
    fresh = dice_pairs.markdown([(DICE, dice_pairs.check(library["gds"] / f"{DICE}.gds", DICE)),
                                 (abut.TOP, dice_pairs.check(array, abut.TOP))])
    committed = (ROOT / "reports" / "dice_hardening.md").read_text()
    rows = lambda t: {k: v for k, v in table_rows(t, "").items() if k[0] in (DICE, abut.TOP) and " at (" in k[1]}  # noqa: E731
    assert len(rows(fresh)) == 1 + len(abut.DICE_SLOTS) * 2
    assert not differences(rows(fresh), rows(committed), {0: 0, 1: 0}), differences(rows(fresh), rows(committed), {0: 0, 1: 0})
