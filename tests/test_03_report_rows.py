"""Level 0: the gate that holds a fresh run against a committed report (tests/report_rows.py),
tried just inside and just past its tolerance, on both sides, and on rows and text."""
import pytest

from report_rows import differences, table_rows

REPORT = """| strike | bit | node | level | Q_crit (fC) |
|---|---|---|---|---|
| node | 0 | X1 | low | > 1000 |
| pair | 0 | X1+X3 | low | 46.33 |
"""


def fresh(value: str) -> dict:
    return table_rows(REPORT.replace("46.33", value), "pair")


@pytest.mark.parametrize("value, same", [("46.33", True), ("46.39", True), ("46.27", True),
                                         ("46.40", False), ("46.26", False)])
def test_number_within_one_step(value, same):
    assert (not differences(fresh(value), table_rows(REPORT, "pair"), {1: 0.061})) is same


def test_text_must_be_equal():
    a = table_rows(REPORT.replace("> 1000", "999.90"), "node")
    assert differences(a, table_rows(REPORT, "node"), {1: 0.061})


def test_a_missing_row_on_either_side_differs():
    committed = table_rows(REPORT, "")
    assert differences({}, committed, {}) and differences(committed, {}, {})
