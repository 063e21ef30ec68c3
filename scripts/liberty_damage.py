"""Damaged copies of the committed typical Liberty file, for the libtruth tests.

    python scripts/liberty_damage.py           # (re)write tests/cases/liberty/<case>/<file>
    python scripts/liberty_damage.py --check   # exit 1 if the committed cases differ

Each case is one text edit of libs.ref/plx/lib/plx_typ_1p20V_3p30V_25C.lib; the copy
keeps the file name, because libtruth reads the corner from it.  Regenerate the cases
whenever the typical file is regenerated.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plexbit.files import write_atomic  # noqa: E402

SOURCE = ROOT / "libs.ref" / "plx" / "lib" / "plx_typ_1p20V_3p30V_25C.lib"
CASES = ROOT / "tests" / "cases" / "liberty"
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


class DamageError(RuntimeError):
    pass


def group_span(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """(start of `head`, one past its closing brace) of the first group whose header
    matches the regex `head` in text[start:end]; braces are counted, not matched by regex."""
    m = re.compile(head).search(text, start, len(text) if end is None else end)
    if not m:
        raise DamageError(f"no group matching {head!r}")
    i = text.index("{", m.end() - 1)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return m.start(), j + 1
    raise DamageError(f"group {head!r} is not closed")


def pin_span(text: str, pin: str) -> tuple[int, int]:
    return group_span(text, rf"\bpin\s*\(\s*{pin}\s*\)\s*\{{")


def edit_in(text: str, span: tuple[int, int], edit) -> str:
    a, b = span
    return text[:a] + edit(text[a:b]) + text[b:]


def scale_values(group_text: str, factor: float) -> str:
    """Multiply every number inside the group's values ( ... ) by factor."""
    m = re.search(r"values\s*\((.*?)\);", group_text, re.S)
    if not m:
        raise DamageError("no values in table")
    scaled = NUMBER.sub(lambda n: f"{float(n.group()) * factor:.6g}", m.group(1))
    return group_text[:m.start(1)] + scaled + group_text[m.end(1):]


def table_span(text: str, name: str) -> tuple[int, int]:
    return group_span(text, rf"\b{name}\s*\(\s*\w*\s*\)\s*\{{")


def on_q_table(name: str, factor: float):
    def damage(text: str) -> str:
        def in_pin(pin_text: str) -> str:
            return edit_in(pin_text, table_span(pin_text, name), lambda t: scale_values(t, factor))
        return edit_in(text, pin_span(text, "Q"), in_pin)
    return damage


def rise_fall_swapped(text: str) -> str:
    """Q's cell_rise and cell_fall values exchanged (the group names stay)."""
    def in_pin(p: str) -> str:
        r, f = table_span(p, "cell_rise"), table_span(p, "cell_fall")
        vals = [re.search(r"values\s*\(.*?\);", p[a:b], re.S) for a, b in (r, f)]
        (ra, rb), (fa, fb) = [(s[0] + v.start(), s[0] + v.end()) for s, v in zip((r, f), vals)]
        first, second = sorted([(ra, rb, p[fa:fb]), (fa, fb, p[ra:rb])])
        return p[:first[0]] + first[2] + p[first[1]:second[0]] + second[2] + p[second[1]:]
    return edit_in(text, pin_span(text, "Q"), in_pin)


def q_qb_swapped(text: str) -> str:
    """The whole bodies of pins Q and QB exchanged (function, timing, internal power)."""
    q, qb = pin_span(text, "Q"), pin_span(text, "QB")
    body = lambda s: text[text.index("{", s[0]) + 1: s[1] - 1]  # noqa: E731
    (a, b), (c, d) = sorted([q, qb])
    first_head = text[a:text.index("{", a) + 1]
    second_head = text[c:text.index("{", c) + 1]
    first_body, second_body = body((a, b)), body((c, d))
    return text[:a] + first_head + second_body + "}" + text[b:c] + second_head + first_body + "}" + text[d:]


def setup_hold_swapped(text: str) -> str:
    """D's setup_rising and hold_rising tables exchanged (their timing_type lines swap)."""
    def in_pin(p: str) -> str:
        return re.sub(r"timing_type\s*:\s*(setup|hold)_rising",
                      lambda m: f"timing_type : {'hold' if m.group(1) == 'setup' else 'setup'}_rising", p)
    return edit_in(text, pin_span(text, "D"), in_pin)


def q_attribute(name: str, old: str, new: str):
    def damage(text: str) -> str:
        def in_pin(p: str) -> str:
            out, n = re.subn(rf"({name}\s*:\s*){old}\b", rf"\g<1>{new}", p)
            if not n:
                raise DamageError(f"no {name} : {old} on Q")
            return out
        return edit_in(text, pin_span(text, "Q"), in_pin)
    return damage


def leakage_min(text: str) -> str:
    """Every leakage_power value replaced by the smallest one of its related_pg_pin."""
    groups = list(re.finditer(r"leakage_power\s*\(\s*\)\s*\{(.*?)\}", text, re.S))
    pg = lambda g: re.search(r"related_pg_pin\s*:\s*(\w+)", g.group(1)).group(1)  # noqa: E731
    val = lambda g: float(re.search(r"value\s*:\s*(\S+?)\s*;", g.group(1)).group(1))  # noqa: E731
    low: dict[str, float] = {}
    for g in groups:
        low[pg(g)] = min(low.get(pg(g), float("inf")), val(g))
    out, last = [], 0
    for g in groups:
        body = re.sub(r"(value\s*:\s*)\S+?(\s*;)", lambda m: f"{m.group(1)}{low[pg(g)]:.6g}{m.group(2)}",
                      g.group(0), count=1)
        out += [text[last:g.start()], body]
        last = g.end()
    return "".join(out) + text[last:]


def d_cap_doubled(text: str) -> str:
    def in_pin(p: str) -> str:
        out, n = re.subn(r"\b((?:rise_|fall_)?capacitance\s*:\s*)(\S+?)(\s*;)",
                         lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}{m.group(3)}", p)
        if n != 3:
            raise DamageError(f"D has {n} capacitance attributes, expected 3")
        return out
    return edit_in(text, pin_span(text, "D"), in_pin)


def d_power_vddh(text: str) -> str:
    def in_pin(p: str) -> str:
        out, n = re.subn(r"(related_power_pin\s*:\s*)VDD\b", r"\g<1>VDDH", p)
        if n != 1:
            raise DamageError("D has no related_power_pin : VDD")
        return out
    return edit_in(text, pin_span(text, "D"), in_pin)


DAMAGES = {
    "typ_delay_halved": on_q_table("cell_rise", 0.5),             # (a)
    "typ_transition_doubled": on_q_table("rise_transition", 2.0),  # (b)
    "typ_rise_fall_swapped": rise_fall_swapped,                    # (c)
    "typ_q_qb_swapped": q_qb_swapped,                              # (d)
    "typ_setup_hold_swapped": setup_hold_swapped,                  # (e)
    "typ_falling_edge": q_attribute("timing_type", "rising_edge", "falling_edge"),  # (f)
    "typ_positive_unate": q_attribute("timing_sense", "non_unate", "positive_unate"),  # (g)
    "typ_leakage_min": leakage_min,                                # (h)
    "typ_d_cap_doubled": d_cap_doubled,                            # (i)
    "typ_d_power_vddh": d_power_vddh,                              # (j)
}


def damaged() -> dict[Path, str]:
    """Case file -> its text."""
    text = SOURCE.read_text()
    return {CASES / name / SOURCE.name: damage(text) for name, damage in DAMAGES.items()}


def main(argv: list[str]) -> int:
    try:
        cases = damaged()
    except (OSError, DamageError) as e:
        print(f"liberty_damage: error: {e}", file=sys.stderr)
        return 2
    if "--check" in argv:
        stale = [p for p, t in cases.items() if not p.is_file() or p.read_text() != t]
        for p in stale:
            print(f"liberty_damage: {p.relative_to(ROOT)} differs; run python scripts/liberty_damage.py")
        return 1 if stale else 0
    for p, t in cases.items():
        write_atomic(p, t)
        print(f"liberty_damage: wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
