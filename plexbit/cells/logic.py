"""Boolean functions of a combinational cell's declaration, in Liberty's syntax.

    e = parse("(A0&!S0)|(A1&S0)")      # once; a bad text is one ExprError line
    e.variables                         # ('A0', 'S0', 'A1'): in order of first use
    e.value({"A0": 1, "S0": 0, "A1": 0})
    e.liberty()                         # '(A0*!S0)+(A1*S0)': the kit's operators

Operators: `!` (not), `^` (xor), `&` or `*` (and), `|` or `+` (or), parentheses,
constants 0 and 1.  Precedence as the Liberty Reference Manual gives it for the pin
group's `function` attribute: inversion first, then XOR, then AND, then OR, left to
right.  Juxtaposition (Liberty's AND by a space) is refused: a missing operator in a
declaration is more likely a typo than an AND.  Nothing is passed to eval().

minimal_cover() turns a set of assignments into a fewest-cubes sum of products, the
shape of the `when` conditions of a cell's conditional arcs.
"""
from __future__ import annotations

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!^&*|+()]))")
_OPS = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}


class ExprError(ValueError):
    """A text that is not a Boolean expression (one line)."""


class Expr:
    """A parsed expression: nodes are ("var", name), ("const", 0|1), ("not", e) and
    ("and" | "or" | "xor", (e, e, ...))."""

    def __init__(self, node: tuple, text: str):
        self.node, self.text = node, text

    @property
    def variables(self) -> tuple[str, ...]:
        out: list[str] = []
        _names(self.node, out)
        return tuple(out)

    def value(self, assignment) -> int:
        """0 or 1 on an assignment name -> 0/1 (every variable must be given)."""
        return _value(self.node, assignment)

    def liberty(self) -> str:
        """The text with the kit's operators (`!`, `*`, `+`, `^`), every compound operand
        in parentheses, so that no reader needs to know the precedence."""
        return _text(self.node, top=True)

    def __repr__(self) -> str:
        return f"Expr({self.text!r})"


def parse(text: str) -> Expr:
    """The expression of `text`; ExprError naming what is wrong and where."""
    if not isinstance(text, str):
        raise ExprError(f"{text!r} is not an expression text")
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos][0] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def expect_operand():
        kind_ = peek()
        at = toks[pos][2] if pos < len(toks) else len(text)
        if kind_ is None:
            raise ExprError(f"malformed expression {text!r}: ends where a name, 0, 1, ! or ( is expected")
        if kind_ in ("op", ")"):
            raise ExprError(f"malformed expression {text!r}: {toks[pos][1]!r} at column {at + 1} where a name, "
                            f"0, 1, ! or ( is expected")

    def level(ops: str, lower):
        def parse_level():
            items = [lower()]
            while peek() == "op" and _OPS[toks[pos][1]] == ops:
                take()
                items.append(lower())
            return items[0] if len(items) == 1 else (ops, tuple(items))
        return parse_level

    def unary():
        expect_operand()
        kind_, value, at = take()
        if kind_ == "!":
            return ("not", unary())
        if kind_ == "(":
            inner = disjunction()
            if peek() != ")":
                where = f"column {toks[pos][2] + 1}" if pos < len(toks) else "the end"
                raise ExprError(f"malformed expression {text!r}: ( at column {at + 1} is not closed (at {where})")
            take()
            return inner
        return ("const", int(value)) if kind_ == "const" else ("var", value)

    xor = level("xor", unary)
    conjunction = level("and", xor)
    disjunction = level("or", conjunction)
    if not toks:
        raise ExprError(f"malformed expression {text!r}: empty")
    node = disjunction()
    if pos < len(toks):
        kind_, value, at = toks[pos]
        why = "unmatched )" if kind_ == ")" else f"{value!r} follows an operand without an operator"
        raise ExprError(f"malformed expression {text!r}: {why} at column {at + 1}")
    return Expr(node, text)


def _tokens(text: str) -> list[tuple[str, str, int]]:
    """(kind, text, column) of every token: var, const, op, !, (, )."""
    out, pos = [], 0
    while pos < len(text):
        if text[pos:].strip() == "":
            break
        m = _TOKEN.match(text, pos)
        if m is None:
            col = len(text) - len(text[pos:].lstrip()) + 1
            raise ExprError(f"malformed expression {text!r}: cannot read {text[col - 1]!r} at column {col}")
        name, const, op = m.groups()
        at = m.start(m.lastindex)
        if name is not None:
            out.append(("var", name, at))
        elif const is not None:
            out.append(("const", const, at))
        else:
            out.append((op if op in "!()" else "op", op, at))
        pos = m.end()
    return out


def _names(node: tuple, out: list[str]) -> None:
    if node[0] == "var":
        if node[1] not in out:
            out.append(node[1])
    elif node[0] == "not":
        _names(node[1], out)
    elif node[0] != "const":
        for item in node[1]:
            _names(item, out)


def _value(node: tuple, a) -> int:
    op = node[0]
    if op == "var":
        return 1 if a[node[1]] else 0
    if op == "const":
        return node[1]
    if op == "not":
        return 1 - _value(node[1], a)
    vals = [_value(item, a) for item in node[1]]
    if op == "and":
        return int(all(vals))
    if op == "or":
        return int(any(vals))
    return sum(vals) % 2


_SIGN = {"and": "*", "or": "+", "xor": "^"}


def _text(node: tuple, top: bool = False) -> str:
    op = node[0]
    if op == "var":
        return node[1]
    if op == "const":
        return str(node[1])
    if op == "not":
        return "!" + _text(node[1])
    body = _SIGN[op].join(_text(item) for item in node[1])
    return body if top else f"({body})"


# --- sums of products -----------------------------------------------------------------------
def assignments(names) -> list[dict]:
    """Every assignment of `names` in a fixed order: binary counting, the first name the
    most significant bit (all zeros first)."""
    names = tuple(names)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def minimal_cover(ones, names) -> list[tuple[tuple[str, int], ...]]:
    """A fewest-cubes sum of products that is true exactly on `ones` (assignments of
    `names`, each a tuple of bits in `names` order).  Cubes are ((name, bit), ...) in
    `names` order.  Prime implicants (Quine-McCluskey), then the essential ones, then
    the fewest further primes that cover the rest (tried by size, smallest first; ties
    to the first in order of the primes sorted by their bits), so the answer does not
    depend on the order of `ones`."""
    names = tuple(names)
    ones = {tuple(b) for b in ones}
    if not ones:
        return []
    primes = _primes(ones)
    covers = {p: {m for m in ones if _covers(p, m)} for p in primes}
    chosen = [p for p in primes if any(all(not _covers(q, m) for q in primes if q != p) for m in covers[p])]
    left = ones - set().union(*(covers[p] for p in chosen)) if chosen else set(ones)
    rest = [p for p in primes if p not in chosen]
    if left:
        for n in range(1, len(rest) + 1):
            found = next((c for c in itertools.combinations(rest, n)
                          if left <= set().union(*(covers[p] for p in c))), None)
            if found:
                chosen += list(found)
                break
    return [tuple((names[i], b) for i, b in enumerate(p) if b is not None) for p in sorted(chosen, key=_order)]


def _order(cube: tuple) -> tuple:
    return tuple(2 if b is None else b for b in cube)


def _covers(cube: tuple, bits: tuple) -> bool:
    return all(c is None or c == b for c, b in zip(cube, bits))


def _primes(ones: set) -> list[tuple]:
    """The prime implicants of a set of minterms (None: a free position)."""
    level, primes = set(ones), set()
    while level:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(level, key=_order), 2):
            diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
            if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                merged.add(a[:diff[0]] + (None,) + a[diff[0] + 1:])
                used |= {a, b}
        primes |= level - used
        level = merged
    return sorted(primes, key=_order)


def cube_text(cube) -> str:
    """A cube as the kit writes a `when`: "(!A0 * A1 * !S1)" (one literal: bare)."""
    lits = [("" if b else "!") + n for n, b in cube]
    return lits[0] if len(lits) == 1 else "(" + " * ".join(lits) + ")"
