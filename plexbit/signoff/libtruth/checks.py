"""The check groups of one file, in report order (check 1 in .filecheck and .structure,
2-3 in .tables, 4-6 in .power, 7 in .pulses)."""
from __future__ import annotations

from plexbit.signoff.libtruth import power, pulses, tables
from plexbit.signoff.libtruth.filecheck import FileCheck
from plexbit.signoff.libtruth.gates import Finding

GROUPS = {
    "structure": FileCheck.structure,
    "timing": tables.timing,
    "constraints": tables.constraints,
    "capacitance": power.capacitance,
    "leakage": power.leakage,
    "internal_power": power.internal_power,
    "pulse_width": pulses.pulse_width,
}


def run_groups(fc: FileCheck) -> list[Finding]:
    """Every check group of one file (side by side; ngspice is bounded by the runner)."""
    found = fc.runner.parallel([lambda check=check: check(fc) for check in GROUPS.values()])
    return [x for group in found for x in group]
