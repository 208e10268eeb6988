# ------------------------------------------------------------------------------
# test_block.py : the routed block carries every characterised cell with logic
# ------------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT
from bulqa import catalog

BLOCK = ROOT / "block" / "bulqa_block.v"
PENDING = ROOT / "signoff" / "pending"

# Cells the block does not place yet, each with its row of signoff/pending
LISTED = {"GQFF_X1": "cells:routed:uses/GQFF_X1"}

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((\s*\..*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)")


def instances(text: str) -> dict[str, tuple[str, dict[str, str]]]:
    """Instance name: cell and its named connections, port to net."""
    return {name: (cell, dict(CONNECTION.findall(body)))
            for cell, name, body in INSTANCE.findall(text)}


def logic_cells() -> list[catalog.Cell]:
    return [cell for cell in catalog.characterised() if cell.function]


def unused(text: str) -> list[str]:
    """Built cells with logic that no instance uses with every signal port."""
    used = set()
    for cell, connections in instances(text).values():
        if cell in catalog.BY_NAME:
            ports = {port.name for port in catalog.get(cell).signal_ports}
            if ports <= connections.keys():
                used.add(cell)
    return [cell.name for cell in logic_cells() if cell.name not in used]


def foreign(text: str) -> list[str]:
    return sorted({cell for cell, _ in instances(text).values()
                   if cell not in catalog.BY_NAME or not catalog.get(cell).built})


# ------------------------------------------------------------------------------
# The block
# ------------------------------------------------------------------------------

def test_block_uses_every_logic_cell():
    text = BLOCK.read_text()
    assert logic_cells()
    assert [name for name in unused(text) if name not in LISTED] == []


@pytest.mark.xfail(strict=True, reason="listed miss: the block does not place the two-row GQFF_X1 yet, "
                                      "signoff/pending row cells:routed:uses/GQFF_X1")
def test_block_uses_gqff_x1():
    assert "GQFF_X1" not in unused(BLOCK.read_text())


def test_every_listed_miss_stands_in_pending():
    keys = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")}
    assert set(LISTED.values()) <= keys


def test_block_holds_only_built_cells():
    assert foreign(BLOCK.read_text()) == []


# ------------------------------------------------------------------------------
# Cases that must fail
# ------------------------------------------------------------------------------

def test_empty_block_uses_nothing():
    assert unused("") == [cell.name for cell in logic_cells()]


def test_missing_cell_is_found():
    text = re.sub(r"^\s*INV_X1 .*$", "", BLOCK.read_text(), flags=re.M)
    assert "INV_X1" in unused(text)


def test_unconnected_port_is_found():
    text = re.sub(r",\s*\.Y\(\w+\)", "", BLOCK.read_text())
    assert "INV_X1" in unused(text)


def test_kit_cell_is_found():
    text = BLOCK.read_text().replace("INV_X1 u_inv0 ", "sg13g2_inv_1 u_inv0 ")
    assert foreign(text) == ["sg13g2_inv_1"]
