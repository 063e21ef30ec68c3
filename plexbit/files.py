"""Writing outputs so that an interrupted run never leaves a half-written file."""
from __future__ import annotations

import os
import re
from pathlib import Path


def write_atomic(path: Path, text: str) -> Path:
    """Write text to a temporary file beside path, then rename it over path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def replace_block(text: str, name: str, body: str) -> str:
    """text with the lines between <!-- name --> and <!-- /name --> replaced by body."""
    pat = re.compile(rf"(<!-- {re.escape(name)} -->\n)(.*?)(<!-- /{re.escape(name)} -->)", re.S)
    if not pat.search(text):
        raise ValueError(f"no <!-- {name} --> block")
    return pat.sub(lambda m: m.group(1) + body.strip("\n") + "\n" + m.group(3), text)
