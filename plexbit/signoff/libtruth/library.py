"""What a parsed Liberty file says, in SI units: units, thresholds, tables, the corner.

Every number leaves this module in seconds, farads, volts, watts or joules, so the
checks never see a Liberty unit.  The corner is read from the FILE NAME
(plx_typ_1p20V_3p30V_25C.lib: corner typ, VDD 1.20 V, VDDH 3.30 V, 25 C).
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from plexbit.signoff.libtruth.libreader import Group, LibertyError

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}

# Liberty's own defaults where a library leaves a threshold out
_THRESHOLD_DEFAULTS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}

FILE_NAME = re.compile(r"^(?P<lib>[A-Za-z0-9]+)_(?P<corner>[A-Za-z0-9]+)_(?P<vdd>\d+p\d+)V_"
                       r"(?P<vddh>\d+p\d+)V_(?P<temp>m?\d+(?:p\d+)?)C\.lib$")


@dataclasses.dataclass(frozen=True)
class NameCorner:
    """The corner a file's name carries."""
    name: str
    vdd: float
    vddh: float
    temp: float


def corner_of_name(path: Path) -> NameCorner | None:
    m = FILE_NAME.match(Path(path).name)
    if not m:
        return None
    num = lambda s: float(s.replace("m", "-").replace("p", "."))  # noqa: E731
    return NameCorner(m["corner"], num(m["vdd"]), num(m["vddh"]), num(m["temp"]))


def number(text: str, where: str) -> float:
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: '{text}' is not a number") from None


def numbers(args: tuple[str, ...], where: str) -> list[list[float]]:
    """A `values ("a, b", "c, d")` or `index_1 ("a, b")` argument list -> rows of floats."""
    return [[number(x, where) for x in a.replace(",", " ").split()] for a in args]


def _unit(text: str | None, base: str, where: str) -> float:
    """'1ns' -> 1e-9 (base 's'); '10pW' -> 1e-11."""
    if text is None:
        raise LibertyError(f"{where}: no unit for {base} (the library must give it)")
    m = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([munpfk]?){base}\s*", text, re.I)
    if not m:
        raise LibertyError(f"{where}: cannot read unit '{text}' (expected like 1n{base})")
    return number(m[1], where) * _SCALE[m[2].lower()]


@dataclasses.dataclass(frozen=True)
class Table:
    """A lookup table with its variables named (from its template)."""
    name: str                                  # cell_rise, rise_constraint, rise_power ...
    variables: tuple[str, ...]                 # one per index
    indices: tuple[tuple[float, ...], ...]     # in the file's units
    values: tuple[tuple[float, ...], ...]      # rows over index_1, columns over index_2

    def axis(self, variable: str) -> int | None:
        return self.variables.index(variable) if variable in self.variables else None

    def at(self, i: int, j: int = 0) -> float:
        return self.values[i][j]


@dataclasses.dataclass
class Library:
    path: Path
    root: Group
    time: float            # seconds per time unit
    cap: float             # farads per capacitive_load_unit
    voltage: float         # volts per voltage_unit
    leakage: float         # watts per leakage_power_unit
    thresholds: dict[str, float]
    templates: dict[str, tuple[tuple[str, ...], tuple[tuple[float, ...], ...]]]

    @property
    def energy(self) -> float:
        """Internal-power unit: voltage_unit^2 x capacitive_load_unit (pJ for V and pF)."""
        return self.voltage ** 2 * self.cap

    def threshold(self, name: str) -> float:
        """A threshold as a fraction (0..1), or the derate as is."""
        v = self.thresholds[name]
        return v if name == "slew_derate_from_library" else v / 100.0

    def cells(self) -> dict[str, Group]:
        return {g.args[0]: g for g in self.root.sub("cell") if g.args}

    def table(self, g: Group) -> Table:
        where = f"{self.path}:{g.line}"
        tmpl = g.args[0] if g.args else ""
        if tmpl not in self.templates:
            raise LibertyError(f"{where}: {g.kind} uses unknown template '{tmpl}'")
        variables, t_idx = self.templates[tmpl]
        idx = list(t_idx)
        for k in range(len(variables)):
            own = g.complex_one(f"index_{k + 1}")
            if own is not None:          # a table's own index overrides its template's
                idx[k] = tuple(numbers(own, where)[0])
        vals = g.complex_one("values")
        if vals is None:
            raise LibertyError(f"{where}: {g.kind} has no values")
        rows = numbers(vals, where)
        shape = [len(i) for i in idx]
        if len(shape) == 1:
            rows = [[v] for v in rows[0]] if len(rows) == 1 else rows
            ok = len(rows) == shape[0] and all(len(r) == 1 for r in rows)
        else:
            ok = len(rows) == shape[0] and all(len(r) == shape[1] for r in rows)
        if not ok:
            raise LibertyError(f"{where}: {g.kind} values do not match its index sizes {shape}")
        return Table(g.kind, variables, tuple(tuple(i) for i in idx), tuple(tuple(r) for r in rows))


def _templates(root: Group, where: Path) -> dict:
    out = {}
    for g in root.sub("lu_table_template") + root.sub("power_lut_template"):
        w = f"{where}:{g.line}"
        if not g.args:
            raise LibertyError(f"{w}: {g.kind} without a name")
        variables, idx = [], []
        k = 1
        while g.attr(f"variable_{k}") is not None:
            variables.append(g.attr(f"variable_{k}"))
            own = g.complex_one(f"index_{k}")
            idx.append(tuple(numbers(own, w)[0]) if own else ())
            k += 1
        out[g.args[0]] = (tuple(variables), tuple(idx))
    return out


def load(root: Group, path: Path) -> Library:
    path = Path(path)
    cap_unit = root.complex_one("capacitive_load_unit")
    if cap_unit is None or len(cap_unit) != 2:
        raise LibertyError(f"{path}: no capacitive_load_unit (n, pf|ff)")
    cap_scale = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}.get(cap_unit[1].strip().lower())
    if cap_scale is None:
        raise LibertyError(f"{path}: cannot read capacitive_load_unit {cap_unit}")
    th = dict(_THRESHOLD_DEFAULTS)
    for k in th:
        if root.attr(k) is not None:
            th[k] = number(root.attr(k), f"{path}: {k}")
    lib = Library(
        path=path, root=root,
        time=_unit(root.attr("time_unit") or "1ns", "s", str(path)),
        cap=number(cap_unit[0], str(path)) * cap_scale,
        voltage=_unit(root.attr("voltage_unit") or "1V", "V", str(path)),
        leakage=_unit(root.attr("leakage_power_unit"), "W", str(path)),
        thresholds=th, templates=_templates(root, path))
    _read_all_tables(lib, root)
    return lib


def _read_all_tables(lib: Library, g: Group) -> None:
    """Read every table once, so that a malformed one is an input error before any run."""
    for sub in g.groups:
        if sub.complex_one("values") is not None:
            lib.table(sub)
        else:
            _read_all_tables(lib, sub)
