"""The tolerance gates: is a file value close enough to OUR measured value?

Every gate is relative to the measured value (the bench is the reference), in SI units.
"""
from __future__ import annotations

import dataclasses

# kind: (relative part, absolute floor in SI units); pass if |file - measured| <= max(both)
RELATIVE = {
    "delay": (0.10, 5e-12),          # cell_rise / cell_fall
    "transition": (0.10, 5e-12),     # rise_transition / fall_transition
    "constraint": (0.25, 25e-12),    # setup, hold
    "pulse": (0.25, 25e-12),         # min_pulse_width_high / _low (as constraints)
    "capacitance": (0.30, 0.0),
    "power": (0.30, 0.0),            # internal_power energies
}
LEAKAGE_FACTOR = 1.6                 # file / measured in [1/1.6, 1.6]


def within(kind: str, file_value: float, measured: float) -> bool:
    """The gate of one kind of value (see RELATIVE and LEAKAGE_FACTOR)."""
    if kind == "leakage":
        if measured <= 0 or file_value <= 0:
            return file_value == measured
        ratio = file_value / measured
        return 1 / LEAKAGE_FACTOR <= ratio <= LEAKAGE_FACTOR
    rel, floor = RELATIVE[kind]
    return abs(file_value - measured) <= max(rel * abs(measured), floor)


def tolerance_text(kind: str) -> str:
    if kind == "leakage":
        return f"factor {LEAKAGE_FACTOR:g}"
    rel, floor = RELATIVE[kind]
    if not floor:
        return f"{rel * 100:g} %"
    unit = "ps" if kind in ("delay", "transition", "constraint", "pulse") else ""
    return f"max({rel * 100:g} %, {floor * 1e12:g} {unit})".replace(" )", ")")


@dataclasses.dataclass(frozen=True)
class Finding:
    kind: str                     # "MISS" | "SWAPPED"
    what: str                     # e.g. "Q cell_rise[0.02,0.001]"
    file: float | str | None      # the file's value (file units) or text
    measured: float | str | None  # our value (same units) or what we expected
    tolerance: str                # the gate, or why
    check: str = ""               # the check group: structure, timing, constraints, ...

    def line(self) -> str:
        f = f"{self.file:.6g}" if isinstance(self.file, float) else self.file
        m = f"{self.measured:.6g}" if isinstance(self.measured, float) else self.measured
        theirs = "expected" if self.check == "structure" else "measured"
        return f"{self.kind} {self.what}: file {f}, {theirs} {m} ({self.tolerance})"


def judge(kind: str, what: str, file_value: float, measured: float,
          counterparts: dict[str, float] | None = None, unit: float = 1.0,
          check: str = "") -> Finding | None:
    """None when the file value is within the gate; SWAPPED when a counterpart's measured
    value (e.g. cell_fall for a cell_rise) matches it better and within the gate; else MISS.
    Values in SI; `unit` (SI per file unit) converts them back for the report."""
    if within(kind, file_value, measured):
        return None
    best = None
    for name, m in (counterparts or {}).items():
        if within(kind, file_value, m) and abs(file_value - m) < abs(file_value - measured):
            if best is None or abs(file_value - m) < abs(file_value - best[1]):
                best = (name, m)
    tol = tolerance_text(kind)
    if best:
        return Finding("SWAPPED", what, file_value / unit, measured / unit,
                       f"{tol}; matches measured {best[0]} {best[1] / unit:.6g}", check)
    return Finding("MISS", what, file_value / unit, measured / unit, tol, check)


def exact(what: str, file_value: str | None, expected: str, why: str = "must equal") -> Finding | None:
    """A text attribute that must equal what the declaration or the simulation says."""
    if file_value == expected:
        return None
    return Finding("MISS", what, "absent" if file_value is None else file_value, expected, why)
