# ------------------------------------------------------------------------------
# test_generator.py : cells drawn by bulqa's own generator
# ------------------------------------------------------------------------------

import dataclasses
import json

import klayout.db as db
import pytest
from click.testing import CliRunner

from bulqa import catalog, cli, kit, template
from bulqa.layout import generator, recipes, rules
from bulqa.layout.generator import Gate, GeneratorError, Recipe
from bulqa.layout.templatecheck import check_gds


# GQFF_X1 takes minutes to route, so only make cells draws it, and
# test_template.py holds the built GDS to the template.
ONE_ROW = sorted(name for name in recipes.RECIPES if catalog.get(name).rows == 1)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return {name: generator.write(name, recipes.RECIPES[name], folder) for name in ONE_ROW}


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    metal = db.Region(top.shapes(layout.find_layer(*kit.layer("Metal1.drawing"))))
    found = {}
    for shape in top.shapes(layout.find_layer(*kit.layer("Metal1.text"))).each():
        point = shape.text.trans.disp.to_p()
        found[shape.text.string] = not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
    return found


@pytest.mark.parametrize("name", ONE_ROW)
def test_recipe_holds_template(drawn, name):
    assert check_gds(drawn[name], catalog.get(name)) == []


def test_storage_and_clock_nodes_labelled(drawn):
    found = labels(drawn["DFF_X1"])
    for net in ("M", "MN", "S", "SN", "CLKN", "CLKP", "D", "CLK", "Q", "VDD", "VSS"):
        assert found.get(net), net


# ------------------------------------------------------------------------------
# Cells that cannot be drawn
# ------------------------------------------------------------------------------

def test_device_too_wide(tmp_path):
    recipe = dataclasses.replace(recipes.MULLERC2_X1, gates=(Gate("B", 1.6, 0.96),) + recipes.MULLERC2_X1.gates[1:])
    with pytest.raises(GeneratorError, match="MULLERC2_X1: device width 1.6 um at gate 0"):
        generator.write("MULLERC2_X1", recipe, tmp_path)
    assert not any(tmp_path.iterdir())


def test_split_gate_beside_a_wide_device(tmp_path):
    gates = list(recipes.MULLERC2_X1.gates)
    gates[4] = Gate("B", 0.64, 0.96, "A")
    recipe = dataclasses.replace(recipes.MULLERC2_X1, gates=tuple(gates))
    with pytest.raises(GeneratorError, match="split gate 4"):
        generator.generate("MULLERC2_X1", recipe)


def test_label_without_metal():
    recipe = dataclasses.replace(recipes.MULLERC2_X1, labels=("MA",))
    with pytest.raises(GeneratorError, match="label MA has no Metal1"):
        generator.generate("MULLERC2_X1", recipe)


def test_crowded_cell_given_up(monkeypatch):
    monkeypatch.setattr(generator, "SCHEDULES", ((2, 1.0, 1.4, False), (3, 2.0, 1.1, True)))
    recipe = dataclasses.replace(recipes.DFF_X1, spread=2)
    with pytest.raises(GeneratorError, match=r"DFF_X1: crowded nodes left \(\d+ after 2, \d+ after 3 routing passes\)"):
        generator.generate("DFF_X1", recipe)


def test_gate_without_diffusion():
    recipe = Recipe(stations=(("A", "A"), (None, "VDD")), gates=(Gate("B", 0.5, 0.5),))
    with pytest.raises(GeneratorError, match="gate 0 has no diffusion at station 1"):
        generator.place("INV_X1", recipe)


# ------------------------------------------------------------------------------
# Rule values from the kit's deck settings
# ------------------------------------------------------------------------------

@pytest.fixture
def settings(tmp_path, monkeypatch):
    path = tmp_path / "settings.json"
    monkeypatch.setattr(kit, "kit_file", lambda relative: path)
    rules.values.cache_clear()
    yield path
    rules.values.cache_clear()


def test_rule_missing_from_deck(settings):
    table = {name: 0.2 for name in rules.USED if name != "Cnt_f"}
    settings.write_text(json.dumps({"drc_rules": table}))
    with pytest.raises(rules.RuleError, match="no value for Cnt_f"):
        rules.rule("Gat_a")


def test_garbled_deck_settings(settings):
    settings.write_text("{ drc_rules: ")
    with pytest.raises(rules.RuleError, match="no drc_rules table"):
        rules.rule("Gat_a")


def test_rule_not_read_by_generator():
    with pytest.raises(rules.RuleError, match="not one the generator reads"):
        rules.rule("TM2_a")


def test_build_writes_nothing_when_a_cell_fails(tmp_path, monkeypatch):
    from conftest import ROOT
    monkeypatch.setattr(catalog, "built", lambda: (catalog.get("INV_X1"), catalog.get("MULLERC2_X1")))
    bad = dataclasses.replace(recipes.MULLERC2_X1, gates=(Gate("B", 1.6, 0.96),) + recipes.MULLERC2_X1.gates[1:])
    monkeypatch.setitem(recipes.RECIPES, "MULLERC2_X1", bad)
    result = CliRunner().invoke(cli.main, ["cells", "build", "--out", str(tmp_path / "lib"),
                                           "--schematics", str(ROOT / "cells")])
    assert result.exit_code != 0
    assert "MULLERC2_X1: device width 1.6 um" in result.output
    assert not (tmp_path / "lib" / "gds").exists() or not any((tmp_path / "lib" / "gds").iterdir())


# ------------------------------------------------------------------------------
# Tap stripes
# ------------------------------------------------------------------------------

def test_stripe_ties_both_wells(tmp_path):
    base = recipes.MULLERC2_X1
    recipe = dataclasses.replace(base, stations=base.stations[:3] + (base.stations[2],) + base.stations[3:],
                                 gates=base.gates[:2] + (generator.STRIPE,) + base.gates[2:])
    path = generator.write("MULLERC2_X1", recipe, tmp_path)
    assert check_gds(path, catalog.get("MULLERC2_X1")) == []

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.shapes(layout.find_layer(*kit.layer(name)))).merged()

    activ, psd, nwell = region("Activ.drawing"), region("pSD.drawing"), region("NWell.drawing")
    band = db.Region(db.Box(0, 800, 100000, 4300))
    ptap = (activ & psd & band) - nwell
    ntap = (activ & nwell & band) - psd
    assert ptap.count() == 1 and ntap.count() == 1
    assert abs(ptap.bbox().center().x - ntap.bbox().center().x) == 0


def test_pin_without_a_free_crossing():
    # packed tight, the C-element leaves one of its three ports no landing
    recipe = dataclasses.replace(recipes.MULLERC2_X1, spread=1)
    with pytest.raises(GeneratorError, match="MULLERC2_X1: port \\w+ finds no free Metal2 track crossing"):
        generator.generate("MULLERC2_X1", recipe)


@pytest.mark.parametrize("node", ["M", "MN", "S", "SN"])
def test_missing_storage_label_fails(drawn, tmp_path, node):
    import variants
    path = variants.drop_label(drawn["DFF_X1"], tmp_path / "DFF_X1.gds", node)
    faults = check_gds(path, catalog.get("DFF_X1"))
    assert faults == [f"DFF_X1: storage node {node} has no label on Metal1"]


# ------------------------------------------------------------------------------
# Metal3
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fine():
    recipe = dataclasses.replace(recipes.MULLERC2_X1, metals=3)
    return generator.Router(generator.place("MULLERC2_X1", recipe), 3)


def test_metal3_rows_are_half_a_track(fine):
    assert fine.placed.row_step == pytest.approx(0.21)
    assert fine.xy(0, -5)[1] == pytest.approx(1.47)


@pytest.mark.parametrize("layer", [2, 3])
def test_upper_metals_keep_off_the_rails(fine, layer):
    # a wire at 1.47 um clears the rail band by Mn.b; its via pad there does not
    assert fine.free(8, -5, layer, "net")
    assert not fine.free(8, -5, layer, "net", via=True)
    assert fine.free(8, -4, layer, "net", via=True)
    assert not fine.free(8, -6, layer, "net")
    assert fine.free(8, 5, layer, "net") and not fine.free(8, 6, layer, "net")


@pytest.mark.parametrize("layer", [2, 3])
def test_upper_metals_keep_off_the_side_edges(fine, layer):
    # the first column is 0.26 um in: a wire leaves 0.16 um, a via pad 0.115
    assert fine.free(0, 0, layer, "net")
    assert not fine.free(0, 0, layer, "net", via=True)


def test_via_pad_reaches_two_rows(fine):
    router = generator.Router(fine.placed, 3)
    router.users[(10, 0, -2)] = {"X"}
    assert router.others((10, 2, 3), "Y") == 1
    assert router.others((10, 2, 2), "Y") == 1
    assert router.others((10, 3, 3), "Y") == 0
    assert router.others((12, 2, 3), "Y") == 0


def test_wires_two_rows_apart_share_nothing(fine):
    router = generator.Router(fine.placed, 3)
    router.users[(20, 0, 3)] = {"X"}
    assert router.others((20, 2, 3), "Y") == 0
    assert router.others((20, 1, 3), "Y") == 1
    assert router.others((20, 0, 2), "Y") == 0


def test_no_via_lands_on_a_via(fine):
    router = generator.Router(fine.placed, 3)
    path = router.search("net", {(12, 2, 1)}, {(12, 2, 3)}, set())
    assert path[0] == (12, 2, 1) and path[-1] == (12, 2, 3)
    steps = list(zip(path, path[1:]))
    for (a, b), (c, d) in zip(steps, steps[1:]):
        assert not (a[2] != b[2] and c[2] != d[2]), path


def test_two_metal_cells_keep_the_coarse_rows():
    placed = generator.place("DFF_X1", recipes.DFF_X1)
    assert placed.row_step == pytest.approx(0.26)
    assert generator.Router(placed).layers == (1, 2)


# ------------------------------------------------------------------------------
# GQFF_X1 recipe
# ------------------------------------------------------------------------------

def recipe_devices(recipe):
    found = []
    for k, gate in enumerate(recipe.gates):
        if not isinstance(gate, Gate):
            continue
        for row, kind, width, net in ((0, "nmos", gate.nmos, gate.net), (1, "pmos", gate.pmos, gate.pnet or gate.net)):
            if width is not None:
                ends = tuple(sorted((recipe.stations[k][row], recipe.stations[k + 1][row])))
                found.append((kind, net, ends, round(width, 2)))
    return sorted(found)


def schematic_devices(path):
    from bulqa.char import spice
    found = []
    for _, line in spice.logical_lines(path.read_text()):
        words = line.split()
        if words[0][0].upper() == "X" and words[5].startswith("sg13_lv_"):
            width = float(next(word for word in words if word.startswith("w="))[2:-1])
            found.append((words[5][8:], words[2], tuple(sorted((words[1], words[3]))), width))
    return sorted(found)


def test_gqff_recipe_is_the_schematic():
    from conftest import ROOT
    stack = recipes.GQFF_X1
    devices = sorted(recipe_devices(stack.lower) + recipe_devices(stack.upper))
    assert devices == schematic_devices(ROOT / "cells" / "GQFF_X1.spice")
    assert len(devices) == 80


def test_gqff_recipe_keeps_a_stripe_between_same_state_pairs():
    # The first zone lines up the master's stripes, and the third zone ends
    # both slave columns 3 on the same x, so a group's slice is the count of
    # stripes before it in its band. bulqa cells nodes measures the spacing.
    def slice_of(node):
        for order in (recipes.GQFF_LOWER, recipes.GQFF_UPPER):
            if node in order:
                return order[:order.index(node)].count("|")
    for latch in "MS":
        for first, second in (("A", "C"), ("B", "D")):
            assert slice_of(latch + first) != slice_of(latch + second), (latch, first, second)
    for order in (recipes.GQFF_LOWER, recipes.GQFF_UPPER):
        assert order[order.index("|") - 1] == "J:MA+MD+D+DN"
        assert order.count("|") == 2


def test_no_via_returns_to_its_landing(fine):
    # Metal1 round the target is taken, so the way down passes one step away
    router = generator.Router(fine.placed, 3)
    for di in (-1, 1):
        router.free_cache[(12 + di, 2, 1, "net", False)] = False
        router.free_cache[(12, 2 + di, 1, "net", False)] = False
    path = router.search("net", {(12, 2, 3)}, {(12, 2, 1)}, set())
    assert path is not None
    assert len(set(path)) == len(path), path
    vias = [a[:2] for a, b in zip(path, path[1:]) if a[2] != b[2]]
    assert len(set(vias)) == len(vias), path


@pytest.mark.parametrize("second, close", [((11, 2), True), ((11, 3), False), ((10, 2), False),
                                           ((12, 2), False), ((11, 1), True)])
def test_vias_of_one_net_a_column_and_two_rows_apart(fine, second, close):
    router = generator.Router(fine.placed, 3)
    router.paths["net"] = [[(10, 0, 1), (10, 0, 2)], [(*second, 1), (*second, 2)]]
    assert bool(router.conflicts()) == close
    assert bool(router.tight.get("net")) == close


# ------------------------------------------------------------------------------
# Two rows
# ------------------------------------------------------------------------------

STACKED = catalog.Cell("STACKED", (catalog.Port("A", "INPUT"), catalog.Port("Y", "OUTPUT"))
                       + catalog.SUPPLY, "A", "klayout", "4", built=True, rows=2)


def stacked(lower_zone=("X",), upper_zone=("X",), metals=3):
    supply = ("VSS", "VDD")
    lower = Recipe(stations=(("X", "X"), supply, (None, None)),
                   gates=(Gate("A", 0.3, 0.45), generator.Jumpers(lower_zone)), spread=4, metals=metals)
    upper = Recipe(stations=(supply, ("Y", "Y"), (None, None)),
                   gates=(Gate("X", 0.3, 0.45), generator.Jumpers(upper_zone)), spread=4, metals=metals)
    return generator.Stack(lower, upper)


@pytest.fixture
def two_rows(monkeypatch, tmp_path):
    monkeypatch.setitem(catalog.BY_NAME, "STACKED", STACKED)
    return generator.write("STACKED", stacked(), tmp_path)


def test_two_rows_hold_the_template(two_rows):
    assert check_gds(two_rows, STACKED) == []


def test_jumper_passes_under_the_middle_rail(two_rows):
    layout = db.Layout()
    layout.read(str(two_rows))
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.shapes(layout.find_layer(*kit.layer(name)))).merged()

    # the tap rows lie between the PMOS bands' pSD edges, 4.45 and 5.63 um
    middle = db.Region(db.Box(0, 4450, 100000, 5630))
    poly = region("GatPoly.drawing") & middle
    assert poly.count() == 1 and poly.bbox().height() == 1180
    taps = region("Activ.drawing") & middle
    assert taps.count() == 4
    gap = db.Region(poly.bbox().enlarged(round((rules.rule("Gat_d") - 0.001) * 1000), 0))
    assert (taps & gap).is_empty()
    assert layout.top_cells()[0].bbox().height() == 10080


def test_two_rows_label_both_ground_rails(two_rows):
    layout = db.Layout()
    layout.read(str(two_rows))
    top = layout.top_cells()[0]
    texts = top.shapes(layout.find_layer(*kit.layer("Metal1.text"))).each(db.Shapes.STexts)
    heights = sorted(shape.text.trans.disp.y for shape in texts if shape.text.string == "VSS")
    assert len(heights) == 2 and heights[0] < 5040 < heights[1]


def test_two_rows_lef_flips_in_y_only(two_rows):
    from bulqa.views import lef
    text = lef.abstract(two_rows, STACKED)
    assert "SYMMETRY Y ;" in text and "BY 10.08 ;" in text


def test_two_rows_need_metal3(monkeypatch):
    monkeypatch.setitem(catalog.BY_NAME, "STACKED", STACKED)
    with pytest.raises(GeneratorError, match="STACKED: a two-row cell routes on the half-track rows"):
        generator.place_stack("STACKED", stacked(metals=2))


def test_bands_with_different_zones_fail(monkeypatch):
    monkeypatch.setitem(catalog.BY_NAME, "STACKED", STACKED)
    with pytest.raises(GeneratorError, match="STACKED: the bands keep different jumper zones"):
        generator.place_stack("STACKED", stacked(upper_zone=("Y",)))


def test_crossing_net_without_a_jumper_fails(monkeypatch):
    monkeypatch.setitem(catalog.BY_NAME, "STACKED", STACKED)
    with pytest.raises(GeneratorError, match="STACKED: nets crossing the middle rail \\['X'\\] but jumpers for \\['A'\\]"):
        generator.place_stack("STACKED", stacked(lower_zone=("A",), upper_zone=("A",)))


def test_two_rows_judged_band_by_band(two_rows, tmp_path):
    import variants
    top = 2 * template.CELL_HEIGHT
    short = variants.cut_box(two_rows, tmp_path / "short.gds", "Metal1.drawing",
                             0, top - template.RAIL_WIDTH, 0.5, top - template.RAIL_WIDTH + 0.01)
    assert check_gds(short, STACKED) == [
        f"STACKED: upper band, mirrored: VSS rail does not cover {template.RAIL_WIDTH} um from the edge "
        f"over the full width"]

    # Metal2 beside the middle rail's lower edge, just inside its Mn.b
    reach = template.RAIL_WIDTH + rules.rule("Mn_b")
    low = template.CELL_HEIGHT - reach + 0.005
    crossing = variants.add_box(two_rows, tmp_path / "crossing.gds", "Metal2",
                                0.5, low - 0.2, 0.7, low)
    faults = check_gds(crossing, STACKED)
    assert len(faults) == 1 and faults[0].startswith("STACKED: lower band: Metal2 within")
    clear = variants.add_box(two_rows, tmp_path / "clear.gds", "Metal2",
                             0.5, low - 0.205, 0.7, low - 0.005)
    assert check_gds(clear, STACKED) == []


def test_two_rows_judged_as_one_fail(two_rows):
    one = dataclasses.replace(STACKED, rows=1)
    assert f"STACKED: height 10.080 um, not {template.CELL_HEIGHT}" in check_gds(two_rows, one)
