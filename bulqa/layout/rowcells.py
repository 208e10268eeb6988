# ------------------------------------------------------------------------------
# rowcells.py : row logic from c4m-flexcell on the library template
# ------------------------------------------------------------------------------


import klayout.db as db

from bulqa import catalog, kit, template

# Flexcell cell and its pin names for each library cell.
RECIPES = {
    "INV_X1": (("inv", {"drive": 1}), {"i": "A", "nq": "Y"}),
    "TAP":    (("fill", {"well_tie": True, "width": template.TAP_MIN_SITES}), {}),
    "FILL":   (("fill", {"width": 1}), {}),
}
SUPPLY_NAMES = {"vdd": "VDD", "vss": "VSS"}


def _factory():
    from pdkmaster.design import library
    from c4m.flexcell import factory
    from c4m.pdk.ihpsg13g2 import pdkmaster as ihp
    from c4m.pdk.ihpsg13g2.stdcell import _nmos, _pmos

    canvas = factory.StdCellCanvas(
        tech=ihp.tech,
        nmos=_nmos, nmos_min_w=0.78,
        pmos=_pmos, pmos_min_w=0.78,
        cell_height=template.CELL_HEIGHT,
        cell_horplacement_grid=template.SITE_WIDTH,
        m1_vssrail_width=template.RAIL_WIDTH,
        m1_vddrail_width=template.RAIL_WIDTH,
        well_edge_height=template.NWELL_BOTTOM,
    )
    lib = library.RoutingGaugeLibrary(
        name="bulqa_rows", tech=ihp.tech, routinggauge=canvas.routinggauge,
    )
    fab = factory.StdCellFactory(
        lib=lib, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab, canvas=canvas,
    )
    return ihp, lib, fab


def generate(names: list[str]) -> dict[str, db.Layout]:
    """One layout per library cell, renamed and relabelled."""
    from pdkmaster.io.klayout import export2db, merge

    ihp, lib, fab = _factory()
    flexnames = {}
    for name in names:
        (method, arguments), _ = RECIPES[name]
        flexnames[name] = getattr(fab, method)(**arguments).name

    for cell in lib.cells:
        cell.layout
    merge(lib)
    source = export2db(lib, gds_layers=ihp.gds_layers, merge=False, add_pin_label=True)

    return {name: _adopt(source, flexnames[name], name) for name in names}


def _adopt(source: db.Layout, flexname: str, name: str) -> db.Layout:
    cell = catalog.get(name)
    _, pins = RECIPES[name]
    renames = dict(SUPPLY_NAMES, **pins)

    layout = db.Layout()
    layout.dbu = template.DBU
    top = layout.create_cell(name)
    top.copy_tree(source.cell(flexname))

    # labels from the pin layer to the text layer
    pin = layout.layer(*kit.layer("Metal1.pin"))
    text = layout.layer(*kit.layer("Metal1.text"))
    for shape in list(top.shapes(pin).each(db.Shapes.STexts)):
        label = shape.text
        new = renames.get(label.string)
        if new is None:
            raise ValueError(f"{name}: flexcell pin {label.string} has no library name")
        top.shapes(text).insert(db.Text(new, label.trans))
        shape.delete()

    missing = set(cell.port_names) - {s.text.string for s in top.shapes(text).each()}
    if missing:
        raise ValueError(f"{name}: ports without a label: {', '.join(sorted(missing))}")

    width = _site_width(source.cell(flexname))
    boundary = layout.layer(*kit.layer("prBoundary.boundary"))
    top.shapes(boundary).insert(db.Box(0, 0, width, template.to_dbu(template.CELL_HEIGHT)))
    return layout


def _site_width(cell: db.Cell) -> int:
    """Cell width from its rails, which flexcell draws exactly edge to edge."""
    layout = cell.layout()
    metal1 = layout.find_layer(*kit.layer("Metal1.drawing"))
    rails = db.Region(cell.begin_shapes_rec(metal1))
    rail = rails.interacting(db.Region(db.Box(0, 0, 1, 1)))
    return rail.bbox().right
