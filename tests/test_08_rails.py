"""Level 0: our deck's rail check (plexbit/signoff/rails.py) and shapes drawn once.

Every built slice and the abutment array pass; deliberate test bugs, copies of the
built cells edited here with klayout.db and written to tmp_path, each break one rail (a
cut, a narrowed or shifted rail, a rail short of an edge, the VDDH strap cut, a wrong or
missing label) and must give one item naming that rail. Then: no built cell holds one shape twice.
"""
from __future__ import annotations

import collections
from pathlib import Path

import klayout.db as db
import pytest

import damages as dm
from plexbit import tech
from plexbit.build import generators
from plexbit.signoff import abut, rails, slice_deck

CELLS = list(generators())
DICE = "plx_cfg_dice_hv"
CUT = 0.1        # gap cut out of a rail
NICK = 0.005     # narrowing / shortening: one grid step


def _frame(gds: Path, cell: str) -> tuple[float, float]:
    ly = db.Layout()
    ly.read(str(gds))
    box = dm.boundary(ly.cell(cell))
    return box.width() * ly.dbu, box.height() * ly.dbu


def rails_of(library, cell: str) -> tuple[float, list[rails.Rail]]:
    """The cell's width and the rails (and strap) it must carry."""
    width, height = _frame(library["gds"] / f"{cell}.gds", cell)
    return width, rails.expected_rails(cell, height)


def edited(src: Path, cell: str, out: Path, remove=(), add=(), relabel=None) -> Path:
    """A copy of src with boxes (layer, x0, y0, x1, y1 in um) cut out of a layer by a Region
    boolean, boxes added, and labels renamed ((layer, old, new); new None deletes it)."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    for layer, *box in remove:
        dm.cut(top, layer, db.Box(*map(dm.nm, box)))
    for layer, *box in add:
        dm.add_box(top, layer, *box)
    if relabel:
        layer, old, new = relabel
        shapes = top.shapes(dm.layer(top, layer, tech.TEXT_DATATYPE))
        hit = next(s for s in shapes.each() if s.is_text() and s.text_string == old)
        if new is None:
            shapes.erase(hit)
        else:
            hit.text_string = new
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def one_item(items: list[str], rail: rails.Rail, *words: str) -> str:
    assert len(items) == 1, items
    item = items[0]
    assert f"rail {rail.net} y={rail.y:.3f}" in item, item
    for w in words:
        assert w in item, item
    return item


# --- the built library passes --------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(library, cell):
    assert rails.check(library["gds"] / f"{cell}.gds", cell) == []


def test_abutment_array_passes(library, tmp_path):
    path = abut.build(library["gds"] / "plx.gds", tmp_path / f"{abut.TOP}.gds")
    assert rails.check(path, abut.TOP) == []
    ly = db.Layout()
    ly.read(str(path))
    found = collections.Counter(p.cell for p in rails.placements(ly, ly.cell(abut.TOP)))
    bands = len(abut.PLX_BANDS)
    assert found == {"plx_lblc": 2 * bands, DICE: 2 * len(abut.DICE_SLOTS),
                     "plx_fill_2": bands * abut.SLICE_ROWS, "plx_fill_1": bands * abut.SLICE_ROWS}, found


# --- planted: one rail broken at a time -------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_rail_cut_is_named(library, cell, tmp_path):
    """Each rail and the strap in turn, cut 0.1 um in the middle: one item, that rail."""
    width, expected = rails_of(library, cell)
    x0, x1 = width / 2 - CUT / 2, width / 2 + CUT / 2
    for k, rail in enumerate(expected):
        y0, y1 = rail.y - rail.width / 2, rail.y + rail.width / 2
        path = edited(library["gds"] / f"{cell}.gds", cell, tmp_path / str(k) / f"{cell}.gds",
                      remove=[(rail.layer, x0, y0, x1, y1)])
        one_item(rails.check(path, cell), rail, f"{rail.layer} broken at x {x0:.3f}..{x1:.3f}")


def test_dice_pass_through_vdd_cut(library, tmp_path):
    """The DICE's VDD rail feeds no device (LVS drops it): only our deck sees it cut."""
    width, expected = rails_of(library, DICE)
    vdd = next(r for r in expected if r.net == "VDD")
    assert vdd.y == pytest.approx(tech.ROW_H)
    path = edited(library["gds"] / f"{DICE}.gds", DICE, tmp_path / f"{DICE}.gds",
                  remove=[("Metal1", 2.0, vdd.y - vdd.width / 2, 2.0 + CUT, vdd.y + vdd.width / 2)])
    one_item(rails.check(path, DICE), vdd, "Metal1 broken at x 2.000..2.100")


@pytest.mark.parametrize("cell", ["plx_lblc", DICE])
def test_strap_cut(library, cell, tmp_path):
    width, expected = rails_of(library, cell)
    strap = next(r for r in expected if r.net == "VDDH")
    assert strap.layer == "Metal3" and strap.y == tech.slice_value("vddh_strap_y")
    path = edited(library["gds"] / f"{cell}.gds", cell, tmp_path / f"{cell}.gds",
                  remove=[("Metal3", 1.0, strap.y - strap.width / 2, 1.0 + CUT, strap.y + strap.width / 2)])
    one_item(rails.check(path, cell), strap, "Metal3 broken at x 1.000..1.100")


@pytest.mark.parametrize("cell", ["plx_lblc", DICE, "plx_fill_1"])
@pytest.mark.parametrize("how", ["narrowed", "shifted", "short_left", "short_right"])
def test_narrowed_shifted_or_short_rail_fails(library, cell, how, tmp_path):
    """5 nm off one side along the whole rail, the rail moved up 10 nm, or 5 nm short of an edge."""
    width, expected = rails_of(library, cell)
    rail = expected[1]                  # the first VDD rail
    lo, hi = rail.y - rail.width / 2, rail.y + rail.width / 2
    edit, words = {
        "narrowed": (dict(remove=[("Metal1", 0, hi - NICK, width, hi)]), "narrowed or shifted"),
        "shifted": (dict(remove=[("Metal1", 0, lo, width, lo + 2 * NICK)],
                         add=[("Metal1", 0, hi, width, hi + 2 * NICK)]), "narrowed or shifted"),
        "short_left": (dict(remove=[("Metal1", 0, lo, NICK, hi)]), "stops short of the left edge"),
        "short_right": (dict(remove=[("Metal1", width - NICK, lo, width, hi)]), "stops short of the right edge"),
    }[how]
    path = edited(library["gds"] / f"{cell}.gds", cell, tmp_path / f"{cell}.gds", **edit)
    one_item(rails.check(path, cell), rail, words)


def test_only_the_broken_rail_is_named(library, tmp_path):
    """plx_lblc has four rails and a strap; the third (VSS at 7.56) cut: only it is named."""
    width, expected = rails_of(library, "plx_lblc")
    assert len(expected) == 5
    rail = expected[2]
    path = edited(library["gds"] / "plx_lblc.gds", "plx_lblc", tmp_path / "plx_lblc.gds",
                  remove=[("Metal1", 3.0, rail.y - rail.width / 2, 3.0 + CUT, rail.y + rail.width / 2)])
    items = rails.check(path, "plx_lblc")
    one_item(items, rail, "plx_lblc at (0.000, 0.000) r0: rail VSS y=7.560: Metal1 broken at x 3.000..3.100")
    assert all(f"y={r.y:.3f}" not in items[0] for r in expected if r is not rail)
    # and the deck's one entry point reports it among its items
    assert items[0] in slice_deck.check(path, "plx_lblc")


@pytest.mark.parametrize("new,words", [("VDD", ("no label VSS", "also carries label VDD")),
                                       (None, ("no label VSS",))], ids=["wrong", "missing"])
def test_wrong_or_missing_label(library, tmp_path, new, words):
    cell = "plx_fill_2"
    _, expected = rails_of(library, cell)
    path = edited(library["gds"] / f"{cell}.gds", cell, tmp_path / f"{cell}.gds", relabel=("Metal1", "VSS", new))
    items = rails.check(path, cell)
    assert len(items) == len(words), items
    for w in words:
        assert any(w in m and "rail VSS y=0.000" in m for m in items), items


def test_cut_in_every_placed_instance(library, tmp_path):
    """plx_fill_1 cut in the library: each of its instances in the array (R0 and mirrored)
    is named at its own place, the gap in the cell's own frame; but where a kit cell's
    VSS rail in the row beside lies over the cut, the top's Metal1 is unbroken: no item."""
    width, expected = rails_of(library, "plx_fill_1")
    vss = expected[0]
    x0 = width / 2 - CUT / 2
    lib = edited(library["gds"] / "plx.gds", "plx_fill_1", tmp_path / "lib" / "plx.gds",
                 remove=[("Metal1", x0, -vss.width / 2, x0 + CUT, vss.width / 2)])
    items = rails.check(abut.build(lib, tmp_path / f"{abut.TOP}.gds"), abut.TOP)
    # row r's VSS boundary: its bottom on an even row (R0), its top on an odd one (MX)
    vss_at = lambda r: r + r % 2  # noqa: E731
    kit_vss = {vss_at(k) for k in abut.KIT_ROWS}
    rows = [r for b in abut.PLX_BANDS for r in range(b, b + abut.SLICE_ROWS)]
    broken = [r for r in rows if vss_at(r) not in kit_vss]
    assert len(broken) < len(rows)          # the array does hold the covered case
    assert len(items) == len(broken), items
    assert all(m.startswith("plx_fill_1 at (") and f"rail VSS y=0.000: Metal1 broken at x {x0:.3f}..{x0 + CUT:.3f}" in m
               for m in items), items
    places = [m.split(":")[0] for m in items]
    assert [round(float(p.split(", ")[1].split(")")[0]) / tech.ROW_H) for p in places] == broken, places
    assert {p.rsplit(" ", 1)[1] for p in places} == {"r0", "m0"}


def test_bad_input_is_an_error(library, tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        rails.check(tmp_path / "none.gds", "plx_lblc")
    with pytest.raises(SystemExit, match="no cell"):
        rails.check(library["gds"] / "plx_lblc.gds", "nosuchcell")
    assert rails.main([str(tmp_path / "none.gds"), "plx_lblc"]) == 2
    assert rails.main([str(library["gds"] / "plx_lblc.gds"), "nosuchcell"]) == 2
    assert slice_deck.main([str(tmp_path / "none.gds"), "plx_lblc"]) == 2


def test_top_without_slices_is_not_a_pass(tmp_path):
    ly = db.Layout()
    ly.create_cell("empty")
    ly.write(str(tmp_path / "empty.gds"))
    assert rails.check(tmp_path / "empty.gds", "empty")


# --- each shape drawn once --------------------------------------------------------

def doubles(gds: Path) -> list[str]:
    """Shapes that occur more than once in one cell on one layer (any layer, texts too)."""
    ly = db.Layout()
    ly.read(str(gds))
    out = []
    for cell in ly.each_cell():
        for li in ly.layer_indexes():
            seen = collections.Counter(str(s) for s in cell.shapes(li).each())
            out += [f"{cell.name} {ly.get_info(li)}: {s} x{n}" for s, n in seen.items() if n > 1]
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_no_shape_drawn_twice(library, cell):
    assert doubles(library["gds"] / f"{cell}.gds") == []


def test_a_shape_drawn_twice_is_caught(library, tmp_path):
    ly = db.Layout()
    ly.read(str(library["gds"] / "plx_lblc.gds"))
    conts = ly.top_cell().shapes(dm.layer(ly.top_cell(), "Cont"))
    first = next(conts.each())
    conts.insert(first)
    ly.write(str(tmp_path / "plx_lblc.gds"))
    found = doubles(tmp_path / "plx_lblc.gds")
    assert len(found) == 1 and "6/0" in found[0] and str(first) in found[0], found
