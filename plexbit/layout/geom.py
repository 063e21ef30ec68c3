"""A thin drawing surface over klayout.db: rectangles in microns on kit layer names, with nets.

Every shape a generator draws carries the net it belongs to (or None for
layers without connectivity such as NWell or ThickGateOx). The router and the
LEF writer read those nets back; the GDS never stores them.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from plexbit import tech

DBU = 0.001  # 1 nm


def nm(v: float) -> int:
    return int(round(v / DBU))


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def box(self) -> db.Box:
        return db.Box(nm(self.x0), nm(self.y0), nm(self.x1), nm(self.y1))


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Canvas:
    """Shapes of one cell before they are written to a klayout cell."""
    name: str
    width: float = 0.0
    height: float = 0.0
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    pins: dict[str, list[Rect]] = field(default_factory=dict)  # net -> pin shapes
    notes: list[Label] = field(default_factory=list)  # internal net names, on tech.NOTE_LAYER

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None) -> Rect:
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        r = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(r)
        return r

    def centred(self, layer: str, cx: float, cy: float, w: float, h: float, net: str | None = None) -> Rect:
        return self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, net)

    def pin(self, net: str, r: Rect, label_xy: tuple[float, float] | None = None,
            labelled: bool = False) -> None:
        """Mark r as a pin of net: drawn again on <layer>/pin and labelled on <layer>/text.
        Only a net's first pin shape gets a label, unless `labelled`: a shape that is its
        own polygon (a rail) carries its own, so that a break in it cannot hide."""
        self.pins.setdefault(net, []).append(r)
        x, y = label_xy or ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2)
        if len(self.pins[net]) == 1 or labelled:
            self.labels.append(Label(r.layer, net, x, y))

    def note(self, net: str, x: float, y: float) -> None:
        """Name an internal net at (x, y), on a shape of it, without making it a pin."""
        self.notes.append(Label(tech.NOTE_LAYER, net, x, y))

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def write(self, ly: db.Layout) -> db.Cell:
        cell = ly.create_cell(self.name)
        li = {}

        def idx(layer: str, dt: int | None = None) -> int:
            num, d = tech.LAYERS[layer]
            key = (num, d if dt is None else dt)
            if key not in li:
                li[key] = ly.layer(db.LayerInfo(*key))
            return li[key]

        for r in self.rects:
            cell.shapes(idx(r.layer)).insert(r.box())
        for net, rs in self.pins.items():
            for r in rs:
                cell.shapes(idx(r.layer, tech.PIN_DATATYPE)).insert(r.box())
        for lb in self.labels:
            t = db.Text(lb.text, db.Trans(nm(lb.x), nm(lb.y)))
            t.size = nm(0.1)
            cell.shapes(idx(lb.layer, tech.TEXT_DATATYPE)).insert(t)
        for lb in self.notes:
            t = db.Text(lb.text, db.Trans(nm(lb.x), nm(lb.y)))
            t.size = nm(0.1)
            cell.shapes(idx(lb.layer)).insert(t)
        cell.shapes(idx("prBoundary")).insert(db.Box(0, 0, nm(self.width), nm(self.height)))
        return cell


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def write_gds(ly: db.Layout, path, cells=None) -> None:
    """Write atomically (temp file, then rename) and without PCell/context info."""
    import os
    from pathlib import Path
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    if cells is not None:
        opt.clear_cells()
        for c in cells:
            opt.add_cell(c.cell_index())
    tmp = path.with_suffix(path.suffix + ".tmp")
    ly.write(str(tmp), opt)
    os.replace(tmp, path)
