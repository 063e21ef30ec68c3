"""Level 4: the committed Liberty files agree with libtruth, an independent ngspice bench
of the extracted plx_lblc, and libtruth catches every damaged copy.

One check_files call covers the three corner files and every damaged copy of the
typical file (tests/cases/liberty/, written by scripts/liberty_damage.py), so the typical
runs are simulated once and shared.
"""
import subprocess
import sys

import pytest

from plexbit import tech
from plexbit.signoff.libtruth import check_files

from conftest import BUILD, ROOT, ncpu

LIBDIR = ROOT / "libs.ref" / "plx" / "lib"
CASES = ROOT / "tests" / "cases" / "liberty"
# case: (the finding that must be there: check, kind, start of `what`), and every check
# group in which the damage may add findings to those of the undamaged typical file
DAMAGES = {
    "typ_delay_halved": (("timing", "MISS", "Q cell_rise"), {"timing"}),
    "typ_transition_doubled": (("timing", "MISS", "Q rise_transition"), {"timing"}),
    "typ_rise_fall_swapped": (("timing", "SWAPPED", "Q cell_rise"), {"timing"}),
    # Q's and QB's tables differ by 3-7 %: the functions and the power groups tell
    "typ_q_qb_swapped": (("structure", "SWAPPED", "pins Q/QB function"), {"structure", "timing", "internal_power"}),
    # the pulse-width trains change D the file's largest setup time before each edge: a
    # setup table that holds the (negative) hold times makes every train miss too
    "typ_setup_hold_swapped": (("constraints", "SWAPPED", "D setup_rising"), {"constraints", "pulse_width"}),
    "typ_falling_edge": (("structure", "MISS", "pin Q timing_type"), {"structure"}),
    "typ_positive_unate": (("structure", "MISS", "pin Q timing_sense"), {"structure"}),
    "typ_leakage_min": (("leakage", "MISS", "leakage_power"), {"leakage"}),
    "typ_d_cap_doubled": (("capacitance", "MISS", "D capacitance"), {"capacitance"}),
    "typ_d_power_vddh": (("structure", "MISS", "pin D related_power_pin"), {"structure"}),
}


def corner_file(corner: str):
    return LIBDIR / f"plx_{tech.corner_tag(corner)}.lib"


def case_file(case: str):
    return CASES / case / corner_file("typ").name


@pytest.fixture(scope="module")
def findings(extracted):
    libs = [corner_file(c) for c in tech.CORNERS] + [case_file(c) for c in DAMAGES]
    return check_files(libs, extracted, "plx_lblc", BUILD / "libtruth", jobs=ncpu())


def _show(found):
    return "\n".join(f.line() for f in found[:12])


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_committed_file_agrees(findings, corner):
    found = findings[corner_file(corner)]
    assert not found, f"{len(found)} findings:\n{_show(found)}"


@pytest.mark.parametrize("case", list(DAMAGES))
def test_damage_is_caught(findings, case):
    (check, kind, what), allowed = DAMAGES[case]
    found = findings[case_file(case)]
    assert any(f.check == check and f.kind == kind and f.what.startswith(what) for f in found), \
        f"no {kind} on {what}:\n{_show(found)}"
    clean = {(f.check, f.what) for f in findings[corner_file("typ")]}
    new = [f for f in found if (f.check, f.what) not in clean]
    assert all(f.check in allowed for f in new), f"findings outside {allowed}:\n{_show(new)}"


def test_damage_cases_are_current():
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "liberty_damage.py"), "--check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
