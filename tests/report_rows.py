"""Read the tables of a committed report so a test can hold a fresh run against it: a
figure the README or reports/ state must be what the code measures now."""
from __future__ import annotations

import re

NUM = re.compile(r"^-?\d+(\.\d+)?$")


def table_rows(text: str, first: str) -> dict[tuple[str, ...], list[str]]:
    """Rows of the Markdown tables whose first cell is `first` ("" for any): the first
    `key` cells are the key (as many as make the row unique), the rest its values."""
    out = {}
    for ln in text.splitlines():
        if not ln.startswith("| ") or ln.startswith("|---"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if first and cells[0] != first:
            continue
        out[tuple(cells[:3])] = cells[3:]
    return out


def close(a: str, b: str, abs_tol: float) -> bool:
    """Equal text, or both numbers within abs_tol (one bisection step of the study)."""
    if NUM.match(a) and NUM.match(b):
        return abs(float(a) - float(b)) <= abs_tol + 1e-9
    return a == b


def differences(fresh: dict, committed: dict, columns: dict[int, float]) -> list[str]:
    """Rows missing on either side, or a column (index -> tolerance) that differs."""
    out = [f"row {k} only in the fresh run" for k in fresh if k not in committed]
    out += [f"row {k} only in the committed report" for k in committed if k not in fresh]
    for k in fresh.keys() & committed.keys():
        for i, tol in columns.items():
            a, b = fresh[k][i], committed[k][i]
            if not close(a, b, tol):
                out.append(f"{k} column {i}: fresh {a}, committed {b}")
    return out
