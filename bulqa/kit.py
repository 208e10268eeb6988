# ------------------------------------------------------------------------------
# kit.py : paths and layer numbers of the process kit
# ------------------------------------------------------------------------------

import os
import shutil
import xml.etree.ElementTree as ElementTree
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"


class SetupError(RuntimeError):
    """A missing tool, kit file or corner; the message is one line."""


def root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT
    if not path.is_dir():
        raise SetupError(f"{KIT} not found under PDK_ROOT ({pdk_root})")
    return path


def kit_file(relative: str) -> Path:
    path = root() / relative
    if not path.is_file():
        raise SetupError(f"kit file missing: {path}")
    return path


def require_tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise SetupError(f"tool not found on PATH: {name}")
    return found


@cache
def layers() -> dict[str, tuple[int, int]]:
    """Layer name (Metal1.drawing) to GDS layer and datatype, from the kit's .lyp."""
    lyp = kit_file("libs.tech/klayout/tech/sg13g2.lyp")
    table = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    return table


def layer(name: str) -> tuple[int, int]:
    try:
        return layers()[name]
    except KeyError:
        raise SetupError(f"layer {name} not in the kit's layer table") from None
