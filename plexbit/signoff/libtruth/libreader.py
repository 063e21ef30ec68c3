"""A small Liberty reader of our own: text -> a tree of groups and attributes.

Liberty is `name (args) { ... }` groups, `name : value ;` simple attributes and
`name (args) ;` complex attributes, with /* */ and // comments, quoted strings and
backslash line continuations.  Nothing here knows what an attribute means; see
plexbit.signoff.libtruth.library for that.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

PUNCT = "(){}:;,"


class LibertyError(ValueError):
    """The file is not readable Liberty (message: one line, with file and line number)."""


@dataclasses.dataclass
class Group:
    kind: str                                  # e.g. "cell", "pin", "timing"
    args: tuple[str, ...]
    line: int
    simple: list[tuple[str, str]] = dataclasses.field(default_factory=list)
    complex: list[tuple[str, tuple[str, ...]]] = dataclasses.field(default_factory=list)
    groups: list["Group"] = dataclasses.field(default_factory=list)

    def attr(self, name: str) -> str | None:
        """The last simple attribute `name` (Liberty: a later one overrides)."""
        found = None
        for k, v in self.simple:
            if k == name:
                found = v
        return found

    def complex_all(self, name: str) -> list[tuple[str, ...]]:
        return [a for k, a in self.complex if k == name]

    def complex_one(self, name: str) -> tuple[str, ...] | None:
        found = self.complex_all(name)
        return found[-1] if found else None

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _tokens(text: str, where: str):
    """(kind, text, line): kind is 'p' (punctuation), 's' (quoted string) or 'w' (word)."""
    i, n, line = 0, len(text), 1
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r\f":
            i += 1
        elif c == "\\":
            # a continuation: backslash, optional blanks, end of line
            j = i + 1
            while j < n and text[j] in " \t\r":
                j += 1
            if j < n and text[j] != "\n":
                raise LibertyError(f"{where}:{line}: stray backslash")
            i = j
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                raise LibertyError(f"{where}:{line}: unterminated comment")
            line += text.count("\n", i, end)
            i = end + 2
        elif text.startswith("//", i):
            end = text.find("\n", i)
            i = n if end < 0 else end
        elif c == '"':
            j, buf, start = i + 1, [], line
            while True:
                if j >= n:
                    raise LibertyError(f"{where}:{start}: unterminated string")
                ch = text[j]
                if ch == '"':
                    break
                if ch == "\\" and j + 1 < n:
                    # \<newline> continues the string; \" is a quote
                    if text[j + 1] == "\n":
                        line += 1
                        j += 2
                        continue
                    buf.append(text[j + 1])
                    j += 2
                    continue
                if ch == "\n":
                    line += 1
                buf.append(ch)
                j += 1
            yield "s", "".join(buf), start
            i = j + 1
        elif c in PUNCT:
            yield "p", c, line
            i += 1
        else:
            j = i
            while j < n and text[j] not in PUNCT and text[j] not in ' \t\r\n"\\' \
                    and not text.startswith("/*", j):
                j += 1
            yield "w", text[i:j], line
            i = j
    yield "e", "", line


class _Parser:
    def __init__(self, text: str, where: str):
        self.where = where
        self.toks = list(_tokens(text, where))
        self.pos = 0

    def peek(self):
        return self.toks[self.pos]

    def take(self):
        tok = self.toks[self.pos]
        self.pos += 1
        return tok

    def fail(self, msg: str, tok=None):
        tok = tok or self.peek()
        got = "end of file" if tok[0] == "e" else repr(tok[1])
        raise LibertyError(f"{self.where}:{tok[2]}: {msg} (found {got})")

    def expect(self, punct: str):
        tok = self.take()
        if tok[:2] != ("p", punct):
            self.fail(f"expected '{punct}'", tok)
        return tok

    def value(self, stop: str) -> str:
        """Words and strings up to a stop punctuation, joined by blanks."""
        parts = []
        while True:
            kind, text, _ = self.peek()
            if kind in ("w", "s"):
                parts.append(text)
                self.take()
            elif kind == "p" and text in stop:
                return " ".join(parts)
            else:
                self.fail(f"expected a value or one of {stop!r}")

    def args(self) -> tuple[str, ...]:
        self.expect("(")
        out: list[str] = []
        if self.peek()[:2] == ("p", ")"):
            self.take()
            return ()
        while True:
            out.append(self.value(",)"))
            if self.take()[1] == ")":
                return tuple(out)

    def statement(self, into: Group):
        kind, name, line = self.take()
        if kind != "w":
            self.fail("expected an attribute or group name", (kind, name, line))
        nxt = self.peek()
        if nxt[:2] == ("p", ":"):
            self.take()
            into.simple.append((name, self.value(";")))
            self.expect(";")
        elif nxt[:2] == ("p", "("):
            args = self.args()
            if self.peek()[:2] == ("p", "{"):
                self.take()
                g = Group(name, args, line)
                self.body(g)
                into.groups.append(g)
            else:
                self.expect(";")
                into.complex.append((name, args))
        else:
            self.fail(f"expected ':' or '(' after '{name}'")

    def body(self, g: Group):
        while self.peek()[:2] != ("p", "}"):
            if self.peek()[0] == "e":
                self.fail(f"group '{g.kind}' opened on line {g.line} is not closed")
            self.statement(g)
        self.take()


def parse_text(text: str, where: str = "<text>") -> Group:
    """The one top-level `library (...) { }` group of a Liberty text."""
    p = _Parser(text, where)
    root = Group("<file>", (), 0)
    while p.peek()[0] != "e":
        p.statement(root)
    libs = root.sub("library")
    if len(libs) != 1 or root.simple or root.complex or len(root.groups) != 1:
        raise LibertyError(f"{where}:1: expected exactly one library group at top level")
    return libs[0]


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read ({e})") from None
    return parse_text(text, str(path))
