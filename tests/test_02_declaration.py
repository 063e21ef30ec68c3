"""Level 0: every cell's declaration (cells/<cell>/cell.yaml) loads and agrees with its
schematic and with the built LEF; a bad declaration or an unknown cell fails with a
one-line message (and exit code 2 from the commands)."""
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from plexbit.cells import declare
from plexbit.layout.netlist import read_subckt

from conftest import ROOT

DECLARATIONS = sorted((ROOT / "cells").glob(f"*/{declare.DECLARATION}"))
CELLS = list(declare.CELLS)
PININFO = {"I": "input", "O": "output", "B": "inout"}


def _sources(cell: str) -> tuple[str, list]:
    """(declaration text, schematic files) of a cell folder, for copies in tmp_path."""
    folder = ROOT / "cells" / cell
    text = (folder / declare.DECLARATION).read_text()
    return text, sorted(folder.glob("*.cdl"))


def _copy(tmp_path, cell: str, text: str | None = None, folder: str | None = None):
    """tmp_path/cells/<folder>/ with the cell's schematic and `text` (default its declaration)."""
    own, schematics = _sources(cell)
    dst = tmp_path / "cells" / (folder or cell)
    dst.mkdir(parents=True)
    for s in schematics:
        shutil.copy(s, dst / s.name)
    (dst / declare.DECLARATION).write_text(own if text is None else text)
    return tmp_path / "cells"


# --- the committed declarations -----------------------------------------------------------
@pytest.mark.parametrize("path", DECLARATIONS, ids=lambda p: p.parent.name)
def test_declaration_loads(path):
    cells = declare.load(path)
    assert cells and all(c.name in declare.CELLS for c in cells)
    for c in cells:
        assert c.kind in ("flop", "latch", "fill")
        assert set(c.inputs + c.outputs) <= set(c.signals) and c.ground in c.ports
        assert set(c.supplies.values()) <= set(c.powers)


def test_only_folders_with_a_declaration_are_cells():
    for folder in (ROOT / "cells").iterdir():
        if folder.is_dir() and not (folder / declare.DECLARATION).is_file():
            assert not [c for c in declare.CELLS.values()
                        if folder.name in (c.name, getattr(c, "family", None))], folder.name


def test_library_order_puts_fillers_last():
    kinds = [declare.cell(c).kind == "fill" for c in CELLS]
    assert kinds == sorted(kinds)
    others = [c for c in CELLS if declare.cell(c).kind != "fill"]
    assert others == sorted(others)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_the_schematic_subckt(cell):
    c = declare.cell(cell)
    ports, _ = read_subckt(c.schematic, cell)       # the reader the generators size from
    assert tuple(ports) == c.ports


def _pininfo(cell: str) -> dict[str, str] | None:
    """pin -> direction from the *.PININFO line under the cell's .SUBCKT (None: it has none)."""
    c = declare.cell(cell)
    m = re.search(rf"^\.SUBCKT {cell} .*\n\*\.PININFO (.*)$", c.schematic.read_text(), re.M)
    return None if m is None else {p: PININFO[d] for p, d in (x.split(":") for x in m.group(1).split())}


@pytest.mark.parametrize("cell", [c for c in CELLS if _pininfo(c) is not None])
def test_pininfo_agrees_with_the_declaration(cell):
    c = declare.cell(cell)
    assert _pininfo(cell) == {p: c.pins[p].direction for p in c.ports}


@pytest.mark.parametrize("cell", CELLS)
def test_internal_nets_are_device_nets(cell):
    c = declare.cell(cell)
    _, devs = read_subckt(c.schematic, cell)
    nets = {n for d in devs for n in (d.d, d.g, d.s, d.b)}
    assert set(c.internal) <= nets - set(c.ports)


@pytest.mark.parametrize("cell", CELLS)
def test_generator(cell):
    assert callable(declare.cell(cell).generator_function())


def _lef_pins(text: str) -> dict[str, dict[str, tuple[str, str]]]:
    """macro -> pin -> (DIRECTION, USE) of a LEF library."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        pins = re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", m.group(2), re.M)
        out[m.group(1)] = {p: (d, u) for p, d, u in pins}
    return out


def test_every_lef_pin_declared_alike(library):
    lef = _lef_pins(library["lef"].read_text())
    assert list(lef) == CELLS, "the built LEF has every declared cell, in library order"
    for cell, pins in lef.items():
        c = declare.cell(cell)
        declared = {p: (c.pins[p].direction.upper(), c.pins[p].use.upper()) for p in c.ports}
        assert pins == declared, cell


def test_readme_example_is_the_declaration():
    block = re.search(r"```yaml\n# cells/plx_lblc/cell.yaml\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
    assert block, "README: no cell.yaml example under 'Adding a slice'"
    assert yaml.safe_load(block.group(1)) == yaml.safe_load((ROOT / "cells" / "plx_lblc" / "cell.yaml").read_text())


# --- the DICE latch, in a copy ------------------------------------------------------------------
def test_latch_declaration_loads(tmp_path):
    cells = declare.discover(_copy(tmp_path, "plx_cfg_dice_hv"))
    dice = cells["plx_cfg_dice_hv"]
    assert isinstance(dice, declare.Latch) and dice.kind == "latch"
    assert (dice.enable, dice.level, dice.data, dice.q, dice.qb) == ("WL", "high", "BL", "Q", "QB")
    assert dice.data_bar == "BLB"
    assert dice.inputs == ("BL", "BLB", "WL") and dice.outputs == ("Q", "QB")
    assert dice.powers == ("VDD", "VDDH") and dice.ground == "VSS"
    assert set(dice.supplies.values()) == {"VDDH"} and dice.internal == ("X1", "X2", "X3", "X4")


def test_discovery_takes_only_folders_with_a_declaration(tmp_path):
    root = _copy(tmp_path, "plx_lblc")
    (root / "plx_cfg_dice_hv").mkdir()
    shutil.copy(ROOT / "cells" / "plx_cfg_dice_hv" / "plx_cfg_dice_hv.cdl", root / "plx_cfg_dice_hv")
    assert list(declare.discover(root)) == ["plx_lblc"]


# --- bad declarations ------------------------------------------------------------------------
def _set(*path_value):
    """A mutation of the parsed declaration: set (or with None, delete) d[k1][k2]... ."""
    *keys, value = path_value

    def mutate(d):
        for k in keys[:-1]:
            d = d[k]
        if value is None:
            del d[keys[-1]]
        else:
            d[keys[-1]] = value
    return mutate


def _text(fn):
    """A mutation of the declaration's text (the others change the parsed yaml)."""
    fn.on_text = True
    return fn


def _rename_port(old, new):
    def mutate(d):
        d["ports"] = [new if p == old else p for p in d["ports"]]
        d["pins"][new] = d["pins"].pop(old)
    return mutate


# (cell, case, mutation of the parsed yaml or a function of its text, expected message part)
BAD = [
    ("plx_lblc", "malformed", _text(lambda t: t.replace("pins:", "pins: [")), "malformed yaml at line"),
    ("plx_lblc", "not_a_mapping", _text(lambda t: "- plx_lblc\n"), "not a mapping"),
    ("plx_lblc", "key_twice", _text(lambda t: t + "kind: latch\n"), "'kind' given twice"),
    ("plx_lblc", "unknown_key", _set("colour", "red"), "unknown key 'colour'"),
    ("plx_lblc", "no_kind", _set("kind", None), "missing key 'kind'"),
    ("plx_lblc", "no_clock", _set("clock", None), "missing key 'clock'"),
    ("plx_lblc", "unknown_kind", _set("kind", "register"), "kind: 'register' is not one of"),
    ("plx_lblc", "pin_not_in_ports", _set("pins", "X", {"direction": "input", "use": "signal", "supply": "VDD"}),
     "pin X is not in the port list"),
    ("plx_lblc", "port_without_pin", _set("pins", "QB", None), "port QB has no entry under pins"),
    ("plx_lblc", "port_not_in_schematic", _rename_port("D", "DIN"), "port DIN is not in the schematic's .SUBCKT"),
    ("plx_lblc", "port_order", _set("ports", ["CLK", "D", "Q", "QB", "VDD", "VDDH", "VSS"]),
     "not the schematic's .SUBCKT plx_lblc order"),
    ("plx_lblc", "port_twice", _set("ports", ["D", "D", "CLK", "Q", "QB", "VDD", "VDDH", "VSS"]), "D given twice"),
    ("plx_lblc", "direction", _set("pins", "D", "direction", "in"), "pin D: direction 'in' is not one of"),
    ("plx_lblc", "use", _set("pins", "VDD", "use", "supply"), "pin VDD: use 'supply' is not one of"),
    ("plx_lblc", "no_supply", _set("pins", "Q", "supply", None), "pin Q: a signal pin needs a supply"),
    ("plx_lblc", "supply_is_ground", _set("pins", "D", "supply", "VSS"), "pin D: supply 'VSS' is not a power pin"),
    ("plx_lblc", "power_with_supply", _set("pins", "VDDH", "supply", "VDD"), "only signal pins have a supply"),
    ("plx_lblc", "power_not_inout", _set("pins", "VDD", "direction", "input"), "a power pin must be inout"),
    ("plx_lblc", "no_ground", _set("pins", "VSS", "use", "power"), "one ground pin expected, found 0"),
    ("plx_lblc", "clock_is_output", _set("clock", "Q"), "clock: Q is not a signal input pin"),
    ("plx_lblc", "q_is_input", _set("q", "D"), "q: D is not a signal output pin"),
    ("plx_lblc", "edge", _set("edge", "up"), "edge: 'up' is not one of"),
    ("plx_lblc", "yes_is_not_a_name", _set("qb", True), "qb: True is not a name"),
    ("plx_lblc", "internal_absent", _set("internal", ["IN", "NOPE"]), "internal net NOPE is on no device"),
    ("plx_lblc", "internal_is_port", _set("internal", ["IN", "D"]), "internal net D is a port"),
    ("plx_lblc", "generator", _set("generator", "plexbit.cells.plx_lblc"), "is not 'package.module:function'"),
    ("plx_lblc", "schematic_absent", _set("schematic", "nope.cdl"), "schematic nope.cdl not found"),
    ("plx_lblc", "schematic_elsewhere", _set("schematic", "../x/plx_lblc.cdl"), "is not a file name beside"),
    ("plx_lblc", "subckt_absent", _set("name", "plx_other"), "has no .SUBCKT plx_other"),
    ("plx_fill", "variants", _set("variants", [1, 0]), "variants: expected distinct widths"),
    ("plx_fill", "variants_twice", _set("variants", [1, 2, 1]), "variants: expected distinct widths"),
    ("plx_fill", "variants_nested", _set("variants", [[1]]), "variants: expected distinct widths"),
    ("plx_lblc", "kind_list", _set("kind", ["flop"]), "kind: ['flop'] is not one of"),
    ("plx_lblc", "supply_list", _set("pins", "D", "supply", ["VDD"]), "pin D: supply: ['VDD'] is not a name"),
    ("plx_fill", "variant_absent", _set("variants", [1, 3]), "has no .SUBCKT plx_fill_3"),
    ("plx_cfg_dice_hv", "level", _set("level", "rising"), "level: 'rising' is not one of"),
    ("plx_cfg_dice_hv", "enable_is_output", _set("enable", "QB"), "enable: QB is not a signal input pin"),
    ("plx_cfg_dice_hv", "data_bar_is_data", _set("data_bar", "BL"), "data_bar: BL is the data pin itself"),
    ("plx_cfg_dice_hv", "data_bar_is_output", _set("data_bar", "Q"), "data_bar: Q is not a signal input pin"),
    ("plx_lblc", "data_bar_on_a_flop", _set("data_bar", "D"), "unknown key 'data_bar' for kind flop"),
    ("plx_cfg_dice_hv", "two_grounds", _set("pins", "VDD", "use", "ground"), "one ground pin expected, found 2"),
]


def _bad_copy(tmp_path, cell, mutate):
    text, _ = _sources(cell)
    if getattr(mutate, "on_text", False):
        return _copy(tmp_path, cell, mutate(text))
    d = yaml.safe_load(text)
    mutate(d)
    return _copy(tmp_path, cell, yaml.safe_dump(d, sort_keys=False))


@pytest.mark.parametrize("cell,case,mutate,expect", BAD, ids=[f"{c}-{k}" for c, k, _, _ in BAD])
def test_bad_declaration_fails_in_one_line(tmp_path, cell, case, mutate, expect):
    root = _bad_copy(tmp_path, cell, mutate)
    with pytest.raises(ValueError) as e:
        declare.discover(root)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(str(root / cell / declare.DECLARATION)), msg
    assert expect in msg, msg


def test_folder_name_is_the_cell_name(tmp_path):
    with pytest.raises(ValueError, match="name plx_lblc is not its folder's name plx_x"):
        declare.discover(_copy(tmp_path, "plx_lblc", folder="plx_x"))


def test_a_cell_declared_twice_fails(tmp_path):
    root = _copy(tmp_path, "plx_fill")                    # plx_fill_1 .. plx_fill_8
    text, (schematic,) = _sources("plx_lblc")             # and a flop named plx_fill_1
    (root / "plx_fill_1").mkdir()
    (root / "plx_fill_1" / schematic.name).write_text(
        schematic.read_text().replace(".SUBCKT plx_lblc ", ".SUBCKT plx_fill_1 "))
    (root / "plx_fill_1" / declare.DECLARATION).write_text(text.replace("name: plx_lblc", "name: plx_fill_1"))
    with pytest.raises(ValueError, match=r"cell plx_fill_1 is declared in .*plx_fill_1/cell.yaml too"):
        declare.discover(root)


def test_unknown_cell_fails_clearly():
    with pytest.raises(KeyError) as e:
        declare.cell("plx_nope")
    msg = e.value.args[0]
    assert msg.startswith("unknown cell 'plx_nope' (known: ") and "plx_lblc" in msg and "\n" not in msg


def _run(*args):
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True)


def test_commands_refuse_bad_input_in_one_line(tmp_path):
    r = _run("plexbit.cells.declare", "--cells", str(_bad_copy(tmp_path, "plx_lblc", _set("kind", "register"))))
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "kind: 'register'" in r.stderr, r.stderr
    r = _run("plexbit.build", "--cells", "plx_nope", "--out", str(tmp_path / "build"))
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "unknown cell plx_nope" in r.stderr, r.stderr
    r = _run("plexbit.cells.declare")
    assert r.returncode == 0, r.stderr
    assert [ln.split(":")[0] for ln in r.stdout.splitlines()] == CELLS
    assert "plx_lblc: flop, ports D CLK Q QB VDD VDDH VSS, generator plexbit.cells.plx_lblc:plx_lblc" in r.stdout
