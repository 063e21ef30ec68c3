"""Level 1: plx_cfg_dice_hv beyond the checks every cell gets in test_10/test_11 (kit DRC,
our slice deck, kit LVS, XOR, LEF and CDL): damaged copies caught by LVS, the storage
nodes named in the layout and in the extraction, the LVS verdict's rule for labelled
internal nets, and its area beside the kit's latch and flop (UNMET.md holds a miss)."""
import re

import pytest

from plexbit.cells import declare
from plexbit.signoff import lvs
from plexbit.views import area, lefcheck

from conftest import BUILD, DICE, ROOT, damaged_gds, run_dir

LVS_DAMAGES = ("contact", "x2_cut", "swap_bl")


@pytest.mark.parametrize("kind", LVS_DAMAGES)
def test_damage_caught_by_lvs(pdk, kind):
    v = lvs.run(damaged_gds(kind, BUILD / "damage", DICE), declare.cell(DICE).schematic, DICE,
                run_dir("damage_lvs", f"{DICE}_{kind}"))
    assert not v.match, f"{kind}: LVS did not see the damage"


def test_storage_nodes_named_in_layout_and_extraction(library, extracted_dice):
    cv = library["canvases"][DICE]
    labels = {lb.text for lb in cv.labels}
    assert set(declare.cell(DICE).internal) == {"X1", "X2", "X3", "X4"} <= labels
    text = extracted_dice.read_text()
    nets = set(re.findall(r"\b(X[1-4])\b", " ".join(ln.split(None, 1)[1] for ln in text.splitlines()
                                                      if ln[:1] in "XC" and " " in ln)))
    assert nets == {"X1", "X2", "X3", "X4"}, nets


def test_unpaired_pin_is_a_mismatch_unless_declared_internal(library, monkeypatch):
    """KLayout pairs nothing with the labelled X1..X4 (the schematic has no such port) and
    still gives them status 1: the verdict accepts that only for declared internal nets."""
    v = lvs.run(library["gds"] / f"{DICE}.gds", declare.cell(DICE).schematic, DICE, run_dir("lvs_xref", DICE))
    assert v.match, v.line(DICE)
    db = next(run_dir("lvs_xref", DICE).glob("*.lvsdb"))
    monkeypatch.setattr(lvs, "_internal_nets", lambda cell: {"X1", "X2", "X3"})
    strict = lvs.read_xref(db)
    assert not strict.match and any("pin X4" in r for r in strict.reasons), strict.reasons


def test_moved_lef_pin_caught(library):
    text = library["lef"].read_text()
    block = re.search(rf"MACRO {DICE}\n.*?END {DICE}\n", text, re.S).group(0)
    pin = re.search(r"  PIN WL\n.*?  END WL\n", block, re.S).group(0)
    rect = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", pin)
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    moved = pin.replace(rect.group(0), f"RECT {x0} {y0 + 1:.3f} {x1} {y1 + 1:.3f} ;", 1)
    misses = lefcheck.check(text.replace(pin, moved), library["gds"] / "plx.gds", [DICE])
    assert any(f"{DICE}/WL" in m for m in misses), misses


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
