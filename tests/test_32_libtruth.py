"""Level 4: the committed Liberty files agree with libtruth, an independent ngspice bench
of the extracted cells (plx_lblc, plx_cfg_dice_hv), and libtruth catches every damaged copy.

One check_files call per cell covers the three corner files and every damaged copy of the
typical file made for that cell (tests/cases/liberty/, written by
scripts/liberty_damage.py), so the typical runs are simulated once and shared.
"""
import subprocess
import sys

import pytest

import damages
from plexbit import tech
from plexbit.signoff.libtruth import check_files

from conftest import BUILD, DICE, ROOT, ncpu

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
# the DICE's own damages (the latch's benches share nothing with the file's values, so
# each damage stays inside its own check group)
DICE_DAMAGES = {
    "typ_dice_wl_delay_halved": (("timing", "MISS", "WL->Q cell_rise"), {"timing"}),
    "typ_dice_bl_rise_fall_swapped": (("timing", "SWAPPED", "BL->Q cell_"), {"timing"}),
    "typ_dice_setup_hold_swapped": (("constraints", "SWAPPED", "BL setup_falling"), {"constraints"}),
    # BLB's tables must be BL's with rise and fall exchanged (the pair moves together)
    "typ_dice_blb_like_bl": (("constraints", "SWAPPED", "BLB setup_falling"), {"constraints"}),
    "typ_dice_functions_swapped": (("structure", "SWAPPED", "pins Q/QB function"), {"structure"}),
    "typ_dice_bl_sense_flipped": (("structure", "MISS", "pin Q timing_sense (BL)"), {"structure"}),
    "typ_dice_falling_edge": (("structure", "MISS", "pin Q timing_type (WL)"), {"structure"}),
    # the DICE's six states lie within 1.4x of each other: writing the smallest for every
    # state stays inside the 1.6x gate, so the damage is a factor past it
    "typ_dice_leakage_halved": (("leakage", "MISS", "leakage_power"), {"leakage"}),
    "typ_dice_bl_cap_doubled": (("capacitance", "MISS", "BL capacitance"), {"capacitance"}),
    "typ_dice_pulse_halved": (("pulse_width", "MISS", "WL min_pulse_width_high"), {"pulse_width"}),
    "typ_dice_bl_power_vdd": (("structure", "MISS", "pin BL related_power_pin"), {"structure"}),
    "typ_dice_latch_pins_exchanged": (("structure", "MISS", "latch enable"), {"structure"}),
}


def corner_file(corner: str):
    return LIBDIR / f"plx_{tech.corner_tag(corner)}.lib"


def case_file(case: str):
    return CASES / case / corner_file("typ").name


def _check(netlist, cell, damages):
    libs = [corner_file(c) for c in tech.CORNERS] + [case_file(c) for c in damages]
    return check_files(libs, netlist, cell, BUILD / "libtruth", jobs=ncpu())


@pytest.fixture(scope="module")
def findings(extracted):
    return _check(extracted, "plx_lblc", DAMAGES)


@pytest.fixture(scope="module")
def dice_findings(extracted_dice):
    return _check(extracted_dice, DICE, DICE_DAMAGES)


def _show(found):
    return "\n".join(f.line() for f in found[:12])


def _agrees(results, corner):
    found = results[corner_file(corner)]
    assert not found, f"{len(found)} findings:\n{_show(found)}"


def _caught(results, damages, case):
    (check, kind, what), allowed = damages[case]
    found = results[case_file(case)]
    assert any(f.check == check and f.kind == kind and f.what.startswith(what) for f in found), \
        f"no {kind} on {what}:\n{_show(found)}"
    clean = {(f.check, f.what) for f in results[corner_file("typ")]}
    new = [f for f in found if (f.check, f.what) not in clean]
    assert all(f.check in allowed for f in new), f"findings outside {allowed}:\n{_show(new)}"


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_committed_file_agrees(findings, corner):
    _agrees(findings, corner)


@pytest.mark.parametrize("case", list(DAMAGES))
def test_damage_is_caught(findings, case):
    _caught(findings, DAMAGES, case)


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_dice_committed_file_agrees(dice_findings, corner):
    _agrees(dice_findings, corner)


@pytest.mark.parametrize("case", list(DICE_DAMAGES))
def test_dice_damage_is_caught(dice_findings, case):
    _caught(dice_findings, DICE_DAMAGES, case)


def test_every_case_is_tested():
    """Every case on disk is tested here, and is the damage table's libtruth row of its cell."""
    on_disk = {p.name for p in CASES.iterdir() if p.is_dir()}
    assert on_disk == set(DAMAGES) | set(DICE_DAMAGES)
    assert set(damages.by_stem("plx_lblc", "libtruth")) == set(DAMAGES)
    assert set(damages.by_stem(DICE, "libtruth")) == set(DICE_DAMAGES)


def test_damage_cases_are_current():
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "liberty_damage.py"), "--check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
