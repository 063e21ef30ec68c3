"""Level 1: plx_cfg_dice_hv beyond the checks every cell gets in test_10/test_11 (kit DRC,
our slice deck, kit LVS, XOR, LEF and CDL; its damages are test_12's): the storage nodes
named in the layout (on a layer that makes no pin) and in the extraction, strict pins on
both LVS engines, and its area beside the kit's latch and flop (UNMET.md holds a miss)."""
import re

import pytest

import klayout.db as db

from plexbit import tech
from plexbit.cells import declare
from plexbit.signoff import lvs, netgen_lvs
from plexbit.views import area

from conftest import DICE, ROOT, run_dir

def test_storage_nodes_named_in_layout_and_extraction(library, extracted_dice):
    cv = library["canvases"][DICE]
    notes = {lb.text for lb in cv.notes}
    assert set(declare.cell(DICE).internal) == {"X1", "X2", "X3", "X4"} == notes
    assert not {"X1", "X2", "X3", "X4"} & {lb.text for lb in cv.labels}, "a storage node labelled as a pin"
    text = extracted_dice.read_text()
    nets = set(re.findall(r"\b(X[1-4])\b", " ".join(ln.split(None, 1)[1] for ln in text.splitlines()
                                                      if ln[:1] in "XC" and " " in ln)))
    assert nets == {"X1", "X2", "X3", "X4"}, nets


@pytest.mark.parametrize("engine", ["klayout", "netgen"])
def test_a_storage_node_made_a_pin_fails_lvs(library, tmp_path, engine):
    """Strict pins.  A deliberate test bug: a copy whose X1 is labelled on Metal1's pin
    text layer over a pin shape has a layout pin that the schematic has no port for, and
    both engines fail it; the intact cell (test_10, test_09) passes."""
    ly = db.Layout()
    ly.read(str(library["gds"] / f"{DICE}.gds"))
    top = ly.cell(DICE)
    note = next(s.text for s in top.shapes(ly.layer(*tech.LAYERS[tech.NOTE_LAYER])).each()
                if s.is_text() and s.text_string == "X1")
    m1 = db.Region(top.shapes(ly.layer(*tech.LAYERS["Metal1"])))
    under = next(p for p in m1.merged().each() if p.bbox().contains(note.trans.disp.to_p()))
    top.shapes(ly.layer(tech.LAYERS["Metal1"][0], tech.PIN_DATATYPE)).insert(under)
    top.shapes(ly.layer(tech.LAYERS["Metal1"][0], tech.TEXT_DATATYPE)).insert(note)
    gds = tmp_path / f"{DICE}.gds"
    ly.write(str(gds))
    run = {"klayout": lvs.run_cell, "netgen": netgen_lvs.run_cell}[engine]
    v = run(gds, declare.cell(DICE).schematic, DICE, run_dir(f"lvs_pin_{engine}", DICE))
    assert not v.match, v.line(DICE)
    assert any("X1" in r for r in v.reasons), v.reasons[:4]


def test_area_beside_the_kit_latch_and_flop(library):
    """The area figure is the drawn boundary; over its target it must stand in UNMET.md
    with the measured value."""
    cv = library["canvases"][DICE]
    rows = area.compare(DICE, cv.width, cv.height)
    assert [r.cell for r in rows] == [DICE, *area.KIT_REFERENCES]
    ours = rows[0].area
    assert ours == pytest.approx(cv.width * cv.height)
    assert rows[1].area == pytest.approx(8.16 * 3.78)       # sg13g2_dlhq_1 in the kit's LEF
    unmet = (ROOT / "UNMET.md").read_text()
    row = next((ln for ln in unmet.splitlines() if ln.startswith(f"| {DICE} area")), None)
    if ours > area.DICE_TARGET:
        assert row and f"{ours:.2f}" in row, f"{DICE} is {ours:.2f} um2 > {area.DICE_TARGET}: UNMET.md needs the row"
    else:
        assert row is None, "the area target is met: drop the UNMET.md row"


@pytest.mark.parametrize("measured, met", [(100.0, True), (100.01, False), (99.99, True)])
def test_area_gate(measured, met):
    assert area.meets(measured) is met
