"""Read and check one cells/<cell>/cell.yaml: the fields of every cell it declares, or a
ValueError whose one-line message names the file and what is wrong.

plexbit.cells.declare makes the cells from these fields; this module knows the format:

    name, generator ("package.module:function"), schematic (a file beside cell.yaml),
    ports (the .SUBCKT order), pins (every port: direction input/output/inout, use
    signal/power/ground, and for a signal the power pin it swings to), internal (schematic
    nets addressed by name; optional), kind and what the kind needs:
      flop:  edge (rising/falling), clock, data, q, qb
      latch: enable, level (high/low: the enable level at which it is transparent), data, q, qb,
             and optionally data_bar (an input always driven with data's complement)
      fill:  variants (widths in steps: <name>_<width> each, one .SUBCKT each)
      combinational: function (every signal output -> a Boolean expression over the
             signal inputs, plexbit.cells.logic's syntax), and optionally complements
             (input -> the input it is always driven as the complement of)

A reference declaration (read_reference: a kit cell the characteriser is tried on) has
neither generator nor schematic: its caller names the schematic, checked alike.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import yaml

from plexbit.cells import logic

ROOT = Path(__file__).resolve().parents[2]
DECLARATION = "cell.yaml"
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")
COMMON_KEYS = {"name", "generator", "schematic", "ports", "pins", "kind", "internal"}
KIND_KEYS = {"flop": {"edge", "clock", "data", "q", "qb"},
             "latch": {"enable", "level", "data", "q", "qb", "data_bar"},
             "fill": {"variants"},
             "combinational": {"function", "complements"}}
OPTIONAL_KEYS = {"internal", "data_bar", "complements"}
LIBRARY_ONLY_KEYS = ("generator", "schematic")      # what a reference declaration has not
EDGES = ("rising", "falling")
LEVELS = ("high", "low")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_GENERATOR = re.compile(r"[A-Za-z_][\w.]*:[A-Za-z_]\w*\Z")


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str             # input | output | inout
    use: str                   # signal | power | ground
    supply: str | None = None  # signal pins: the power pin it swings to (related_power_pin)


class _UniqueKeys(yaml.SafeLoader):
    """A safe loader that refuses a key given twice (yaml keeps the last one silently)."""


def _mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(None, None, f"key {key!r} given twice",
                                                    key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep)


_UniqueKeys.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def rel(path: Path) -> str:
    """path as the messages show it: from the repository root when inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def subckt(path: Path, name: str) -> tuple[list[str], set[str]] | None:
    """(ports, nets of its devices) of .SUBCKT name in a CDL file; None if it has none."""
    lines: list[str] = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, nets = None, set()
    for ln in lines:
        t = [x for x in ln.split() if "=" not in x]
        if not t or t[0].startswith("*"):
            continue
        if ports is None:
            if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == name:
                ports = t[2:]
            continue
        if t[0].upper() == ".ENDS":
            break
        # a MOS has four nets then its model; other elements end in a value or a subcircuit
        nets.update(t[1:5] if t[0][0].upper() == "M" else t[1:-1])
    return None if ports is None else (ports, nets)


class _Reader:
    """Checks one parsed cell.yaml; every complaint is one line naming the file."""

    def __init__(self, path: Path, data, reference_schematic: Path | None = None):
        self.path = Path(path)
        self.where = rel(path)
        self.reference = reference_schematic      # None: a cell of the library
        if not isinstance(data, dict):
            self.fail("not a mapping of keys (name, generator, schematic, ports, pins, kind, ...)")
        self.d = data

    def fail(self, msg: str):
        raise ValueError(f"{self.where}: {msg}")

    def name(self, value, what: str) -> str:
        if not isinstance(value, str) or not _NAME.match(value):
            self.fail(f"{what}: {value!r} is not a name (quote names yaml reads as numbers or yes/no/on/off)")
        return value

    def names(self, key: str, required: bool = True) -> tuple[str, ...]:
        value = self.d.get(key, None if required else [])
        if not isinstance(value, list) or (required and not value):
            self.fail(f"{key}: expected a list of names, got {value!r}")
        out = tuple(self.name(v, key) for v in value)
        dup = sorted({v for v in out if out.count(v) > 1})
        if dup:
            self.fail(f"{key}: {', '.join(dup)} given twice")
        return out

    def keys(self) -> str:
        if "kind" not in self.d:
            self.fail("missing key 'kind'")
        kind = self.d["kind"]
        if not isinstance(kind, str) or kind not in KIND_KEYS:
            self.fail(f"kind: {kind!r} is not one of {', '.join(KIND_KEYS)}")
        allowed = COMMON_KEYS | KIND_KEYS[kind]
        if self.reference is not None:
            given = [k for k in LIBRARY_ONLY_KEYS if k in self.d]
            if given:
                self.fail(f"{given[0]}: a reference declaration has none (its schematic is the caller's; "
                          f"it is drawn by no generator here)")
            allowed = allowed - set(LIBRARY_ONLY_KEYS)
        unknown = sorted(str(k) for k in self.d if k not in allowed)
        if unknown:
            self.fail(f"unknown key {unknown[0]!r} for kind {kind} (known: {', '.join(sorted(allowed))})")
        missing = sorted(allowed - OPTIONAL_KEYS - set(self.d))
        if missing:
            self.fail(f"missing key {missing[0]!r}")
        return kind

    def pins(self, ports: tuple[str, ...]) -> dict[str, Pin]:
        raw = self.d["pins"]
        if not isinstance(raw, dict):
            self.fail("pins: expected a mapping pin -> {direction, use, supply}")
        for p in raw:
            self.name(p, "pins")
            if p not in ports:
                self.fail(f"pin {p} is not in the port list {' '.join(ports)}")
        for p in ports:
            if p not in raw:
                self.fail(f"port {p} has no entry under pins")
        pins = {}
        for p in ports:
            spec = raw[p]
            if not isinstance(spec, dict) or set(spec) - {"direction", "use", "supply"}:
                self.fail(f"pin {p}: expected {{direction, use[, supply]}}, got {spec!r}")
            direction, use, supply = spec.get("direction"), spec.get("use"), spec.get("supply")
            if direction not in DIRECTIONS:
                self.fail(f"pin {p}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
            if use not in USES:
                self.fail(f"pin {p}: use {use!r} is not one of {', '.join(USES)}")
            if use != "signal" and direction != "inout":
                self.fail(f"pin {p}: a {use} pin must be inout")
            if use != "signal" and supply is not None:
                self.fail(f"pin {p}: only signal pins have a supply")
            if supply is not None:
                self.name(supply, f"pin {p}: supply")
            pins[p] = Pin(p, direction, use, supply)
        for p, pin in pins.items():
            if pin.use == "signal" and pin.supply is None:
                self.fail(f"pin {p}: a signal pin needs a supply (the power pin it swings to)")
            if pin.use == "signal" and (pin.supply not in pins or pins[pin.supply].use != "power"):
                self.fail(f"pin {p}: supply {pin.supply!r} is not a power pin of the cell")
        grounds = [p for p in ports if pins[p].use == "ground"]
        if len(grounds) != 1:
            self.fail(f"one ground pin expected, found {len(grounds)} ({' '.join(grounds) or 'none'})")
        return pins

    def pin_of(self, key: str, pins: dict[str, Pin], direction: str) -> str:
        p = self.name(self.d[key], key)
        if p not in pins or pins[p].use != "signal" or pins[p].direction != direction:
            self.fail(f"{key}: {p} is not a signal {direction} pin")
        return p

    def schematic(self, name: str, cells: list[str], ports: tuple[str, ...],
                  internal: tuple[str, ...]) -> Path:
        if self.reference is not None:
            path = Path(self.reference)
            file = str(path)
            if not path.is_file():
                self.fail(f"schematic {file} not found")
        else:
            file = self.d["schematic"]
            if not isinstance(file, str) or Path(file).name != file:
                self.fail(f"schematic: {file!r} is not a file name beside {DECLARATION}")
            path = self.path.parent / file
            if not path.is_file():
                self.fail(f"schematic {file} not found beside {DECLARATION}")
        for cell in cells:
            found = subckt(path, cell)
            if found is None:
                self.fail(f"{file} has no .SUBCKT {cell}")
            sch_ports, nets = found
            extra = [p for p in ports if p not in sch_ports]
            if extra:
                self.fail(f"port {extra[0]} is not in the schematic's .SUBCKT {cell} {' '.join(sch_ports)}")
            if tuple(sch_ports) != ports:
                self.fail(f"ports {' '.join(ports)} are not the schematic's .SUBCKT {cell} order {' '.join(sch_ports)}")
            absent = [n for n in internal if n not in nets]
            if absent:
                self.fail(f"internal net {absent[0]} is on no device of {file} ({name})")
            shared = [n for n in internal if n in ports]
            if shared:
                self.fail(f"internal net {shared[0]} is a port")
        return path

    def cells(self) -> list[tuple[str, dict]]:
        """(kind, fields) of every cell the file declares."""
        kind = self.keys()
        name = self.name(self.d["name"], "name")
        gen = self.d.get("generator", "") if self.reference is not None else self.d["generator"]
        if self.reference is None and (not isinstance(gen, str) or not _GENERATOR.match(gen)):
            self.fail(f"generator: {gen!r} is not 'package.module:function'")
        ports = self.names("ports")
        pins = self.pins(ports)
        internal = self.names("internal", required=False)
        common = dict(ports=ports, pins=pins, internal=internal, generator=gen)
        if kind == "fill":
            widths = self.d["variants"]
            if (not isinstance(widths, list) or not widths
                    or not all(type(w) is int and w >= 1 for w in widths) or len(set(widths)) != len(widths)):
                self.fail(f"variants: expected distinct widths in steps (integers >= 1), got {widths!r}")
            names = [f"{name}_{w}" for w in widths]
            sch = self.schematic(name, names, ports, internal)
            return [("fill", dict(name=n, family=name, width=w, args=(w,), schematic=sch, **common))
                    for n, w in zip(names, widths)]
        sch = self.schematic(name, [name], ports, internal)
        if kind == "combinational":
            function = self.function(pins)
            return [("combinational", dict(name=name, schematic=sch, function=function,
                                           complements=self.complements(pins), **common))]
        q, qb = self.pin_of("q", pins, "output"), self.pin_of("qb", pins, "output")
        data = self.pin_of("data", pins, "input")
        if kind == "flop":
            edge = self.d["edge"]
            if edge not in EDGES:
                self.fail(f"edge: {edge!r} is not one of {', '.join(EDGES)}")
            return [("flop", dict(name=name, schematic=sch, data=data, clock=self.pin_of("clock", pins, "input"),
                                  q=q, qb=qb, edge=edge, **common))]
        level = self.d["level"]
        if level not in LEVELS:
            self.fail(f"level: {level!r} is not one of {', '.join(LEVELS)} (the enable level that makes it transparent)")
        data_bar = self.pin_of("data_bar", pins, "input") if "data_bar" in self.d else None
        if data_bar == data:
            self.fail(f"data_bar: {data_bar} is the data pin itself")
        return [("latch", dict(name=name, schematic=sch, data=data, enable=self.pin_of("enable", pins, "input"),
                               level=level, q=q, qb=qb, data_bar=data_bar, **common))]

    def function(self, pins: dict[str, Pin]) -> dict[str, str]:
        """Output -> its expression's text (checked: it parses and names inputs only)."""
        raw = self.d["function"]
        if not isinstance(raw, dict) or not raw:
            self.fail("function: expected a mapping output pin -> Boolean expression")
        inputs = [p for p, pin in pins.items() if pin.use == "signal" and pin.direction == "input"]
        outputs = [p for p, pin in pins.items() if pin.use == "signal" and pin.direction == "output"]
        for o in raw:
            if o not in outputs:
                self.fail(f"function: {o} is not a signal output pin")
        out = {}
        for o in outputs:
            if o not in raw:
                self.fail(f"function: output {o} has none")
            text = raw[o]
            if type(text) is int and text in (0, 1):     # yaml reads a bare 0 / 1 as a number
                text = str(text)
            try:
                expr = logic.parse(text)
            except logic.ExprError as e:
                self.fail(f"function of {o}: {e}")
            strangers = [v for v in expr.variables if v not in inputs]
            if strangers:
                self.fail(f"function of {o}: {strangers[0]} is not a signal input pin")
            out[o] = text
        return out

    def complements(self, pins: dict[str, Pin]) -> dict[str, str]:
        """Input -> the input it is always the complement of (none of them chained)."""
        raw = self.d.get("complements", {})
        if not isinstance(raw, dict):
            self.fail("complements: expected a mapping input -> the input it is the complement of")
        out = {}
        for bar, true in raw.items():
            for p in (bar, true):
                self.name(p, "complements")
                if p not in pins or pins[p].use != "signal" or pins[p].direction != "input":
                    self.fail(f"complements: {p} is not a signal input pin")
            if bar == true:
                self.fail(f"complements: {bar} is its own complement")
            out[bar] = true
        chained = [t for t in out.values() if t in out]
        if chained:
            self.fail(f"complements: {chained[0]} is a complement itself; name the pin it follows")
        return out


def read(path: Path, reference_schematic: Path | None = None) -> list[tuple[str, dict]]:
    """(kind, fields) of the cells one cell.yaml declares (a filler: one per variant);
    with reference_schematic, of a reference declaration (no generator, no schematic key:
    that file holds its .SUBCKT)."""
    path = Path(path)
    try:
        data = yaml.load(path.read_text(), Loader=_UniqueKeys)
    except OSError as e:
        raise ValueError(f"{rel(path)}: cannot read ({e.strerror})") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        at = f" at line {mark.line + 1}" if mark else ""
        why = getattr(e, "problem", None) or str(e).splitlines()[0]
        raise ValueError(f"{rel(path)}: malformed yaml{at}: {why}") from None
    return _Reader(path, data, reference_schematic).cells()
