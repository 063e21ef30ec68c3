"""Level 1: every planted fault of tests/cases/damage/damages.yaml, applied to a copy and
caught by the check the table names: the kit DRC (one run over every DRC damage, each
item placed in its copy), our deck, LVS on both engines (KLayout and Magic with netgen)
and the LEF check.  The table covers every kind of the specification for every declared
cell, every file is listed, and the product holds no damage of its own.  The co-simulation
(test_13, test_33) and libtruth (test_32) damages run there, from the same table."""
import re

import klayout.db as db
import pytest

import damages as dm
from plexbit.signoff import dice_pairs, drc, lvs, netgen_lvs, slice_deck
from plexbit.views import lefcheck

from conftest import BUILD, ROOT, ncpu, run_dir

ENGINES = {"klayout": lvs.run_cell, "netgen": netgen_lvs.run_cell}


def _id(case):
    cell, d = case
    return f"{cell}/{d.stem}"


# --- the table --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(dm.declared_cells()))
def test_every_kind_for_every_cell(cell):
    kinds = {d.kind for d in dm.table() if d.cell == cell}
    missing = dm.required(cell) - kinds
    assert not missing, f"{cell}: no damage of kind {', '.join(sorted(missing))}"


def test_table_is_well_formed():
    for d in dm.table():
        assert d.cell in dm.declared_cells(), f"{d.id()}: not a declared cell"
        assert d.kind in dm.KINDS or d.kind in dm.MORE_KINDS, f"{d.id()}: unknown kind {d.kind}"
        assert set(d.checks) <= dm.CHECKS and d.checks, f"{d.id()}: checks {d.checks}"
        assert d.path.exists(), f"{d.id()}: no file {d.path}"
        if d.name.endswith(".cdl.patch"):
            assert d.use in ("compare", "draw"), f"{d.id()}: a schematic patch says use: compare or draw"


def test_every_file_is_listed_and_says_it_is_a_test_bug():
    listed = {d.path for d in dm.table()}
    files = {p for p in dm.CASES.glob("*/*") if p.is_file() and "__pycache__" not in p.parts}
    assert not files - listed, f"damage files the table does not list: {sorted(files - listed)}"
    for p in files:
        assert dm.header_ok(p), f"{p}: the first lines must say it is a deliberate test bug"
    for d in dm.table():
        if d.name.startswith("liberty:"):
            lib = next(d.path.glob("*.lib"))
            assert dm.header_ok(lib), f"{lib}: the first lines must say it is a deliberate test bug"


def test_the_product_knows_no_damage():
    hits = [f"{p.relative_to(ROOT)}:{i}" for p in sorted((ROOT / "plexbit").rglob("*.py"))
            for i, ln in enumerate(p.read_text().splitlines(), 1) if "damage" in ln.lower()]
    assert not hits, hits


# --- the kit DRC: one run over every DRC damage -------------------------------------------

DRC_CASES = dm.for_check("kit_drc")
GAP = 20.0     # um between the damaged copies: no rule reaches from one to the next


@pytest.fixture(scope="module")
def drc_items(library):
    """Each damaged copy placed side by side in one top cell, one DRC run, and every item
    given to the copy it lies in (the deck reports an item in the cell that holds it)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("damage_drc")
    names, x = {}, 0.0
    for cell, d in DRC_CASES:
        src = db.Layout()
        src.read(str(dm.layout(d, cell, library["gds"] / f"{cell}.gds")))
        copy = ly.create_cell(f"{cell}__{d.stem}")
        copy.copy_tree(src.cell(cell))
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Point(int(round(x / ly.dbu)), 0))))
        names[copy.name] = (cell, d.stem)
        x += copy.dbbox().right + GAP
    gds = BUILD / "damage" / "damage_drc.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    rd = run_dir("damage_drc", "all")
    drc.run(gds, "damage_drc", rd, ncpu())
    items = {k: [] for k in names.values()}
    for rule, cell, box in drc.item_boxes(rd):
        assert cell in names, f"DRC item {rule} at {box} in {cell!r}, outside every damaged copy"
        items[names[cell]].append(rule)
    return items


@pytest.mark.parametrize("case", DRC_CASES, ids=_id)
def test_caught_by_kit_drc(drc_items, case):
    cell, d = case
    rules = drc_items[(cell, d.stem)]
    assert d.expect in rules, f"{cell}/{d.stem}: the kit DRC reported {rules}, not {d.expect}"


# --- our deck -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", dm.for_check("own_deck"), ids=_id)
def test_caught_by_own_deck(library, case):
    cell, d = case
    gds = dm.layout(d, cell, library["gds"] / f"{cell}.gds")
    misses = slice_deck.check(gds, cell)
    if d.passes:
        assert not misses, f"{cell}/{d.stem} is inside the limit: {misses}"
    else:
        assert any(d.expect in m for m in misses), f"{cell}/{d.stem}: our deck said {misses}"
    sep = getattr(dm.load_script(d.path), "SEPARATION", None) if d.name.endswith(".py") else None
    if sep is not None:     # the deck measures what the copy was drawn to
        inst = dice_pairs.check(gds, cell)[0]
        assert inst.separations["X1-X3"] == pytest.approx(sep, abs=1e-9), inst.separations


# --- LVS, both engines ----------------------------------------------------------------------

@pytest.mark.parametrize("engine", ENGINES)
@pytest.mark.parametrize("case", dm.for_check("lvs"), ids=_id)
def test_caught_by_lvs(library, case, engine):
    cell, d = case
    gds, schematic = dm.lvs_inputs(d, cell, library["gds"] / f"{cell}.gds")
    v = ENGINES[engine](gds, schematic, cell, run_dir(f"damage_lvs_{engine}", f"{cell}_{d.stem}"))
    assert not v.match, f"{cell}/{d.stem}: {engine} LVS did not see it: {v.line(cell)}"
    if d.kind in ("lvs_w", "lvs_l"):     # the device-parameter difference is the cause
        said = [r for r in v.reasons if re.search(rf"(parameters differ|property).*\b{d.expect}\b", r, re.I)]
        assert said, f"{cell}/{d.stem}: {engine} failed for another reason: {v.reasons[:4]}"


# --- the LEF check ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", dm.for_check("lefcheck"), ids=_id)
def test_caught_by_lef_check(library, case):
    cell, d = case
    lef = dm.lef_copy(d, library["lef"], BUILD / "damage" / cell / d.stem)
    misses = lefcheck.check(lef.read_text(), library["gds"] / "plx.gds", [cell])
    assert any(f"{cell}/{d.expect}" in m for m in misses), misses


# --- the harness itself fails loudly --------------------------------------------------------

def test_a_patch_that_does_not_apply_is_an_error(tmp_path):
    """A damage whose diff no longer fits its target must fail, never pass unapplied."""
    d = next(d for d in dm.table() if d.name == "swap_in.cdl.patch")
    garbled = tmp_path / "garbled.cdl.patch"
    garbled.write_text(d.path.read_text().replace("-MN_I1 NA IN TAIL", "-MN_I1 NA NOWHERE TAIL"))
    src = dm.declare.cell("plx_lblc").schematic
    with pytest.raises(RuntimeError, match="does not apply"):
        dm.patched_file(garbled, src, src.relative_to(ROOT).as_posix(), tmp_path / "tree")


def test_an_edit_that_changes_nothing_is_an_error(library, tmp_path):
    script = tmp_path / "nothing.py"
    script.write_text('"""Deliberate test bug: none; the edit draws nothing."""\n\ndef damage(cell, trace):\n    pass\n')
    with pytest.raises(RuntimeError, match="changed nothing"):
        dm.edited_gds(script, "plx_lblc", library["gds"] / "plx_lblc.gds", None, tmp_path)


def test_a_drc_item_without_geometry_is_an_error(tmp_path):
    (tmp_path / "x.lyrdb").write_text(
        "<report-database><items><item><category>'M1.b'</category><cell>c</cell>"
        "<values><value>text: 'nothing here'</value></values></item></items></report-database>")
    with pytest.raises(RuntimeError, match="without readable geometry"):
        drc.item_boxes(tmp_path)
    (tmp_path / "x.lyrdb").write_text(
        "<report-database><items><item><category>'M1.b'</category><cell>c</cell>"
        "<values><value>edge-pair: (1,2;3,4)/(5,6;7,8)</value></values></item></items></report-database>")
    assert drc.item_boxes(tmp_path) == [("M1.b", "c", (1.0, 2.0, 7.0, 8.0))]
