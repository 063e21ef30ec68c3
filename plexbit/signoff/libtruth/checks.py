"""The check groups of one file, in report order.  A flop: check 1 in .filecheck and
.structure, 2-3 in .tables, 4-6 in .power, 7 in .pulses; a latch: 1 in .latch_check and
.latch_structure, 2-3 in .latch_tables, 4-7 in .latch_power."""
from __future__ import annotations

from plexbit.signoff.libtruth import latch_power, latch_tables, power, pulses, tables
from plexbit.signoff.libtruth.filecheck import FileCheck
from plexbit.signoff.libtruth.gates import Finding
from plexbit.signoff.libtruth.latch_check import LatchCheck

GROUPS = {
    "structure": FileCheck.structure,
    "timing": tables.timing,
    "constraints": tables.constraints,
    "capacitance": power.capacitance,
    "leakage": power.leakage,
    "internal_power": power.internal_power,
    "pulse_width": pulses.pulse_width,
}
LATCH_GROUPS = {
    "structure": LatchCheck.structure,
    "timing": latch_tables.timing,
    "constraints": latch_tables.constraints,
    "capacitance": latch_power.capacitance,
    "leakage": latch_power.leakage,
    "internal_power": latch_power.internal_power,
    "pulse_width": latch_power.pulse_width,
}
assert list(LATCH_GROUPS) == list(GROUPS)


def run_groups(fc: FileCheck | LatchCheck) -> list[Finding]:
    """Every check group of one file (side by side; ngspice is bounded by the runner)."""
    groups = LATCH_GROUPS if isinstance(fc, LatchCheck) else GROUPS
    found = fc.runner.parallel([lambda check=check: check(fc) for check in groups.values()])
    return [x for group in found for x in group]
