"""Planted faults: each a file under tests/cases/damage/<cell>/, applied to a copy.

The product knows no damage.  A damage file is one of:

  <name>.py          a klayout.db script whose damage(cell, trace) edits a copy of the
                     built GDS (cell: the flat top cell, in database units, which nm() gives; trace: the
                     good cell's nets and devices as the kit's LVS traced them);
  <name>.cdl.patch   a unified diff of the cell's schematic, applied to a copy; the table
                     says whether LVS compares the built layout against the copy (use:
                     compare) or the generator draws the copy (use: draw) and LVS compares
                     that layout against the intact schematic;
  <name>.lef.patch   a unified diff of the library LEF, applied to a copy;
  <name>.src.patch   a unified diff of a source module, applied in a temporary copy of
                     the package, from which the cell is drawn;
  liberty:<case>     a committed damaged copy of the typical Liberty file
                     (tests/cases/liberty/<case>/, written by scripts/liberty_damage.py).

tests/cases/damage/damages.yaml lists, for every declared cell, each damage, the kind of
the specification it stands for and the checks that must catch it (KINDS, required()).
"""
from __future__ import annotations

import functools
import importlib.util
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import yaml

from plexbit import tech
from plexbit.cells import declare
from plexbit.layout.geom import new_layout, nm, write_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "damage"
LIBERTY_CASES = ROOT / "tests" / "cases" / "liberty"
HEADER = "deliberate test bug"

# the damage kinds of the specification: every cell needs one of each kind that applies
KINDS = {
    "spacing": "a spacing cut below the rule",
    "contact": "the only contact of a node removed",
    "swap_or_cut": "two inputs of an asymmetric cell swapped or an inner node cut",
    "lef_pin": "a LEF pin moved off its shape",
    "liberty_delay": "a Liberty delay halved",
    "lvs_w": "one device's W one grid step (5 nm) wider in the schematic",
    "lvs_l": "one device's L one grid step (5 nm) longer in the schematic",
    "lvs_port_order": "two ports swapped in the schematic's .SUBCKT line",
    "rail_cut": "one rail cut (and the DICE's pass-through VDD rail)",
}
# kinds beyond the specification's list, kept from earlier work
MORE_KINDS = {
    "liberty_table": "a Liberty table or figure scaled or swapped",
    "liberty_structure": "a Liberty attribute, pin, function or group changed",
}
CHECKS = {"kit_drc", "own_deck", "lvs", "lefcheck", "cosim", "libtruth"}


@dataclass(frozen=True)
class Damage:
    cell: str          # the declared cell (a filler's family: every variant gets it)
    name: str          # file name, or liberty:<case>
    kind: str
    checks: tuple[str, ...]
    expect: str = ""   # what the check must report (a rule, a deck item, a reason)
    use: str = ""      # a schematic patch: compare | draw
    passes: bool = False   # a case just inside its limit: the check must pass it

    @property
    def path(self) -> Path:
        if self.name.startswith("liberty:"):
            return LIBERTY_CASES / self.name.split(":", 1)[1]
        return CASES / self.cell / self.name

    @property
    def stem(self) -> str:
        return self.name.split(":", 1)[-1].split(".")[0]

    def id(self) -> str:
        return f"{self.cell}/{self.stem}"


@functools.cache
def table() -> tuple[Damage, ...]:
    raw = yaml.safe_load((CASES / "damages.yaml").read_text())
    out = []
    for cell, rows in raw.items():
        for name, row in rows.items():
            checks = row["check"] if isinstance(row["check"], list) else [row["check"]]
            out.append(Damage(cell, name, row["kind"], tuple(checks), str(row.get("expect", "")),
                              row.get("use", ""), bool(row.get("passes", False))))
    return tuple(out)


def declared_cells() -> dict[str, list[str]]:
    """Declared cell (a filler by its family) -> the library cells it stands for."""
    out: dict[str, list[str]] = {}
    for name, c in declare.CELLS.items():
        out.setdefault(getattr(c, "family", name), []).append(name)
    return out


def has_devices(cell: str) -> bool:
    """Whether the declared cell's schematic holds a device (a filler's: its first width)."""
    text = declare.cell(declared_cells().get(cell, [cell])[0]).schematic.read_text()
    return any(ln[:1].upper() in ("M", "X") for ln in text.splitlines())


def required(cell: str) -> set[str]:
    """The kinds a cell must have.  A cell without devices (a filler) has no node, input,
    W, L or port that LVS could compare (the kit's LVS does not compare a cell without
    devices; a filler is a sub-circuit of its block's LVS) and no Liberty timing."""
    kinds = {"spacing", "lef_pin", "rail_cut"}
    if has_devices(cell):
        kinds |= {"contact", "swap_or_cut", "lvs_w", "lvs_l", "lvs_port_order", "liberty_delay"}
    return kinds


def for_check(check: str) -> list[tuple[str, Damage]]:
    """(library cell, damage) for every damage a check must run: a filler's on every width."""
    cells = declared_cells()
    return [(lib_cell, d) for d in table() if check in d.checks for lib_cell in cells[d.cell]]


def header_ok(path: Path) -> bool:
    """The first lines say it is a deliberate test bug (or a deliberate case just inside)."""
    head = "\n".join(path.read_text().splitlines()[:3]).lower()
    return HEADER in head or "deliberate test case" in head


# --- applying ----------------------------------------------------------------------------

def apply_patch(patch: Path, tree: Path) -> None:
    """git apply the diff inside tree (a copy); a patch that does not apply, or applies to
    nothing, is an error.  The ceiling keeps git from taking the project's own checkout
    (tree lies inside it) as the repository, where paths outside tree would be skipped."""
    before = _tree_text(tree)
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.resolve().parent))
    r = subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch.resolve())], cwd=tree,
                       capture_output=True, text=True, env=env)
    if r.returncode:
        raise RuntimeError(f"{patch.name} does not apply: {r.stderr.strip()}")
    if _tree_text(tree) == before:
        raise RuntimeError(f"{patch.name} changed nothing")


def _tree_text(tree: Path) -> dict[str, bytes]:
    return {p.relative_to(tree).as_posix(): p.read_bytes() for p in sorted(tree.rglob("*")) if p.is_file()}


def patched_file(patch: Path, source: Path, rel: str, out: Path) -> Path:
    """A copy of source at out/rel with the patch applied."""
    dst = out / rel
    if out.exists():
        shutil.rmtree(out)
    dst.parent.mkdir(parents=True)
    shutil.copy(source, dst)
    apply_patch(patch, out)
    return dst


def schematic_copy(d: Damage, out: Path) -> Path:
    src = declare.cell(d.cell).schematic
    return patched_file(d.path, src, src.relative_to(ROOT).as_posix(), out)


def lef_copy(d: Damage, lef: Path, out: Path) -> Path:
    return patched_file(d.path, lef, "libs.ref/plx/lef/plx.lef", out)


def draw(cell: str, out: Path, schematic: Path | None = None) -> Path:
    """The cell drawn by its declared generator (from a schematic copy where given)."""
    ly = new_layout()
    kw = {"schematic": schematic} if schematic else {}
    declare.cell(cell).make(**kw).write(ly)
    path = out / f"{cell}.gds"
    write_gds(ly, path)
    return path


def draw_patched_source(d: Damage, cell: str, out: Path) -> Path:
    """The cell drawn in a subprocess from a temporary copy of the package with the
    source patch applied: the product itself is never changed."""
    tree = out / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT / "plexbit", tree / "plexbit", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", tree / "cells")
    apply_patch(d.path, tree)
    gds = out / f"{cell}.gds"
    code = ("import sys; from pathlib import Path; from plexbit.cells import declare; "
            "from plexbit.layout.geom import new_layout, nm, write_gds; ly = new_layout(); "
            f"declare.cell({cell!r}).make().write(ly); write_gds(ly, Path(sys.argv[1]))")
    env = dict(os.environ, PYTHONPATH=str(tree))
    r = subprocess.run([sys.executable, "-c", code, str(gds)], cwd=tree, env=env, capture_output=True, text=True)
    if r.returncode or not gds.is_file():
        raise RuntimeError(f"{d.name}: the patched generator failed: {r.stderr.strip()[-400:]}")
    return gds


def load_script(path: Path):
    spec = importlib.util.spec_from_file_location(f"damage_{path.parent.name}_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not callable(getattr(mod, "damage", None)):
        raise RuntimeError(f"{path}: no damage(cell, trace) function")
    return mod


def edited_gds(script: Path, cell: str, good: Path, trace: "Trace | None", out: Path) -> Path:
    """A copy of the built GDS with the script's edit; an edit that changes nothing is an
    error (the damage would be silent)."""
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(cell)
    before = _fingerprint(ly, top)
    load_script(script).damage(top, trace)
    if _fingerprint(ly, top) == before:
        raise RuntimeError(f"{script.parent.name}/{script.name}: the edit changed nothing in {cell}")
    path = out / f"{cell}.gds"
    write_gds(ly, path)
    return path


def _fingerprint(ly: db.Layout, top: db.Cell) -> list:
    return sorted((ly.get_info(li).to_s(), s.to_s()) for li in ly.layer_indexes() for s in top.shapes(li).each())


# --- what a script may use ----------------------------------------------------------------

def layer(cell: db.Cell, name: str, datatype: int | None = None) -> int:
    num, dt = tech.LAYERS[name]
    return cell.layout().layer(num, dt if datatype is None else datatype)


def region(cell: db.Cell, name: str, datatype: int | None = None) -> db.Region:
    return db.Region(cell.shapes(layer(cell, name, datatype)))


def boundary(cell: db.Cell) -> db.Box:
    return region(cell, "prBoundary").bbox()


def add_box(cell: db.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    cell.shapes(layer(cell, name)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def cut(cell: db.Cell, name: str, box: db.Box, datatypes: tuple[int, ...] = (0,)) -> None:
    """Remove box from the layer's shapes (drawing and the given datatypes), keeping texts."""
    for dt in datatypes:
        li = layer(cell, name, None if dt == 0 else dt)
        shapes = cell.shapes(li)
        kept = db.Region(shapes) - db.Region(box)
        texts = [s.text for s in shapes.each() if s.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for t in texts:
            shapes.insert(t)


def rail_box(cell: db.Cell, k: int) -> db.Box:
    """The Metal1 rail on row boundary k, as the slice template declares it."""
    b = boundary(cell)
    y, w = nm(k * tech.ROW_H), nm(tech.RAIL_W)
    return db.Box(b.left, y - w // 2, b.right, y + w // 2)


class Trace:
    """The good cell's nets and devices as the kit's LVS traced them (its .lvsdb), by
    schematic name: a script finds what it edits by tracing, not by coordinates."""

    def __init__(self, lvsdb: Path):
        self.lvs = db.LayoutVsSchematic()
        self.lvs.read(str(lvsdb))
        xref = self.lvs.xref()
        self.pair = next(iter(xref.each_circuit_pair()))
        self.devices = {p.second().name: p.first() for p in xref.each_device_pair(self.pair)
                        if p.first() and p.second()}

    def device(self, name: str) -> db.Device:
        """A schematic device by its CDL name (MP_B; the netlist reader drops the M)."""
        for key in (name, name[1:] if name[:1].upper() == "M" else name):
            if key in self.devices:
                return self.devices[key]
        raise KeyError(f"no device {name} in the traced layout")

    def gate(self, name: str) -> db.Region:
        """The device's gate area (its G terminal shapes)."""
        dev = self.device(name)
        for ref in dev.net_for_terminal("G").each_terminal():
            if ref.device().id() == dev.id() and ref.terminal_def().name == "G":
                out = db.Region()
                for reg in self.lvs.shapes_of_terminal(ref).values():
                    out += reg
                return out
        raise KeyError(f"{name}: no gate terminal")

    def diffusion(self, name: str, net: str) -> db.Region:
        """The device's source/drain area on the schematic net `net`."""
        dev, xref = self.device(name), self.lvs.xref()
        out = db.Region()
        for t in ("S", "D"):
            lnet = dev.net_for_terminal(t)
            snet = xref.other_net_for(lnet) if lnet else None
            if snet is None or snet.name != net:
                continue
            for ref in lnet.each_terminal():
                if ref.device().id() == dev.id() and ref.terminal_def().name == t:
                    for reg in self.lvs.shapes_of_terminal(ref).values():
                        out += reg
        if out.is_empty():
            raise KeyError(f"{name}: no source/drain on {net}")
        return out


def remove_only_gate_contact(cell: db.Cell, trace: Trace, device: str) -> None:
    """Remove the one contact on the poly that forms the device's gate; its gate then
    floats.  More than one contact there is an error: the damage would not cut the node."""
    poly = region(cell, "GatPoly").merged().interacting(trace.gate(device))
    cont_li = layer(cell, "Cont")
    hits = [s for s in cell.shapes(cont_li).each() if not poly.interacting(db.Region(s.polygon)).is_empty()]
    if len(hits) != 1:
        raise RuntimeError(f"{device}: {len(hits)} contacts on its gate poly, expected exactly 1")
    cell.shapes(cont_li).erase(hits[0])


def extend_towards(cell: db.Cell, grow: db.Region, other: db.Region, gap: float) -> None:
    """Draw Activ from grow's left edge towards other (to its left, in the same band)
    until it is gap um from other's right edge: a diffusion moved closer, on grow's net."""
    g, o = grow.bbox(), other.bbox()
    if o.right >= g.left:
        raise RuntimeError("extend_towards: the other diffusion is not to the left")
    x0 = o.right + nm(gap)
    if x0 >= g.left:
        raise RuntimeError(f"extend_towards: already within {gap} um")
    cell.shapes(layer(cell, "Activ")).insert(db.Box(x0, g.bottom, g.left + nm(0.01), g.top))


# --- the damaged artefacts a check reads ----------------------------------------------------

BUILD = ROOT / "build" / "damage"


@functools.cache
def trace_for(cell: str, good: Path) -> Trace:
    """The good cell traced once by the kit's LVS (flat), for the scripts that look
    things up by name; a good cell that does not match is an error."""
    from plexbit.signoff import lvs
    run_dir = BUILD / cell / "trace"
    v = lvs.run(good, declare.cell(cell).schematic, cell, run_dir)
    if not v.match:
        raise RuntimeError(f"{cell}: the good cell does not pass LVS, nothing to trace: {v.line(cell)}")
    return Trace(next(run_dir.glob("*.lvsdb")))


class _LazyTrace:
    """The trace, made only when a script asks for it."""

    def __init__(self, cell: str, good: Path):
        self._args = (cell, good)

    def __getattr__(self, name):
        return getattr(trace_for(*self._args), name)


def layout(d: Damage, cell: str, good: Path) -> Path:
    """The damaged layout of library cell `cell` (good: its built GDS)."""
    out = BUILD / cell / d.stem
    out.mkdir(parents=True, exist_ok=True)
    if d.name.endswith(".py"):
        return edited_gds(d.path, cell, good, _LazyTrace(cell, good), out)
    if d.name.endswith(".src.patch"):
        return draw_patched_source(d, cell, out)
    if d.name.endswith(".cdl.patch") and d.use == "draw":
        return draw(cell, out, schematic_copy(d, out / "schematic"))
    raise ValueError(f"{d.id()}: not a layout damage")


def lvs_inputs(d: Damage, cell: str, good: Path) -> tuple[Path, Path]:
    """(layout, schematic) that LVS must find different."""
    if d.name.endswith(".cdl.patch") and d.use == "compare":
        return good, schematic_copy(d, BUILD / cell / d.stem / "schematic")
    return layout(d, cell, good), declare.cell(cell).schematic


def by_stem(cell: str, check: str) -> dict[str, Damage]:
    """A declared cell's damages that a check must catch, by file stem."""
    return {d.stem: d for d in table() if d.cell == cell and check in d.checks}


def metal1_above_top_rail(cell: db.Cell, gap: float, size: float = 0.30) -> None:
    """A Metal1 square gap um above the top rail's edge, at the middle of the slice."""
    b = boundary(cell).to_dtype(0.001)
    x, y = (b.left + b.right) / 2, b.top + tech.RAIL_W / 2 + gap
    add_box(cell, "Metal1", x, y, x + size, y + size)


def cut_rail(cell: db.Cell, k: int, gap: float = 0.10) -> None:
    """A gap um wide cut across the rail on row boundary k, in the middle of the slice,
    drawing and pin shapes alike (its label stays)."""
    r = rail_box(cell, k)
    x, half = (r.left + r.right) // 2, nm(gap) // 2
    cut(cell, "Metal1", db.Box(x - half, r.bottom, x + half, r.top), datatypes=(0, tech.PIN_DATATYPE))
