"""plx_fill_<n>: the slice filler, one kit row high, n CoreSite steps wide.

Rails, tap strips and the 1.2 V NWell run through it unbroken, so a row of
slices and kit cells stays continuous across any gap the placer leaves. The
one-step filler has no P+ tap: in the kit's rail-tap profile its pSD would be
under the minimum area (see plexbit.layout.slice). The widths the library has are
declared in cells/plx_fill/cell.yaml (variants).
"""
from __future__ import annotations

from plexbit import tech
from plexbit.layout.geom import Canvas
from plexbit.layout.slice import frame


def plx_fill(n: int) -> Canvas:
    if n < 1:
        raise ValueError("plx_fill needs at least one step")
    cv = Canvas(f"plx_fill_{n}", width=n * tech.STEP_W)
    frame(cv, rows=1, lv_rows={0})
    return cv
