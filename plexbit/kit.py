"""Where the IHP SG13G2 kit and the tools live. A missing kit is a `nokit` failure, never a skip."""
from __future__ import annotations

import os
import shutil
from pathlib import Path


class NoKit(RuntimeError):
    """Raised when the kit or a tool is missing; its message starts with 'nokit:'."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        raise NoKit(f"nokit: IHP SG13G2 not found under PDK_ROOT={root} (expected {kit}/libs.tech)")
    return kit


def kit_path(*parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise NoKit(f"nokit: {p} is missing from the kit")
    return p


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise NoKit(f"nokit: tool '{name}' is not on PATH")
    return exe


def drc_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")


def lvs_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def stdcell(*parts: str) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


def ngspice_models() -> Path:
    return kit_path("libs.tech", "ngspice", "models")


def spiceinit() -> Path:
    return kit_path("libs.tech", "ngspice", ".spiceinit")


def cores() -> int:
    """The cores this process may run on (what `nproc` says), which a CPU set or a container
    can make fewer than the machine's: every pool, --mp and NUM_CORES is sized to it."""
    return max(1, len(os.sched_getaffinity(0)))


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py: ours (it has klayout.db)."""
    import sys
    return sys.executable
