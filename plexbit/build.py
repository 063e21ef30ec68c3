"""Build the library: every cell's GDS, the merged GDS, LEF and CDL, into build/.

    python -m plexbit.build [--cells plx_lblc,plx_fill_1] [--out build] [--timing] [--update]

The cells are those declared in cells/<cell>/cell.yaml (plexbit.cells.declare), each
drawn by its declared generator. Writes build/cells/gds/<cell>.gds,
build/cells/gds/plx.gds, and the library views build/libs.ref/plx/{lef,cdl}/. --timing adds the Liberty per corner of the
extracted plx_lblc and plx_cfg_dice_hv, the Verilog model and build/reports/ (lblc_compare.md,
lc_margins.md, qcrit.md, and the DICE's dice_write.md, dice_hardening.md); --update copies what was built over the committed copies (libs.ref/, reports/,
the README's comparison table). GDS is never committed.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from plexbit import kit
from plexbit.cells import declare
from plexbit.files import write_atomic
from plexbit.layout.geom import Canvas, new_layout, write_gds
from plexbit.layout.netlist import read_subckt
from plexbit.views import lef

ROOT = Path(__file__).resolve().parents[1]
LIB = "plx"
CDL_HEAD = "* plexbit plx library: schematic netlists (hand-written; see cells/<cell>/)\n"
# drain/source diffusion length from the gate edge to the far end of a contact row
DIFF_LEN = 0.34


def antenna(cell: declare.Cell) -> dict[str, tuple[str, float]]:
    """LEF antenna table of the signal pins from the schematic's devices: an input gives
    the gate area it drives and an output its drain/source area.  An input that drives no
    gate (a pass gate's terminal) gives its diffusion area, under the GATE model as the
    committed LEF has always written it."""
    _, devs = read_subckt(cell.schematic, cell.name)
    gate = lambda n: round(sum(d.w * d.l for d in devs if d.g == n), 4)  # noqa: E731
    diff = lambda n: round(sum(d.w * DIFF_LEN for d in devs for t in (d.d, d.s) if t == n), 4)  # noqa: E731
    return {p: ("GATE", gate(p) or diff(p)) if cell.pins[p].direction == "input" else ("DIFF", diff(p))
            for p in cell.signals}


def generators() -> dict[str, declare.Cell]:
    """Every cell of the library, in library order: cells/<cell>/cell.yaml declares each
    (its generator, schematic and pins)."""
    return dict(declare.CELLS)


def library_cdl(names: list[str]) -> str:
    """The library CDL: the schematics of the named cells, each file once, in their order."""
    files = list(dict.fromkeys(declare.cell(n).schematic for n in names))
    return "\n".join([CDL_HEAD] + [f.read_text() for f in files])


def build(out: Path, names: list[str] | None = None) -> dict[str, Canvas]:
    gens = generators()
    names = names or list(gens)
    unknown = [n for n in names if n not in gens]
    if unknown:
        raise ValueError(f"unknown cell {unknown[0]} (known: {', '.join(gens)})")
    canvases: dict[str, Canvas] = {}
    merged = new_layout()
    for i, name in enumerate(names, 1):
        print(f"[build {i}/{len(names)}] {name}: layout", flush=True)
        cv = gens[name].make()
        canvases[name] = cv
        ly = new_layout()
        cv.write(ly)
        write_gds(ly, out / "cells" / "gds" / f"{name}.gds")
        cv.write(merged)
    write_gds(merged, out / "cells" / "gds" / f"{LIB}.gds")
    lib_lef = lef.library([(canvases[n], gens[n], antenna(gens[n])) for n in names])
    write_atomic(out / "libs.ref" / LIB / "lef" / f"{LIB}.lef", lib_lef)
    write_atomic(out / "libs.ref" / LIB / "cdl" / f"{LIB}.cdl", library_cdl(names))
    print(f"[build] {len(names)} cells -> {out}", flush=True)
    return canvases


def timing_views(out: Path, canvases: dict[str, Canvas]) -> list[Path]:
    """Extract plx_lblc and plx_cfg_dice_hv (kpex), characterise both at every corner of
    tech.CORNERS in one pool, and write the Liberty files (one per corner, every
    sequential cell), the Verilog model (delays from the typical Liberty), the
    comparison report with the kit's latch + level shifter, the current margins, the
    critical charge and the DICE's reports."""
    from plexbit import tech
    from plexbit.signoff import pex
    from plexbit.sim import margins, qcrit, report
    from plexbit.views import liberty, verilog

    netlists = {}
    for cell in liberty.sequential_cells():      # library order: plx_cfg_dice_hv, plx_lblc
        print(f"[build] {cell}: extraction (kpex 2.5D)", flush=True)
        netlists[cell] = pex.extract(out / "cells" / "gds" / f"{cell}.gds", declare.cell(cell).schematic,
                                     cell, out / "pex" / cell)
    print(f"[build] {', '.join(netlists)}: Liberty at {', '.join(tech.CORNERS)} (one pool)", flush=True)
    jobs = [liberty.prepare(netlists[cell], cell, corner) for corner in tech.CORNERS for cell in netlists]
    res = liberty.characterise_all(jobs)
    area = {cell: round(canvases[cell].width * canvases[cell].height, 4) for cell in netlists}
    written = []
    for corner in tech.CORNERS:
        cells = [(j, res[(j.cell, j.corner)], area[j.cell]) for j in jobs if j.corner == corner]
        written.append(write_atomic(out / "libs.ref" / LIB / "lib" / f"{liberty.lib_name(corner)}.lib",
                                    liberty.library_text(corner, cells)))
    netlist = netlists["plx_lblc"]
    typ = out / "libs.ref" / LIB / "lib" / f"{liberty.lib_name('typ')}.lib"
    vtext = verilog.library_text(liberty.read_liberty(typ), typ.name)
    written.append(write_atomic(out / "libs.ref" / LIB / "verilog" / f"{LIB}.v", vtext))
    print("[build] plx_lblc: comparison report (kit latch + LevelUp, every corner)", flush=True)
    written.append(write_atomic(out / "reports" / "lblc_compare.md", report.markdown(report.collect(netlist))))
    print("[build] plx_lblc: current margins over 15 corners", flush=True)
    written.append(write_atomic(out / "reports" / "lc_margins.md", margins.study(netlist)[0]))
    print("[build] plx_lblc: critical charge beside sg13g2_dfrbp_1", flush=True)
    written.append(write_atomic(out / "reports" / "qcrit.md", qcrit.study(netlist)[0]))
    return written + dice_reports(out, netlist, netlists["plx_cfg_dice_hv"])


def dice_reports(out: Path, lblc_netlist: Path, netlist: Path) -> list[Path]:
    """The reports of the extracted plx_cfg_dice_hv (netlist): the write margin with
    plx_lblc as the driver, and area, node-pair separation (cell and abutment array) and
    critical charge."""
    from plexbit.signoff import abut
    from plexbit.sim import dice_report, write_margin

    cell = dice_report.CELL
    gds = out / "cells" / "gds" / f"{cell}.gds"
    print(f"[build] {cell}: write margin, driven by plx_lblc, 15 PVT points + typ, slow", flush=True)
    wtext, _ = write_margin.study(lblc_netlist, netlist)
    written = [write_atomic(out / "reports" / "dice_write.md", wtext)]
    print(f"[build] {cell}: abutment array, node-pair separation, critical charge", flush=True)
    array = abut.build(out / "cells" / "gds" / f"{LIB}.gds", out / "abut" / f"{abut.TOP}.gds")
    margin_line = "\n".join(ln for ln in wtext.splitlines() if ln.startswith("Smallest margin"))
    text, _ = dice_report.build(gds, array, abut.TOP, netlist,
                                f"Write, the fabric's WL over the shortest WL that writes: {margin_line}")
    written.append(write_atomic(out / "reports" / "dice_hardening.md", text))
    return written


def update(out: Path, built: list[Path]) -> None:
    """Copy the built views over the committed ones; the README quotes the new report."""
    from plexbit.sim import report
    for src in built:
        dst = write_atomic(ROOT / src.relative_to(out), src.read_text())
        print(f"[build] updated {dst.relative_to(ROOT)}")
    from plexbit import tech
    from plexbit.files import replace_block
    from plexbit.views import liberty
    rep = ROOT / "reports" / "lblc_compare.md"
    readme = ROOT / "README.md"
    text = report.readme_with(readme.read_text(), rep.read_text())
    libs = {c: ROOT / "libs.ref" / LIB / "lib" / f"{liberty.lib_name(c)}.lib" for c in tech.CORNERS}
    text = replace_block(text, "pulse-limits", liberty.pulse_limits_markdown(libs))
    from plexbit.sim import dice_report
    text = dice_report.readme_with(text, (ROOT / "reports" / "dice_hardening.md").read_text())
    write_atomic(readme, text)
    print("[build] updated README.md (plx_lblc comparison table, CLK pulse limits, DICE figures)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build")
    ap.add_argument("--cells", help="comma-separated cell names (default: all)")
    ap.add_argument("--timing", action="store_true",
                    help="also extract and characterise: Liberty per corner, the Verilog model, the report (minutes)")
    ap.add_argument("--update", action="store_true", help="refresh the committed views in libs.ref/ and reports/")
    a = ap.parse_args(argv)
    names = a.cells.split(",") if a.cells else None
    try:
        kit.pdk_root()   # the library is drawn for this kit: refuse to build without it
        if a.timing and names and not {"plx_lblc", "plx_cfg_dice_hv"} <= set(names):
            raise ValueError("--timing characterises plx_lblc and plx_cfg_dice_hv: include both in --cells")
        canvases = build(a.out, names)
        built = [a.out / "libs.ref" / LIB / v / f"{LIB}.{v}" for v in ("lef", "cdl")]
        if a.timing:
            built += timing_views(a.out, canvases)
        if a.update:
            update(a.out, built)
    except (kit.NoKit, ValueError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
