"""Second LVS engine (Magic extraction + netgen): the good cells match through their port
wrapper, the setup's W/L tolerance is what the README says, the report parser passes only
a clean match, and a missing tool fails, never passes.  The damaged copies (W, L, port
order, contacts, cuts) run on both engines in test_12."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import DICE, run_dir
from plexbit import kit
from plexbit.cells import declare
from plexbit.signoff import netgen_lvs

CELLS = ("plx_lblc", DICE)


@pytest.mark.parametrize("cell", CELLS)
def test_good_cell_matches(library, cell):
    v = netgen_lvs.run_cell(library["gds"] / f"{cell}.gds", declare.cell(cell).schematic, cell,
                            run_dir("netgen_lvs", cell) / "good")
    assert v.match, v.line(cell)
    assert v.devices > 0 and v.pins == len(declare.cell(cell).ports), v.line(cell)


def test_setup_tolerance_of_one_percent(library, tmp_path):
    """The kit's netgen setup compares W and L within 1 % (KLayout's deck: exactly).  A
    deliberate test edit, 5 nm on MN_TAIL's 1 um W (0.5 %), is inside it: netgen passes,
    KLayout fails.  The damage table's W and L cases sit on devices where 5 nm is past 1 %
    (test_12 runs them on both engines)."""
    from plexbit.signoff import lvs
    text = declare.cell("plx_lblc").schematic.read_text()
    edited = re.sub(r"^(MN_TAIL .*) w=1\.00u", r"\1 w=1.005u", text, count=1, flags=re.M)
    assert edited != text
    cdl = tmp_path / "plx_lblc.cdl"
    cdl.write_text(edited)
    gds = library["gds"] / "plx_lblc.gds"
    assert netgen_lvs.run_cell(gds, cdl, "plx_lblc", run_dir("netgen_lvs", "plx_lblc") / "tolerance").match
    v = lvs.run_cell(gds, cdl, "plx_lblc", run_dir("lvs_tolerance", "plx_lblc"))
    assert not v.match and any("N_TAIL parameters differ: W" in r for r in v.reasons), v.reasons[:3]


# --- the report parser, on short literal reports --------------------------------------------

_SUMMARY = """
Subcircuit summary:
Circuit 1: inv                             |Circuit 2: inv                             
-------------------------------------------|-------------------------------------------
sg13_lv_nmos (1)                           |sg13_lv_nmos (1)                           
sg13_lv_pmos (2->1)                        |sg13_lv_pmos (1)                           
Number of devices: 2                       |Number of devices: 2                       
Number of nets: 4                          |Number of nets: 4                          
---------------------------------------------------------------------------------------
{result}

Subcircuit pins:
Circuit 1: inv                             |Circuit 2: inv                             
-------------------------------------------|-------------------------------------------
A                                          |A                                          
Y                                          |Y                                          
VDD                                        |VDD                                        
VSS                                        |VSS                                        
---------------------------------------------------------------------------------------
Cell pin lists are equivalent.
Device classes inv and inv are equivalent.

Final result: Circuits match uniquely.
.
"""
MATCH = _SUMMARY.format(result="Netlists match uniquely.")
PORT_ERRORS = _SUMMARY.format(result="Netlists match uniquely with port errors.")
PROPERTY_ERRORS = _SUMMARY.format(result="""Netlists match uniquely with property errors.
sg13_lv_nmos:1 vs. sg13_lv_nmos:MN1:
 w circuit1: 3e-07   circuit2: 3.05e-07   (delta=1.65%, cutoff=1%)""") + """
The following cells had property errors:
 inv
"""


def test_report_clean_match_passes():
    v = netgen_lvs.read_report(MATCH, "inv")
    assert v.match, v.reasons
    assert (v.devices, v.pins) == (2, 4)


@pytest.mark.parametrize("report, says", [
    (PORT_ERRORS, "port errors"),
    (PROPERTY_ERRORS, "property w of sg13_lv_nmos:1 vs sg13_lv_nmos:MN1"),
    (MATCH.replace("Netlists match uniquely.", "Netlists do not match."), "netlists do not match"),
    (MATCH.replace("A                                          |A",
                   "A                                          |Y **Mismatch**"), "pin mismatch"),
    ("", "empty"),
    (MATCH.split("Final result")[0], "no final result"),
])
def test_report_with_errors_fails(report, says):
    v = netgen_lvs.read_report(report, "inv")
    assert not v.match
    assert any(says in r for r in v.reasons), v.reasons


def test_report_of_another_top_fails():
    assert not netgen_lvs.read_report(MATCH, "nand2").match


def test_missing_report_fails(tmp_path):
    v = netgen_lvs.verdict_of(tmp_path / "netgen.report", "inv")
    assert not v.match and "no report" in v.reasons[0]


# --- a missing tool fails, never passes ------------------------------------------------------

@pytest.mark.parametrize("missing", ["magic", "netgen"])
def test_tool_that_cannot_run_fails(library, monkeypatch, missing):
    real = kit.tool
    monkeypatch.setattr(kit, "tool", lambda name: f"/nonexistent/{name}" if name == missing else real(name))
    v = netgen_lvs.run_cell(library["gds"] / "plx_lblc.gds", declare.cell("plx_lblc").schematic, "plx_lblc",
                            run_dir("netgen_lvs", "plx_lblc") / f"no_{missing}")
    assert not v.match
    assert any(f"cannot run /nonexistent/{missing}" in r for r in v.reasons), v.reasons


def test_tool_not_on_path_is_nokit(library, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit: tool 'magic'"):
        netgen_lvs.run_cell(library["gds"] / "plx_lblc.gds", declare.cell("plx_lblc").schematic, "plx_lblc",
                            run_dir("netgen_lvs", "plx_lblc") / "no_path")


def test_timeout_fails(library, monkeypatch):
    monkeypatch.setattr(netgen_lvs, "TIMEOUT_S", 0)
    v = netgen_lvs.run_cell(library["gds"] / "plx_lblc.gds", declare.cell("plx_lblc").schematic, "plx_lblc",
                            run_dir("netgen_lvs", "plx_lblc") / "timeout")
    assert not v.match and "timed out" in v.reasons[0], v.reasons


# --- strict pins, both engines: portwrap.pin_errors ---------------------------------------

def _relabelled(src: Path, cell: str, out: Path, drop: str | None = None, add: str | None = None) -> Path:
    """A deliberate test bug: a copy of the cell with one pin label dropped, or one more
    label (on the first pin label's place) on a pin text layer."""
    import klayout.db as db
    from plexbit import tech
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != tech.TEXT_DATATYPE:
            continue
        texts = [s for s in top.shapes(li).each() if s.is_text()]
        for s in [s for s in texts if s.text_string == drop]:
            top.shapes(li).erase(s)
        if add and texts:
            top.shapes(li).insert(db.Text(add, texts[0].text.trans))
            add = None
    ly.write(str(out))
    return out


def test_pin_labels_strict(library, tmp_path):
    from plexbit.signoff import portwrap
    gds, ports = library["gds"] / "plx_lblc.gds", declare.cell("plx_lblc").ports
    assert portwrap.pin_errors(gds, "plx_lblc", ports) == []
    extra = _relabelled(gds, "plx_lblc", tmp_path / "extra.gds", add="LX")
    assert portwrap.pin_errors(extra, "plx_lblc", ports) == ["layout pin LX of plx_lblc has no schematic port"]
    gone = _relabelled(gds, "plx_lblc", tmp_path / "gone.gds", drop="D")
    assert portwrap.pin_errors(gone, "plx_lblc", ports) == ["port D of plx_lblc has no layout pin label"]
    assert portwrap.pin_errors(gds, "nosuchcell", ports) == [f"no cell nosuchcell in {gds}"]


def test_same_label_on_two_nets_is_not_joined(library, tmp_path):
    """A deliberate test bug: a copy with a Metal1 island, joined to nothing, labelled VSS
    as a pin.  Magic would join it to VSS by name (every rail is labelled, so an open
    between two pieces of VSS would hide the same way); the engine extracts with unique
    labels and fails it."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(library["gds"] / "plx_lblc.gds"))
    top = ly.cell("plx_lblc")
    m1 = db.Region(top.shapes(ly.layer(8, 0)))
    spot = next(db.Box(x, y, x + 300, y + 300) for x in range(1000, 27000, 200) for y in range(1000, 10000, 200)
                if (m1 & db.Region(db.Box(x - 300, y - 300, x + 600, y + 600))).is_empty())
    top.shapes(ly.layer(8, 0)).insert(spot)
    top.shapes(ly.layer(8, 2)).insert(spot)
    top.shapes(ly.layer(8, 25)).insert(db.Text("VSS", db.Trans(spot.center().x, spot.center().y)))
    gds = tmp_path / "plx_lblc.gds"
    ly.write(str(gds))
    v = netgen_lvs.run_cell(gds, declare.cell("plx_lblc").schematic, "plx_lblc",
                            run_dir("netgen_lvs", "plx_lblc") / "island")
    assert not v.match, v.line("plx_lblc")
