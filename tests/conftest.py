"""Shared fixtures of the sign-off ladder. The library is built once per session into build/."""
from __future__ import annotations

from pathlib import Path

import pytest

from plexbit import kit
from plexbit.cells import declare

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def ncpu() -> int:
    return min(kit.cores(), 8)


@pytest.fixture(scope="session", autouse=True)
def pdk():
    """Every test needs the kit: a missing kit fails each test as `nokit`, never skips."""
    try:
        return kit.pdk_root()
    except kit.NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def library(pdk):
    from plexbit.build import build
    canvases = build(BUILD)
    return {"gds": BUILD / "cells" / "gds", "canvases": canvases, "lef": BUILD / "libs.ref" / "plx" / "lef" / "plx.lef",
            "cdl": BUILD / "libs.ref" / "plx" / "cdl" / "plx.cdl"}


@pytest.fixture(scope="session")
def extracted(library) -> Path:
    """plx_lblc extracted once (kpex 2.5D) for every test that simulates the layout."""
    from plexbit.signoff import pex
    return pex.extract(library["gds"] / "plx_lblc.gds", declare.cell("plx_lblc").schematic,
                       "plx_lblc", BUILD / "pex" / "plx_lblc")


def run_dir(step: str, cell: str) -> Path:
    """One run folder per step and cell: build/<step>/<cell>."""
    d = BUILD / step / cell
    d.parent.mkdir(parents=True, exist_ok=True)
    return d


DICE = "plx_cfg_dice_hv"
DICE_SCHEMATIC = declare.cell(DICE).schematic


@pytest.fixture(scope="session")
def extracted_dice(library) -> Path:
    """plx_cfg_dice_hv extracted once (kpex 2.5D) for every test that simulates its layout."""
    from plexbit.signoff import pex
    return pex.extract(library["gds"] / f"{DICE}.gds", DICE_SCHEMATIC, DICE, BUILD / "pex" / DICE)
