# ------------------------------------------------------------------------------
# templatecheck.py : hold a built cell to the row template
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db

from bulqa import catalog, kit, template
from bulqa.views import lef as lefview


class TemplateError(ValueError):
    """A view that cannot be judged at all."""


def _region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _box(left: float, bottom: float, right: float, top: float) -> db.Region:
    return db.Region(db.Box(template.to_dbu(left), template.to_dbu(bottom),
                            template.to_dbu(right), template.to_dbu(top)))


def _covers(region: db.Region, area: db.Region) -> bool:
    return (area - region).is_empty()


def check_gds(path: Path, cell: catalog.Cell) -> list[str]:
    """Template faults of one layout; an empty list is a pass."""
    try:
        layout, top = lefview.read_layout(path)
        outline = lefview.boundary(layout, top)
    except lefview.LefError as error:
        raise TemplateError(str(error)) from None
    if top.name != cell.name:
        raise TemplateError(f"{path}: top cell is {top.name}, not {cell.name}")

    faults = []
    name = cell.name
    site = template.to_dbu(template.SITE_WIDTH)
    height = template.to_dbu(template.CELL_HEIGHT)
    width_um = outline.width() * template.DBU

    # outline
    if outline.left != 0 or outline.bottom != 0:
        faults.append(f"{name}: origin at {outline.p1}, not 0,0")
    if outline.height() != height:
        faults.append(f"{name}: height {outline.height() * template.DBU:.3f} um, not {template.CELL_HEIGHT}")
    if outline.width() <= 0 or outline.width() % site:
        faults.append(f"{name}: width {width_um:.3f} um is no whole number of {template.SITE_WIDTH} um sites")
    if cell.well_tap and outline.width() < template.TAP_MIN_SITES * site:
        faults.append(f"{name}: tap narrower than {template.TAP_MIN_SITES} sites")

    # rails
    metal1 = _region(layout, top, "Metal1.drawing")
    rail = template.RAIL_WIDTH
    rails = {
        "VSS": _box(0, template.VSS_RAIL_Y, width_um, template.VSS_RAIL_Y + rail),
        "VDD": _box(0, template.VDD_RAIL_Y - rail, width_um, template.VDD_RAIL_Y),
    }
    for supply, area in rails.items():
        if not _covers(metal1, area):
            faults.append(f"{name}: {supply} rail does not cover {rail} um from the edge over the full width")
    outside = metal1 - db.Region(db.Box(-10**6, 0, 10**6, height))
    if not outside.is_empty():
        faults.append(f"{name}: Metal1 beyond the top or bottom edge at {outside.bbox()}")

    # wells and implants
    nwell = _region(layout, top, "NWell.drawing")
    if nwell.is_empty():
        faults.append(f"{name}: no NWell")
    else:
        if nwell.bbox().bottom != template.to_dbu(template.NWELL_BOTTOM):
            faults.append(f"{name}: NWell lower edge at {nwell.bbox().bottom * template.DBU:.3f} um, "
                          f"not {template.NWELL_BOTTOM}")
        if not _covers(nwell, _box(0, template.NWELL_BOTTOM, width_um, template.CELL_HEIGHT)):
            faults.append(f"{name}: NWell does not cover the upper part of the cell")

    psd = _region(layout, top, "pSD.drawing")
    if not _covers(psd, _box(0, 0, width_um, template.PSD_TAP_TOP)):
        faults.append(f"{name}: pSD does not cover the p-tap row up to {template.PSD_TAP_TOP} um")
    stray = psd & _box(0, template.PSD_NTAP_BOTTOM, width_um, template.CELL_HEIGHT)
    if not stray.is_empty():
        faults.append(f"{name}: pSD above {template.PSD_NTAP_BOTTOM} um, over the n-tap row")

    # tap rows
    activ = _region(layout, top, "Activ.drawing")
    edge_band = template.RAIL_WIDTH
    ptap = (activ & psd) & _box(0, 0, width_um, edge_band)
    ntap = (activ - psd) & nwell & _box(0, template.CELL_HEIGHT - edge_band, width_um, template.CELL_HEIGHT)
    for label, tap in (("p-tap row under VSS", ptap), ("n-tap row under VDD", ntap)):
        reach = template.to_dbu(template.TAP_INSET)
        box = tap.bbox()
        if tap.is_empty() or box.left > reach or box.right < outline.right - reach:
            faults.append(f"{name}: {label} does not span the cell")

    # pins on track crossings
    labels = lefview._labels(layout, top)
    crossings = [db.Point(template.to_dbu(x), template.to_dbu(y))
                 for x in template.pin_tracks_x(width_um) for y in template.pin_tracks_y()]
    for port in cell.signal_ports:
        if port.name not in labels:
            faults.append(f"{name}: port {port.name} has no label")
            continue
        for metal, point in labels[port.name]:
            net = _region(layout, top, f"{metal}.drawing").interacting(
                db.Region(db.Box(point, point).enlarged(1, 1)))
            if not any(_covers(net, db.Region(db.Box(c, c).enlarged(1, 1))) for c in crossings):
                faults.append(f"{name}: pin {port.name} covers no Metal2 track crossing")
    return faults


LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
LEF_SITE = re.compile(r"^\s*SITE\s+(\S+)\s*;", re.M)
LEF_CLASS = re.compile(r"^\s*CLASS\s+([^;]+);", re.M)
LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$", re.M)
LEF_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$", re.M)


def check_lef(path: Path, gds: Path, cell: catalog.Cell) -> list[str]:
    if not path.is_file():
        raise TemplateError(f"LEF not found: {path}")
    text = path.read_text()
    macros = LEF_MACRO.findall(text)
    if macros != [cell.name]:
        raise TemplateError(f"{path}: macros {macros}, expected {cell.name} alone")
    size = LEF_SIZE.search(text)
    site = LEF_SITE.search(text)
    kind = LEF_CLASS.search(text)
    if not (size and site and kind):
        raise TemplateError(f"{path}: SIZE, SITE or CLASS missing")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise TemplateError(f"{path}: unreadable SIZE line") from None

    faults = []
    layout, top = lefview.read_layout(gds)
    outline = lefview.boundary(layout, top)
    if template.to_dbu(width) != outline.width() or template.to_dbu(height) != outline.height():
        faults.append(f"{cell.name}: LEF size {width} x {height} differs from the layout's")
    if site.group(1) != template.SITE_NAME:
        faults.append(f"{cell.name}: LEF site {site.group(1)}, not {template.SITE_NAME}")
    expected_class = "CORE WELLTAP" if cell.well_tap else "CORE"
    if kind.group(1).strip() != expected_class:
        faults.append(f"{cell.name}: LEF class {kind.group(1).strip()}, not {expected_class}")
    pins = LEF_PIN.findall(text)
    if sorted(pins) != sorted(cell.port_names):
        faults.append(f"{cell.name}: LEF pins {sorted(pins)}, catalog ports {sorted(cell.port_names)}")
    return faults
