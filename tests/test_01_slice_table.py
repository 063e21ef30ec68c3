"""Level 0: the README quotes the slice numbers exactly as plexbit/tech.py holds them, and
the plx_lblc comparison table exactly as reports/lblc_compare.md holds it, and the DICE
summary as reports/dice_hardening.md holds it."""
import re

from conftest import ROOT
from plexbit import tech


def test_readme_quotes_the_slice_table():
    readme = (ROOT / "README.md").read_text()
    block = re.search(r"<!-- slice-table -->\n(.*?)\n<!-- /slice-table -->", readme, re.S)
    assert block, "README has no slice table block"
    assert block.group(1).strip() == tech.markdown_table().strip()


def test_slice_numbers_are_consistent():
    assert abs(tech.ROW_H - 3.78) < 1e-9
    assert tech.LV_HV_WELL_GAP >= tech.RULES["NW.b1"]
    assert tech.slice_value("vddh_layer") == "Metal3"


def test_readme_quotes_the_comparison_report():
    from plexbit.sim import report
    readme = (ROOT / "README.md").read_text()
    block = report.README_BLOCK.search(readme)
    assert block, "README has no lblc-compare block"
    committed = (ROOT / "reports" / "lblc_compare.md").read_text()
    assert block.group(2).strip() == report.table_of(committed).strip(), "run `make update`"


def test_readme_quotes_the_dice_report():
    from plexbit.sim import dice_report
    readme = (ROOT / "README.md").read_text()
    committed = (ROOT / "reports" / "dice_hardening.md").read_text()
    assert dice_report.readme_with(readme, committed) == readme, "run `make update`"
