"""Check a regenerated Liberty file against the committed one.

    python -m plexbit.views.libcheck --new build/charlib/plx_typ_1p20V_3p30V_25C.lib \
        --ref <committed .lib>

Compare: every group and pin must be in both files; every number (tables, caps,
leakage, power) must be within REL_TOL of the committed value, or within TIME_ABS_TOL
for time values (delays, transitions, constraints, slew indices; Liberty time unit
1 ns).  Text attributes must match exactly.

Whether the numbers are true is the independent bench's question (plexbit.signoff.libtruth).
Exit 0 when everything matches, 1 on any miss, 2 on bad input.
"""
from __future__ import annotations

import argparse
import sys

from plexbit.views import liberty as lib

REL_TOL = 0.01          # 1 %
TIME_ABS_TOL = 0.0005   # ns = 0.5 ps
SHOW = 10               # misses printed

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
# Unnamed groups (timing, internal_power, leakage_power) are told apart by these.
KEY_ATTRS = ("related_pin", "timing_type", "when", "related_pg_pin")


def _numbers(v) -> list[float] | None:
    s = ",".join(v) if isinstance(v, list) else str(v)
    try:
        return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        return None


def _group_key(g: lib.Group) -> str:
    if g.args:
        return f"{g.type}({','.join(g.args)})"
    keys = [f"{k}={g.attr(k)}" for k in KEY_ATTRS if g.attr(k) is not None]
    return f"{g.type}[{','.join(keys)}]"


def flatten(g: lib.Group, here: str = "") -> tuple[dict, set]:
    """{attribute path: (value, is_time)} and the set of group paths under `here`."""
    here = here or "/" + _group_key(g)
    attrs, groups = {}, {here}
    is_time_tbl = g.type in TIME_TABLES
    for name, val in g.attrs:
        key, n = f"{here}.{name}", 1
        while key in attrs:       # repeated attribute (e.g. voltage_map)
            n += 1
            key = f"{here}.{name}#{n}"
        is_time = (is_time_tbl or name == "max_transition"
                   or (name == "index_1" and g.type in ("rise_power", "fall_power")))
        attrs[key] = (val, is_time)
    seen: dict[str, int] = {}
    for child in g.groups:
        k = _group_key(child)
        seen[k] = seen.get(k, 0) + 1     # same-keyed siblings get an occurrence number
        a, gs = flatten(child, f"{here}/{k}" + (f"#{seen[k]}" if seen[k] > 1 else ""))
        attrs.update(a)
        groups |= gs
    return attrs, groups


def compare(new: lib.Group, ref: lib.Group) -> list[str]:
    na, ng = flatten(new)
    ra, rg = flatten(ref)
    misses = [f"group missing in new: {g}" for g in sorted(rg - ng)]
    misses += [f"group not in committed: {g}" for g in sorted(ng - rg)]
    for k in sorted(set(ra) | set(na)):
        if k not in na or k not in ra:
            misses.append(f"attribute {'missing in new' if k not in na else 'not in committed'}: {k}")
            continue
        (nv, is_time), (rv, _) = na[k], ra[k]
        nn, rn = _numbers(nv), _numbers(rv)
        if nn is None or rn is None:
            if nv != rv:
                misses.append(f"{k}: '{nv}' != committed '{rv}'")
            continue
        if len(nn) != len(rn):
            misses.append(f"{k}: {len(nn)} numbers != committed {len(rn)}")
            continue
        for i, (x, y) in enumerate(zip(nn, rn)):
            d = abs(x - y)
            if d <= REL_TOL * abs(y) or (is_time and d <= TIME_ABS_TOL) or d == 0:
                continue
            unit = " ns" if is_time else ""
            misses.append(f"{k}[{i}]: {x:g}{unit} vs committed {y:g}{unit} "
                          f"({100 * d / abs(y) if y else float('inf'):.2f} %)")
    return misses


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.views.libcheck", description=__doc__.split("\n")[0])
    ap.add_argument("--ref", required=True, help="committed Liberty file")
    ap.add_argument("--new", required=True, help="regenerated Liberty file to compare with --ref")
    a = ap.parse_args(argv)
    try:
        misses = compare(lib.read_liberty(a.new), lib.read_liberty(a.ref))
        print(f"compare {a.new} to {a.ref}: {len(misses)} miss(es)")
    except lib.CharError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for m in misses[:SHOW]:
        print(f"MISS {m}")
    if len(misses) > SHOW:
        print(f"... and {len(misses) - SHOW} more")
    print("libcheck: " + ("FAIL" if misses else "PASS"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
