# ------------------------------------------------------------------------------
# templatecheck.py : hold a built cell to the row template
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from bulqa import catalog, kit, template
from bulqa.layout import rules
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


def _band(layout: db.Layout, top: db.Cell, band: int, rows: int):
    """Shapes of one row band as a one-row cell would hold them.

    The upper band of a two-row cell is mirrored about the middle rail, and
    each band is cut off above the NWell overhang past its VDD edge.
    """
    height = template.to_dbu(template.CELL_HEIGHT)
    flip = db.Trans(db.Trans.M0, db.Vector(0, 2 * height)) if band else db.Trans()
    keep = db.Region(db.Box(-10**7, -10**7, 10**7, height + template.to_dbu(template.NWELL_OVERHANG)))

    def region(name: str) -> db.Region:
        shapes = _region(layout, top, name).transformed(flip)
        return shapes & keep if rows > 1 else shapes
    return region


def _covers(region: db.Region, area: db.Region) -> bool:
    return (area - region).is_empty()


def _um(box: db.Box) -> str:
    return " ".join(f"{value * template.DBU:.3f}" for value in (box.left, box.bottom, box.right, box.top))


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
    height_um = round(cell.rows * template.CELL_HEIGHT, 3)
    height = template.to_dbu(height_um)
    width_um = outline.width() * template.DBU

    # outline
    if outline.left != 0 or outline.bottom != 0:
        faults.append(f"{name}: origin at {outline.p1}, not 0,0")
    if outline.height() != height:
        faults.append(f"{name}: height {outline.height() * template.DBU:.3f} um, not {height_um}")
    if outline.width() <= 0 or outline.width() % site:
        faults.append(f"{name}: width {width_um:.3f} um is no whole number of {template.SITE_WIDTH} um sites")
    if cell.well_tap and outline.width() < template.TAP_MIN_SITES * site:
        faults.append(f"{name}: tap narrower than {template.TAP_MIN_SITES} sites")

    metal1 = _region(layout, top, "Metal1.drawing")
    outside = metal1 - db.Region(db.Box(-10**6, 0, 10**6, height))
    if not outside.is_empty():
        faults.append(f"{name}: Metal1 beyond the top or bottom edge at {outside.bbox()}")

    # Places in the upper band are given in its mirrored frame.
    for band in range(cell.rows):
        where = f"{name}: {('lower band', 'upper band, mirrored')[band]}:" if cell.rows > 1 else f"{name}:"
        faults += [fault.replace(f"{name}:", where, 1)
                   for fault in _band_faults(_band(layout, top, band, cell.rows), cell, width_um)]

    # storage nodes labelled on their Metal1
    labels = lefview._labels(layout, top)
    for node in cell.storage_nodes:
        spots = [point for metal, point in labels.get(node, []) if metal == "Metal1"]
        if not any(metal1.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()
                   for point in spots):
            faults.append(f"{name}: storage node {node} has no label on Metal1")

    # pins on track crossings
    crossings = [db.Point(template.to_dbu(x), template.to_dbu(y))
                 for x in template.pin_tracks_x(width_um) for y in template.pin_tracks_y(height_um)]
    for port in cell.signal_ports:
        if port.name not in labels:
            faults.append(f"{name}: port {port.name} has no label")
            continue
        for metal, point in labels[port.name]:
            net = _region(layout, top, f"{metal}.drawing").interacting(
                db.Region(db.Box(point, point).enlarged(1, 1)))
            if not any(_covers(net, db.Region(db.Box(c, c).enlarged(1, 1))) for c in crossings):
                faults.append(f"{name}: pin {port.name} covers no Metal2 track crossing")
            elif metal == "Metal1" and not _via_access(layout, top, net, width_um, height_um):
                faults.append(f"{name}: pin {port.name} has no Via1 landing on a Metal2 track "
                              f"clear of the cell's Metal2")
    return faults


def _band_faults(region, cell: catalog.Cell, width_um: float) -> list[str]:
    """Template faults of one row band, rails, wells, implants and taps."""
    faults = []
    name = cell.name

    # rails
    metal1 = region("Metal1.drawing")
    rail = template.RAIL_WIDTH
    rails = {
        "VSS": _box(0, template.VSS_RAIL_Y, width_um, template.VSS_RAIL_Y + rail),
        "VDD": _box(0, template.VDD_RAIL_Y - rail, width_um, template.VDD_RAIL_Y),
    }
    for supply, area in rails.items():
        if not _covers(metal1, area):
            faults.append(f"{name}: {supply} rail does not cover {rail} um from the edge over the full width")

    # A block's power grid drops via stacks onto the rails anywhere, so Metal2
    # and Metal3 keep their spacing off both rail bands.
    reach = template.RAIL_WIDTH + rules.rule("Mn_b")
    bands = _box(-1, -1, width_um + 1, reach) + _box(-1, template.CELL_HEIGHT - reach,
                                                     width_um + 1, template.CELL_HEIGHT + 1)
    for metal in ("Metal2", "Metal3"):
        near = region(f"{metal}.drawing") & bands
        if not near.is_empty():
            faults.append(f"{name}: {metal} within {reach:.2f} um of the cell edge, over a rail, at "
                          f"{_um(near.bbox())}")

    # The stacks' pads are wider than Mn.e_w, so a run beside them longer
    # than Mn.e_cr keeps Mn.e off the rail band, not just Mn.b.
    wide = template.RAIL_WIDTH + rules.rule("Mn_e")
    margin = _box(-1, -1, width_um + 1, wide) + _box(-1, template.CELL_HEIGHT - wide,
                                                     width_um + 1, template.CELL_HEIGHT + 1)
    for metal in ("Metal2", "Metal3"):
        for piece in (region(f"{metal}.drawing") & margin).merged().each():
            if piece.bbox().width() * template.DBU > rules.rule("Mn_e_cr") + 1e-9:
                faults.append(f"{name}: {metal} runs {piece.bbox().width() * template.DBU:.2f} um "
                              f"within {wide:.2f} um of the cell edge, at {_um(piece.bbox())}")

    # wells and implants
    nwell = region("NWell.drawing")
    overhang = template.NWELL_OVERHANG
    well = _box(-overhang, template.NWELL_BOTTOM, width_um + overhang, template.CELL_HEIGHT + overhang)
    if nwell.is_empty():
        faults.append(f"{name}: no NWell")
    else:
        if nwell.bbox().bottom != template.to_dbu(template.NWELL_BOTTOM):
            faults.append(f"{name}: NWell lower edge at {nwell.bbox().bottom * template.DBU:.3f} um, "
                          f"not {template.NWELL_BOTTOM}")
        if not _covers(nwell, well) or nwell.bbox() != well.bbox():
            faults.append(f"{name}: NWell does not run exactly {overhang} um beyond the top and "
                          f"side edges (drawn {_um(nwell.bbox())})")

    # A filler holds no device, so it needs neither implants nor well ties.
    if not cell.filler:
        faults += _implants_and_taps(region, name, width_um, nwell)
    return faults


def _via_access(layout: db.Layout, top: db.Cell, pin: db.Region, width_um: float,
                height_um: float) -> bool:
    """A Via1 can sit on the pin on a Metal2 track line, with the cell's Metal2 clear of it."""
    cut = rules.rule("V1_a") / 2
    side, end = cut + rules.rule("V1_c"), cut + rules.rule("V1_c1")
    pad = cut + rules.rule("V1_c1")
    # square dilation, box by box, as the spacing rule measures
    reach = template.to_dbu(pad + rules.rule("Mn_b")) - 1
    blocked = db.Region()
    for piece in _region(layout, top, "Metal2.drawing").decompose_trapezoids_to_region().each():
        blocked.insert(piece.bbox().enlarged(reach, reach))

    centres = db.Region()
    for half_x, half_y in ((side, end), (end, side)):
        centres += pin.sized(1 - template.to_dbu(half_x), 1 - template.to_dbu(half_y), 2)
    tracks = db.Region()
    height = template.to_dbu(height_um)
    for x in template.pin_tracks_x(width_um):
        tracks.insert(db.Box(template.to_dbu(x), 0, template.to_dbu(x) + 1, height))
    for y in template.pin_tracks_y(height_um):
        tracks.insert(db.Box(0, template.to_dbu(y), template.to_dbu(width_um), template.to_dbu(y) + 1))
    return not ((centres & tracks) - blocked).is_empty()


def _implants_and_taps(region, name: str, width_um: float, nwell: db.Region) -> list[str]:
    faults = []
    psd = region("pSD.drawing")
    activ = region("Activ.drawing")
    if not _covers(psd, _box(0, 0, width_um, template.PSD_TAP_TOP)):
        faults.append(f"{name}: pSD does not cover the p-tap row up to {template.PSD_TAP_TOP} um")

    # The PMOS band's pSD is held at both side edges, where cells meet; inside,
    # a hardened cell cuts it around its n-tap stripes and puts pSD over its
    # p-tap stripes.
    edge = template.SITE_WIDTH
    for left in (0, width_um - edge):
        if not _covers(psd, _box(left, template.PSD_PMOS_BOTTOM, left + edge, template.PSD_NTAP_BOTTOM)):
            faults.append(f"{name}: pSD does not cover the PMOS band from {template.PSD_PMOS_BOTTOM} "
                          f"to {template.PSD_NTAP_BOTTOM} um at the side edges")
            break
    low = (psd & _box(-1, template.PSD_TAP_TOP, width_um + 1, template.PSD_PMOS_BOTTOM)).merged()
    low = low.not_interacting(activ)
    if not low.is_empty():
        faults.append(f"{name}: pSD below the PMOS band edge at {template.PSD_PMOS_BOTTOM} um "
                      f"({_um(low.bbox())})")
    stray = psd & _box(-1, template.PSD_NTAP_BOTTOM, width_um + 1, template.CELL_HEIGHT + 1)
    if not stray.is_empty():
        faults.append(f"{name}: pSD above {template.PSD_NTAP_BOTTOM} um, over the n-tap row")

    # tap rows
    edge_band = template.RAIL_WIDTH
    ptap = (activ & psd) & _box(0, 0, width_um, edge_band)
    ntap = (activ - psd) & nwell & _box(0, template.CELL_HEIGHT - edge_band, width_um, template.CELL_HEIGHT)
    for label, tap in (("p-tap row under VSS", ptap), ("n-tap row under VDD", ntap)):
        reach = template.to_dbu(template.TAP_INSET)
        box = tap.bbox()
        if tap.is_empty() or box.left > reach or box.right < template.to_dbu(width_um) - reach:
            faults.append(f"{name}: {label} does not reach within {template.TAP_INSET} um of both side edges")
    return faults
