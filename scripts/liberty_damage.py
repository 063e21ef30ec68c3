"""Damaged copies of the committed typical Liberty file, for the libtruth tests.

    python scripts/liberty_damage.py           # (re)write tests/cases/liberty/<case>/<file>
    python scripts/liberty_damage.py --check   # exit 1 if the committed cases differ

Each case is one text edit of one cell's group in libs.ref/plx/lib/plx_typ_1p20V_3p30V_25C.lib
(the file holds every sequential cell: each damage touches only its own cell); the copy
keeps the file name, because libtruth reads the corner from it.  Pin names come from the
cells' declarations.  Regenerate the cases whenever the typical file is regenerated.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plexbit.cells import declare  # noqa: E402
from plexbit.files import write_atomic  # noqa: E402

SOURCE = ROOT / "libs.ref" / "plx" / "lib" / "plx_typ_1p20V_3p30V_25C.lib"
CASES = ROOT / "tests" / "cases" / "liberty"
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
FLOP = declare.cell("plx_lblc")
DICE = declare.cell("plx_cfg_dice_hv")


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


def in_cell(cell: declare.Cell, damage):
    """The damage applied to the cell's own group only."""
    return lambda text: edit_in(text, group_span(text, rf"\bcell\s*\(\s*{cell.name}\s*\)\s*\{{"), damage)


def in_pin(pin: str, edit):
    return lambda text: edit_in(text, pin_span(text, pin), edit)


def in_arc(pin: str, related: str, edit):
    """The edit applied to the pin's timing group whose related_pin is `related`."""
    def damage(text: str) -> str:
        def in_p(p: str) -> str:
            start = 0
            while True:
                span = group_span(p, r"\btiming\s*\(\s*\)\s*\{", start)
                if re.search(rf'related_pin\s*:\s*"?{related}"?\s*;', p[span[0]:span[1]]):
                    return edit_in(p, span, edit)
                start = span[1]
        return edit_in(text, pin_span(text, pin), in_p)
    return damage


def scale_values(group_text: str, factor: float) -> str:
    """Multiply every number inside the group's values ( ... ) by factor."""
    m = re.search(r"values\s*\((.*?)\);", group_text, re.S)
    if not m:
        raise DamageError("no values in table")
    scaled = NUMBER.sub(lambda n: f"{float(n.group()) * factor:.6g}", m.group(1))
    return group_text[:m.start(1)] + scaled + group_text[m.end(1):]


def table_span(text: str, name: str) -> tuple[int, int]:
    return group_span(text, rf"\b{name}\s*\(\s*\w*\s*\)\s*\{{")


def scale_table(name: str, factor: float):
    return lambda text: edit_in(text, table_span(text, name), lambda t: scale_values(t, factor))


def tables_swapped(first: str, second: str):
    """The values of two tables of one group exchanged (the table names stay)."""
    def edit(p: str) -> str:
        r, f = table_span(p, first), table_span(p, second)
        vals = [re.search(r"values\s*\(.*?\);", p[a:b], re.S) for a, b in (r, f)]
        (ra, rb), (fa, fb) = [(s[0] + v.start(), s[0] + v.end()) for s, v in zip((r, f), vals)]
        one, two = sorted([(ra, rb, p[fa:fb]), (fa, fb, p[ra:rb])])
        return p[:one[0]] + one[2] + p[one[1]:two[0]] + two[2] + p[two[1]:]
    return edit


def pins_swapped(one: str, two: str):
    """The whole bodies of two pins exchanged (function, timing, internal power)."""
    def damage(text: str) -> str:
        (a, b), (c, d) = sorted([pin_span(text, one), pin_span(text, two)])
        body = lambda s, e: text[text.index("{", s) + 1: e - 1]  # noqa: E731
        first_head, second_head = text[a:text.index("{", a) + 1], text[c:text.index("{", c) + 1]
        return (text[:a] + first_head + body(c, d) + "}" + text[b:c] + second_head + body(a, b) + "}"
                + text[d:])
    return damage


def replace_once(pattern: str, new: str, where: str):
    """A regex edit that must match exactly once (else the damage would be silent)."""
    def edit(text: str) -> str:
        out, n = re.subn(pattern, new, text)
        if n != 1:
            raise DamageError(f"{where}: {pattern!r} matched {n} times, expected once")
        return out
    return edit


def attribute(name: str, old: str, new: str, where: str):
    return replace_once(rf"(\b{name}\s*:\s*)\"?{old}\"?(\s*;)", rf"\g<1>{new}\g<2>", where)


def setup_hold_swapped(edge: str):
    def edit(p: str) -> str:
        return re.sub(rf"timing_type\s*:\s*(setup|hold)_{edge}",
                      lambda m: f"timing_type : {'hold' if m.group(1) == 'setup' else 'setup'}_{edge}", p)
    return edit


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


def leakage_scaled(factor: float):
    """Every leakage_power value (not cell_leakage_power) times factor."""
    def edit(text: str) -> str:
        return re.sub(r"(leakage_power\s*\(\s*\)\s*\{[^{}]*?\bvalue\s*:\s*)(\S+?)(\s*;)",
                      lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}{m.group(3)}", text)
    return edit


def cap_doubled(text: str) -> str:
    out, n = re.subn(r"\b((?:rise_|fall_)?capacitance\s*:\s*)(\S+?)(\s*;)",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6g}{m.group(3)}", text)
    if n != 3:
        raise DamageError(f"{n} capacitance attributes, expected 3")
    return out


def min_pulse_scaled(factor: float):
    return replace_once(r"(\bmin_pulse_width_high\s*:\s*)(\S+?)(\s*;)",
                        lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}{m.group(3)}", "min_pulse_width_high")


def functions_swapped(text: str) -> str:
    """The Q and QB function lines exchanged (nothing else)."""
    q, qb = DICE.q, DICE.qb
    fq = re.search(r'function\s*:\s*"?(\w+)"?\s*;', text[slice(*pin_span(text, q))]).group(1)
    fqb = re.search(r'function\s*:\s*"?(\w+)"?\s*;', text[slice(*pin_span(text, qb))]).group(1)
    text = in_pin(q, attribute("function", fq, f'"{fqb}"', q))(text)
    return in_pin(qb, attribute("function", fqb, f'"{fq}"', qb))(text)


def blb_like_bl(text: str) -> str:
    """data_bar's timing groups replaced by data's (the pair exchange forgotten)."""
    def timings(p: str) -> list[tuple[int, int]]:
        spans, start = [], 0
        while re.search(r"\btiming\s*\(\s*\)\s*\{", p[start:]):
            spans.append(group_span(p, r"\btiming\s*\(\s*\)\s*\{", start))
            start = spans[-1][1]
        return spans
    d = text[slice(*pin_span(text, DICE.data))]
    copied = "\n".join(d[a:b] for a, b in timings(d))

    def edit(p: str) -> str:
        spans = timings(p)
        return p[:spans[0][0]] + copied + p[spans[-1][1]:]
    return in_pin(DICE.data_bar, edit)(text)


def latch_pins_exchanged(text: str) -> str:
    """The latch group's enable and data_in exchanged."""
    def edit(g: str) -> str:
        g = attribute("enable", DICE.enable, "@EN@", "latch")(g)
        g = attribute("data_in", DICE.data, f'"{DICE.enable}"', "latch")(g)
        return g.replace("@EN@", f'"{DICE.data}"')
    return edit_in(text, group_span(text, r"\blatch\s*\([^)]*\)\s*\{"), edit)


F, D = FLOP, DICE
DAMAGES = {
    # plx_lblc
    "typ_delay_halved": in_cell(F, in_pin(F.q, scale_table("cell_rise", 0.5))),             # (a)
    "typ_transition_doubled": in_cell(F, in_pin(F.q, scale_table("rise_transition", 2.0))),  # (b)
    "typ_rise_fall_swapped": in_cell(F, in_pin(F.q, tables_swapped("cell_rise", "cell_fall"))),  # (c)
    "typ_q_qb_swapped": in_cell(F, pins_swapped(F.q, F.qb)),                                # (d)
    "typ_setup_hold_swapped": in_cell(F, in_pin(F.data, setup_hold_swapped("rising"))),     # (e)
    "typ_falling_edge": in_cell(F, in_pin(F.q, attribute("timing_type", "rising_edge", "falling_edge", F.q))),
    "typ_positive_unate": in_cell(F, in_pin(F.q, attribute("timing_sense", "non_unate", "positive_unate", F.q))),
    "typ_leakage_min": in_cell(F, leakage_min),                                             # (h)
    "typ_d_cap_doubled": in_cell(F, in_pin(F.data, cap_doubled)),                           # (i)
    "typ_d_power_vddh": in_cell(F, in_pin(F.data, attribute("related_power_pin", F.supplies[F.data],
                                                            F.supplies[F.q], F.data))),     # (j)
    # plx_cfg_dice_hv
    "typ_dice_wl_delay_halved": in_cell(D, in_arc(D.q, D.enable, scale_table("cell_rise", 0.5))),
    "typ_dice_bl_rise_fall_swapped": in_cell(D, in_arc(D.q, D.data, tables_swapped("cell_rise", "cell_fall"))),
    "typ_dice_setup_hold_swapped": in_cell(D, in_pin(D.data, setup_hold_swapped("falling"))),
    "typ_dice_blb_like_bl": in_cell(D, blb_like_bl),
    "typ_dice_functions_swapped": in_cell(D, functions_swapped),
    "typ_dice_bl_sense_flipped": in_cell(D, in_arc(D.q, D.data, attribute(
        "timing_sense", "positive_unate", "negative_unate", D.q))),
    "typ_dice_falling_edge": in_cell(D, in_arc(D.q, D.enable, attribute(
        "timing_type", "rising_edge", "falling_edge", D.q))),
    "typ_dice_leakage_halved": in_cell(D, leakage_scaled(0.5)),
    "typ_dice_bl_cap_doubled": in_cell(D, in_pin(D.data, cap_doubled)),
    "typ_dice_pulse_halved": in_cell(D, in_pin(D.enable, min_pulse_scaled(0.5))),
    "typ_dice_bl_power_vdd": in_cell(D, in_pin(D.data, attribute(
        "related_power_pin", D.supplies[D.data], next(p for p in D.powers if p != D.supplies[D.data]), D.data))),
    "typ_dice_latch_pins_exchanged": in_cell(D, latch_pins_exchanged),
}


# what each case breaks: the first lines of its file
WHAT = {
    "typ_delay_halved": "plx_lblc's Q cell_rise table halved",
    "typ_transition_doubled": "plx_lblc's Q rise_transition table doubled",
    "typ_rise_fall_swapped": "plx_lblc's Q cell_rise and cell_fall tables exchanged",
    "typ_q_qb_swapped": "plx_lblc's Q and QB pin groups exchanged",
    "typ_setup_hold_swapped": "plx_lblc's D setup and hold tables exchanged",
    "typ_falling_edge": "plx_lblc's Q arc made falling_edge",
    "typ_positive_unate": "plx_lblc's Q arc made positive_unate",
    "typ_leakage_min": "plx_lblc's leakage written as its smallest state for every state",
    "typ_d_cap_doubled": "plx_lblc's D capacitances doubled",
    "typ_d_power_vddh": "plx_lblc's D related_power_pin made its output supply",
    "typ_dice_wl_delay_halved": "plx_cfg_dice_hv's WL->Q cell_rise table halved",
    "typ_dice_bl_rise_fall_swapped": "plx_cfg_dice_hv's BL->Q cell_rise and cell_fall exchanged",
    "typ_dice_setup_hold_swapped": "plx_cfg_dice_hv's BL setup and hold tables exchanged",
    "typ_dice_blb_like_bl": "plx_cfg_dice_hv's BLB tables made BL's (not rise/fall exchanged)",
    "typ_dice_functions_swapped": "plx_cfg_dice_hv's Q and QB functions exchanged",
    "typ_dice_bl_sense_flipped": "plx_cfg_dice_hv's BL->Q arc made negative_unate",
    "typ_dice_falling_edge": "plx_cfg_dice_hv's WL->Q arc made falling_edge",
    "typ_dice_leakage_halved": "plx_cfg_dice_hv's leakage halved",
    "typ_dice_bl_cap_doubled": "plx_cfg_dice_hv's BL capacitances doubled",
    "typ_dice_pulse_halved": "plx_cfg_dice_hv's WL min_pulse_width_high halved",
    "typ_dice_bl_power_vdd": "plx_cfg_dice_hv's BL related_power_pin made VDD",
    "typ_dice_latch_pins_exchanged": "plx_cfg_dice_hv's latch enable and data_in exchanged",
}


def header(name: str) -> str:
    return (f"/* Deliberate test bug: {WHAT[name]}, in a copy of the typical file\n"
            f"   (scripts/liberty_damage.py, case {name}); libtruth must report it. */\n")


def damaged() -> dict[Path, str]:
    """Case file -> its text: the first lines say what the damage breaks."""
    text = SOURCE.read_text()
    missing = set(DAMAGES) ^ set(WHAT)
    if missing:
        raise DamageError(f"cases without a description or damage: {', '.join(sorted(missing))}")
    out = {}
    for name, damage in DAMAGES.items():
        new = damage(text)
        if new == text:
            raise DamageError(f"{name}: the damage changed nothing")
        out[CASES / name / SOURCE.name] = header(name) + new
    return out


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
