"""Level 1: damaged copies of plx_lblc, each caught by the check its name promises."""
import re

import pytest

from plexbit.cells import declare
from plexbit.signoff import drc, lvs, slice_deck
from plexbit.views import lefcheck

from conftest import BUILD, damaged_gds, ncpu, run_dir

LBLC = declare.cell("plx_lblc")
SCHEMATIC = LBLC.schematic
# the check that catches each of the generator's named damages (the tests below)
CAUGHT_BY = {"m1_space": "kit DRC", "well_gap": "own deck", "contact": "kit LVS",
             "swap_in": "kit LVS", "vbias_cut": "kit LVS"}


def damaged(kind: str):
    return damaged_gds(kind, BUILD / "damage")


def test_every_damage_has_a_check():
    assert set(CAUGHT_BY) == set(LBLC.damages), "a damage of plx_lblc's generator without a test here"


def test_spacing_cut_caught_by_kit_drc(pdk):
    counts = drc.run(damaged("m1_space"), "plx_lblc", run_dir("damage_drc", "m1_space"), ncpu())
    assert counts.get("M1.b", 0) >= 1, dict(counts)


def test_well_gap_cut_caught_by_own_deck(pdk):
    misses = slice_deck.check(damaged("well_gap"), "plx_lblc")
    assert any("lv_hv_well_gap" in m for m in misses), misses


@pytest.mark.parametrize("kind", ["contact", "swap_in", "vbias_cut"])
def test_connectivity_damage_caught_by_lvs(pdk, kind):
    v = lvs.run(damaged(kind), SCHEMATIC, "plx_lblc", run_dir("damage_lvs", kind))
    assert not v.match, f"{kind}: LVS did not see the damage"


def test_moved_lef_pin_caught_by_lef_check(library):
    text = library["lef"].read_text()
    # move the first RECT of the data pin by one micron to the right
    d = LBLC.data
    block = re.search(rf"  PIN {d}\n.*?  END {d}\n", text, re.S).group(0)
    rect = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", block)
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    moved = block.replace(rect.group(0), f"RECT {x0 + 1:.3f} {y0} {x1 + 1:.3f} {y1} ;", 1)
    misses = lefcheck.check(text.replace(block, moved), library["gds"] / "plx.gds", ["plx_lblc"])
    assert any(f"plx_lblc/{d}" in m for m in misses), misses
