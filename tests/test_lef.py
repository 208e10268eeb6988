# ------------------------------------------------------------------------------
# test_lef.py : LEF abstracts from layout and catalog
# ------------------------------------------------------------------------------

import re

import pytest

import variants
from bulqa import catalog
from bulqa.views import lef


def test_pins_are_catalog_ports(built):
    text = lef.abstract(built / "gds/INV_X1.gds", catalog.get("INV_X1"))
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "Y", "VDD", "VSS"]
    assert "CLASS CORE ;" in text and "SITE HardenedSite ;" in text


def test_tap_is_welltap(built):
    text = lef.abstract(built / "gds/TAP.gds", catalog.get("TAP"))
    assert "CLASS CORE WELLTAP ;" in text


def test_port_without_label_fails(built, tmp_path):
    path = variants.drop_label(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "A")
    with pytest.raises(lef.LefError, match="port A has no label"):
        lef.abstract(path, catalog.get("INV_X1"))


def test_inner_label_never_becomes_pin(built, tmp_path):
    path = variants.add_label(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "MA", near="Y")
    text = lef.abstract(path, catalog.get("INV_X1"))
    assert "PIN MA" not in text
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "Y", "VDD", "VSS"]


def test_inner_metal_goes_to_obs(built, tmp_path):
    # drop the Y label: its metal is then no port of a made-up cell with A alone
    cell = catalog.Cell("INV_X1", (catalog.A,) + catalog.SUPPLY, "", "flexcell", "2")
    text = lef.abstract(built / "gds/INV_X1.gds", cell)
    obs = text.split("  OBS", 1)[1]
    assert "RECT 0.66 1.34 0.87 3.7 ;" in obs


def test_garbled_layout_fails(built, tmp_path):
    path = variants.garble(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds")
    with pytest.raises(lef.LefError):
        lef.abstract(path, catalog.get("INV_X1"))


def test_wrong_top_cell_fails(built):
    with pytest.raises(lef.LefError, match="top cell is TAP"):
        lef.abstract(built / "gds/TAP.gds", catalog.get("INV_X1"))


def test_site():
    assert "SIZE 0.48 BY 5.04 ;" in lef.site()
    assert "SYMMETRY Y ;" in lef.site()
