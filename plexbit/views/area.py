"""Cell areas beside the kit's: our drawn boundary against the SIZE of a kit cell in the
kit's own LEF (libs.ref/sg13g2_stdcell/lef), which is the area a placer gives it."""
from __future__ import annotations

import dataclasses
import re

from plexbit import kit

# plx_cfg_dice_hv against the kit's storage it replaces: the unhardened 1.2 V latch and
# the reset flop that holds today's bitstream
KIT_REFERENCES = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")
DICE_TARGET = 100.0    # um2: three times sg13g2_dlhq_1, rounded (the DICE issue's target)


@dataclasses.dataclass(frozen=True)
class Area:
    cell: str
    width: float
    height: float

    @property
    def area(self) -> float:
        return round(self.width * self.height, 4)


def kit_cell(name: str) -> Area:
    text = kit.stdcell("lef", "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"^MACRO {re.escape(name)}\n.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.S | re.M)
    if not m:
        raise ValueError(f"no cell {name} in the kit's LEF")
    return Area(name, float(m.group(1)), float(m.group(2)))


def compare(cell: str, width: float, height: float) -> list[Area]:
    """Our cell (its drawn boundary), then the kit references."""
    return [Area(cell, width, height)] + [kit_cell(n) for n in KIT_REFERENCES]


def meets(area_um2: float, target: float = DICE_TARGET) -> bool:
    return area_um2 <= target + 1e-9


def markdown(rows: list[Area]) -> str:
    ours = rows[0].area
    lines = ["| cell | width x height (um) | area (um^2) | ours / theirs |", "|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.cell} | {r.width:.2f} x {r.height:.2f} | {r.area:.2f} | {ours / r.area:.2f} |")
    return "\n".join(lines)
