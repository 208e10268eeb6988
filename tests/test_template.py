# ------------------------------------------------------------------------------
# test_template.py : built cells against the row template
# ------------------------------------------------------------------------------

import pytest

import variants
from bulqa import catalog
from bulqa.layout.templatecheck import TemplateError, check_gds

BUILT = [cell.name for cell in catalog.built()]
TIED = [cell.name for cell in catalog.built() if not cell.filler]


def faults_of(path, name="INV_X1"):
    return check_gds(path, catalog.get(name))


# ------------------------------------------------------------------------------
# Every built cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", BUILT)
def test_built_cell_holds_template(built, name):
    assert check_gds(built / "gds" / f"{name}.gds", catalog.get(name)) == []


# ------------------------------------------------------------------------------
# Cases just past each limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_width_off_site_grid(built, tmp_path, delta):
    path = variants.widen_outline(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", delta)
    assert any("no whole number" in fault for fault in faults_of(path))


def test_width_on_site_grid_passes(built, tmp_path):
    path = variants.widen_outline(built / "gds/TAP.gds", tmp_path / "TAP.gds", 0.0)
    assert faults_of(path, "TAP") == []


@pytest.mark.parametrize("name", BUILT)
@pytest.mark.parametrize("supply", ["VSS", "VDD"])
def test_rail_narrow(built, tmp_path, name, supply):
    path = variants.trim_rail(built / "gds" / f"{name}.gds", tmp_path / f"{name}.gds", supply, 0.01)
    assert any(f"{supply} rail" in fault for fault in faults_of(path, name))


@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_nwell_edge_off(built, tmp_path, delta):
    path = variants.move_nwell_edge(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", delta)
    assert any("NWell" in fault for fault in faults_of(path))


def test_psd_tap_edge_short(built, tmp_path):
    path = variants.move_psd_tap_edge(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", -0.01)
    assert any("pSD does not cover" in fault for fault in faults_of(path))


@pytest.mark.parametrize("side", ["left", "right", "top"])
@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_nwell_overhang_off(built, tmp_path, side, delta):
    path = variants.move_nwell_side(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", side, delta)
    assert any("NWell does not run exactly" in fault for fault in faults_of(path))


@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_psd_pmos_bottom_off(built, tmp_path, delta):
    path = variants.move_psd_pmos_edge(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "bottom", delta)
    expected = "does not cover the PMOS band" if delta > 0 else "pSD below the PMOS band edge"
    assert any(expected in fault for fault in faults_of(path))


def test_psd_over_ntap_row(built, tmp_path):
    path = variants.move_psd_pmos_edge(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "top", 0.01)
    assert any("over the n-tap row" in fault for fault in faults_of(path))


@pytest.mark.parametrize("name", TIED)
@pytest.mark.parametrize("row, label", [("p", "p-tap row"), ("n", "n-tap row")])
@pytest.mark.parametrize("side", ["left", "right"])
def test_tap_row_inset_past(built, tmp_path, name, row, label, side):
    path = variants.trim_tap_row(built / "gds" / f"{name}.gds", tmp_path / f"{name}.gds", row, side, 0.01)
    assert any(label in fault and "0.105" in fault for fault in faults_of(path, name))


def test_pin_missing_track_crossing(built, tmp_path):
    # track at x = 0.24; a bar from 0.25 misses it by 10 nm and stops short of 0.72
    path = variants.set_pin_span(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "A", 0.25, 0.46)
    assert any("pin A covers no Metal2 track crossing" in fault for fault in faults_of(path))


def test_pin_too_narrow_for_a_via(built, tmp_path):
    # 0.20 um still covers the crossing at x = 0.24, but a Via1 landing needs 0.21
    path = variants.set_pin_span(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "A", 0.15, 0.35)
    faults = faults_of(path)
    assert any("pin A has no Via1 landing" in fault for fault in faults)
    assert not any("covers no Metal2 track crossing" in fault for fault in faults)


def test_pin_wide_enough_for_a_via(built, tmp_path):
    path = variants.set_pin_span(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "A", 0.15, 0.36)
    assert faults_of(path) == []


def test_pin_crowded_by_metal2(built, tmp_path):
    # Metal2 0.21 um from every landing on the pin's tracks
    path = variants.add_metal2(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", 0.255, 2.52, 2.0)
    assert any("pin A has no Via1 landing" in fault for fault in faults_of(path))


def test_pin_on_track_crossing_passes(built, tmp_path):
    path = variants.set_pin_span(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", "A", 0.14, 0.35)
    assert faults_of(path) == []


def test_filler_needs_no_implant_or_tie(built):
    assert faults_of(built / "gds/FILL.gds", "FILL") == []
    unmarked = catalog.Cell("FILL", catalog.SUPPLY, "", "flexcell", "0")
    faults = check_gds(built / "gds/FILL.gds", unmarked)
    assert any("p-tap row" in fault for fault in faults)


def test_tap_too_narrow(built, tmp_path):
    path = variants.widen_outline(built / "gds/TAP.gds", tmp_path / "TAP.gds", -0.48)
    assert any("tap narrower" in fault for fault in faults_of(path, "TAP"))


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(TemplateError):
        faults_of(tmp_path / "INV_X1.gds")


def test_garbled_gds(built, tmp_path):
    path = variants.garble(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds")
    with pytest.raises(TemplateError):
        faults_of(path)


@pytest.mark.parametrize("y", [1.12 + 0.21 - 0.01 - 0.10, 5.04 - 1.12 - 0.21 + 0.01 + 0.10])
def test_metal2_over_a_rail(built, tmp_path, y):
    # a Metal2 square whose edge lies 0.01 um inside the rail keep-out
    path = variants.add_metal2(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", 1.0, y, 0.10)
    assert any("Metal2 within 1.33 um" in fault for fault in faults_of(path))


@pytest.mark.parametrize("y", [1.12 + 0.21 + 0.10, 5.04 - 1.12 - 0.21 - 0.10])
def test_metal2_just_off_a_rail(built, tmp_path, y):
    path = variants.add_metal2(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", 1.0, y, 0.10)
    assert not any("Metal2 within" in fault for fault in faults_of(path))


@pytest.mark.parametrize("y", [1.12 + 0.21 - 0.01 - 0.10, 5.04 - 1.12 - 0.21 + 0.01 + 0.10])
def test_metal3_over_a_rail(built, tmp_path, y):
    path = variants.add_metal2(built / "gds/INV_X1.gds", tmp_path / "INV_X1.gds", 1.0, y, 0.10, "Metal3")
    assert any("Metal3 within 1.33 um" in fault for fault in faults_of(path))


@pytest.mark.parametrize("metal", ["Metal2", "Metal3"])
@pytest.mark.parametrize("edge", ["VSS", "VDD"])
@pytest.mark.parametrize("length, fails", [(1.01, True), (0.99, False)])
def test_long_run_beside_the_power_stacks(built, tmp_path, metal, edge, length, fails):
    # a wire 0.02 um inside Mn.e of the rail band, just past and short of Mn.e_cr
    bottom = 1.12 + 0.24 - 0.02 if edge == "VSS" else 5.04 - 1.12 - 0.24 + 0.02 - 0.20
    path = variants.add_box(built / "gds/DFF_X1.gds", tmp_path / "DFF_X1.gds", metal,
                            0.2, bottom, 0.2 + length, bottom + 0.20)
    found = [fault for fault in faults_of(path, "DFF_X1") if f"{metal} runs" in fault]
    assert bool(found) == fails


def test_two_row_cell_labels_storage_and_clock_nodes(built):
    import klayout.db as db
    from bulqa import kit
    from bulqa.layout import recipes
    layout = db.Layout()
    layout.read(str(built / "gds" / "GQFF_X1.gds"))
    top = layout.top_cells()[0]
    metal = db.Region(top.shapes(layout.find_layer(*kit.layer("Metal1.drawing"))))
    placed = {shape.text.string for shape in top.shapes(layout.find_layer(*kit.layer("Metal1.text"))).each()
              if not metal.interacting(db.Region(db.Box(shape.text.trans.disp.to_p(),
                                                        shape.text.trans.disp.to_p()).enlarged(1))).is_empty()}
    assert set(recipes.GQFF_LABELS) <= placed
    assert len(recipes.GQFF_LABELS) == 16
