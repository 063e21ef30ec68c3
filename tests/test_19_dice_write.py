"""Level 1: plx_cfg_dice_hv is written by the fabric's plx_lblc drivers (BL/BLB from one,
one CLK period of WL from another) at the 15 PVT points and at typ and slow extracted, with
the fabric's WL longer than the shortest pulse that writes; the judging gates; a DICE whose
access devices cannot overpower its storage fails to write and the study says so."""
import copy
import re

import pytest

from plexbit.sim import write_margin as wm

from conftest import BUILD, DICE_SCHEMATIC, ROOT
from report_rows import differences, table_rows


def test_fabric_writes_dice_at_every_point(extracted, extracted_dice):
    text, ok = wm.study(extracted, extracted_dice, BUILD / "write_margin")
    assert text.count("| extracted / schematic |") == 15 and text.count("| extracted / extracted |") == 2, text
    assert ok, text
    # reports/dice_write.md states these figures: the flags equal, the shortest WL within
    # one bisection step (and the print's rounding), the margin within what that moves it
    committed = (ROOT / "reports" / "dice_write.md").read_text()
    rows = lambda t: {k: v for k, v in table_rows(t, "").items() if " / " in k[1] and k[0] != "point"}  # noqa: E731
    step = 20.0 / 2 ** 12 + 0.001
    diff = differences(rows(text), rows(committed), {0: 0, 3: step, 4: step, 5: 0.5, 6: 0.01})
    assert len(rows(text)) == 17 and not diff, diff


def test_readme_quotes_the_worst_race():
    """The README's race figure is the largest of the committed report's race column."""
    committed = (ROOT / "reports" / "dice_write.md").read_text()
    races = [float(v[6]) for k, v in table_rows(committed, "").items() if " / " in k[1] and k[0] != "point"]
    quoted = re.search(r"race\s+column \(([0-9.]+) V\)", (ROOT / "README.md").read_text())
    assert len(races) == 17 and quoted and float(quoted.group(1)) == max(races), (quoted, max(races))


# --- the judging function on synthetic rows ----------------------------------------------
def good_rows() -> list[dict]:
    return [{"kind": k, "point": c.name, "new": b, "dice": "extracted" if k == "corner" else "schematic",
             "ok": True, "why": "", "w_min": 1.0, "wl_ns": 20.0} for k, c in wm.points() for b in (0, 1)]


def test_judge_passes_good_rows():
    ok, reasons = wm.judge(good_rows())
    assert ok, reasons


def test_judge_fails_a_point_that_does_not_write():
    rows = good_rows()
    rows[7]["ok"], rows[7]["why"] = False, "X1=3.30 V"
    ok, reasons = wm.judge(rows)
    assert not ok and any("does not write" in r for r in reasons), reasons


@pytest.mark.parametrize("w_min, passes", [(20.01, False), (19.99, True), (None, False)])
def test_judge_shortest_width_against_fabric_wl(w_min, passes):
    rows = good_rows()
    rows[-1]["w_min"] = w_min          # slow, write 1
    assert wm.judge(rows)[0] is passes


def test_judge_fails_a_missing_pvt_point():
    rows = [r for r in good_rows() if r["point"] != wm.points()[4][1].name]
    assert len({r["point"] for r in rows if r["kind"] == "pvt"}) == 14
    ok, reasons = wm.judge(rows)
    assert not ok and any("no write-0 row" in r for r in reasons), reasons


@pytest.mark.parametrize("corner", wm.CORNERS)
def test_judge_fails_without_an_extracted_corner_row(corner):
    missing = [r for r in good_rows() if r["point"] != corner]
    assert not wm.judge(missing)[0]
    schematic = copy.deepcopy(good_rows())
    for r in schematic:
        if r["point"] == corner:
            r["dice"] = "schematic"
    ok, reasons = wm.judge(schematic)
    assert not ok and any("not extracted" in r for r in reasons), reasons


# --- a damaged DICE -----------------------------------------------------------------------
def test_tiny_access_devices_fail_to_write(extracted, tmp_path):
    """Access nMOS w=0.15u l=2u: the storage pMOS / nMOS win; the study reports the failure."""
    text, n = re.subn(r"(?m)^(MA_X\d .*?) w=\S+ l=\S+", r"\1 w=0.15u l=2u", DICE_SCHEMATIC.read_text())
    assert n == 4
    damaged = tmp_path / "plx_cfg_dice_hv.cdl"
    damaged.write_text(text)
    report, ok = wm.study(extracted, None, BUILD / "write_margin_damaged", dice_schematic=damaged)
    assert not ok
    assert "| NO |" in report and "the fabric's WL does not write" in report, report
