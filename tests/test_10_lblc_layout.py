"""Level 1: plx_lblc, plx_fill and plx_cfg_dice_hv layouts: kit DRC, own slice deck, kit LVS, abutment, own-layout XOR."""
import pytest

from plexbit import tech
from plexbit.build import generators
from plexbit.cells import declare
from plexbit.signoff import abut, drc, lvs, slice_deck, xor

from conftest import BUILD, ncpu, run_dir

CELLS = list(generators())
# cells with devices; a filler has none (its rails and taps are checked by DRC, the deck
# and the routed block's LVS, where it is a sub-circuit)
LVS_CELLS = [c for c in CELLS if declare.cell(c).kind != "fill"]


@pytest.mark.parametrize("cell", CELLS)
def test_slice_numbers(library, cell):
    cv = library["canvases"][cell]
    steps = cv.width / tech.STEP_W
    rows = cv.height / tech.ROW_H
    assert abs(steps - round(steps)) < 1e-6, f"{cell}: width {cv.width} not in {tech.STEP_W} um steps"
    assert abs(rows - round(rows)) < 1e-6, f"{cell}: height {cv.height} not whole kit rows"
    rails = [r for r in cv.rects if r.layer == "Metal1" and r.x0 <= 0 and r.x1 >= cv.width
             and abs((r.y1 - r.y0) - tech.RAIL_W) < 1e-6]
    assert len(rails) == round(rows) + 1, f"{cell}: a Metal1 rail on every row boundary"
    for r in rails:
        k = round((r.y0 + r.y1) / 2 / tech.ROW_H)
        assert r.net == ("VSS" if k % 2 == 0 else "VDD"), f"{cell}: rail {k} in the kit order"
    assert not [r for r in cv.rects if r.net == "VDDH" and r.layer == "Metal1" and r in rails]


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc(library, cell):
    counts = drc.run(library["gds"] / f"{cell}.gds", cell, run_dir("drc", cell), ncpu())
    assert not counts, f"{cell}: {sum(counts.values())} DRC items: {dict(counts)}"


@pytest.mark.parametrize("cell", CELLS)
def test_slice_deck(library, cell):
    misses = slice_deck.check(library["gds"] / f"{cell}.gds", cell)
    assert not misses, misses[:3]


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_kit_lvs(library, cell):
    """Through the port-order wrapper, strict pins (lvs.run_cell); Magic with netgen is test_09's."""
    v = lvs.run_cell(library["gds"] / f"{cell}.gds", library["cdl"], cell, run_dir("lvs", cell))
    assert v.match, v.line(cell)


@pytest.fixture(scope="module")
def abutment(library):
    return abut.build(library["gds"] / "plx.gds", BUILD / "abut" / "plx_abut.gds")


def test_abutment_drc(abutment):
    counts = drc.run(abutment, abut.TOP, run_dir("drc", abut.TOP), ncpu())
    assert not counts, f"abutment array: {dict(counts)}"


def test_abutment_slice_deck(abutment):
    assert not slice_deck.check(abutment, abut.TOP)


def test_abutment_deck_lists_every_dice(abutment):
    """The DICE pairs are measured in every placed DICE, in all four orientations."""
    from plexbit.signoff import dice_pairs
    insts = dice_pairs.check(abutment, abut.TOP)
    assert len(insts) == 2 * len(abut.DICE_SLOTS), [i.name for i in insts]
    assert {i.name.rsplit(" ", 1)[1] for i in insts} == {"r0", "m90", "m0", "r180"}
    report = dice_pairs.markdown([(abut.TOP, insts)])
    for i in insts:
        assert None not in i.separations.values() and not i.items, (i.name, i.separations, i.items)
        assert i.name in report


def test_own_layout_xor(library):
    equals, n = xor.find_equals([library["gds"] / f"{c}.gds" for c in CELLS], xor.kit_gds())
    assert n >= len(CELLS) * 100, "compared against every kit cell"
    assert not equals, equals


def test_xor_finds_a_copied_kit_cell(tmp_path):
    """The XOR proof is only worth something if it sees a renamed kit cell."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(xor.kit_gds()[0]))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell("renamed").copy_tree(src.cell("sg13g2_inv_1"))
    ly.write(str(tmp_path / "copy.gds"))
    equals, _ = xor.find_equals([tmp_path / "copy.gds"], xor.kit_gds())
    assert any("sg13g2_inv_1" in e for e in equals)
