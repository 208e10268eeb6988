# ------------------------------------------------------------------------------
# variants.py : altered copies of built cells for the view tests
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from bulqa import kit, template


def load(path: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def index(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def um(value: float) -> int:
    return template.to_dbu(value)


def replace(cell: db.Cell, layer: int, region: db.Region) -> None:
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def regions(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.shapes(index(layout, name)))


def widen_outline(path: Path, out: Path, delta: float) -> Path:
    layout, cell = load(path)
    layer = index(layout, "prBoundary.boundary")
    box = regions(layout, cell, "prBoundary.boundary").bbox()
    replace(cell, layer, db.Region(db.Box(box.left, box.bottom, box.right + um(delta), box.top)))
    layout.write(str(out))
    return out


def trim_rail(path: Path, out: Path, supply: str, delta: float) -> Path:
    """Pull the inner edge of one rail back by delta."""
    layout, cell = load(path)
    metal = regions(layout, cell, "Metal1.drawing")
    width = metal.bbox().right
    if supply == "VSS":
        cut = db.Box(0, um(template.RAIL_WIDTH - delta), width, um(template.RAIL_WIDTH))
    else:
        cut = db.Box(0, um(template.CELL_HEIGHT - template.RAIL_WIDTH),
                     width, um(template.CELL_HEIGHT - template.RAIL_WIDTH + delta))
    replace(cell, index(layout, "Metal1.drawing"), metal - db.Region(cut))
    layout.write(str(out))
    return out


def move_nwell_edge(path: Path, out: Path, delta: float) -> Path:
    layout, cell = load(path)
    nwell = regions(layout, cell, "NWell.drawing").bbox()
    moved = db.Box(nwell.left, nwell.bottom + um(delta), nwell.right, nwell.top)
    replace(cell, index(layout, "NWell.drawing"), db.Region(moved))
    layout.write(str(out))
    return out


def move_psd_tap_edge(path: Path, out: Path, delta: float) -> Path:
    layout, cell = load(path)
    psd = regions(layout, cell, "pSD.drawing")
    edge = um(template.PSD_TAP_TOP)
    lower = psd & db.Region(db.Box(-10**6, -10**6, 10**6, edge))
    upper = psd - lower
    box = lower.bbox()
    moved = db.Region(db.Box(box.left, box.bottom, box.right, box.top + um(delta)))
    replace(cell, index(layout, "pSD.drawing"), upper + moved)
    layout.write(str(out))
    return out


def move_nwell_side(path: Path, out: Path, side: str, delta: float) -> Path:
    """Move one NWell edge outwards by delta (inwards where negative)."""
    layout, cell = load(path)
    box = regions(layout, cell, "NWell.drawing").bbox()
    step = um(delta)
    left, right, top = box.left, box.right, box.top
    if side == "left":
        left -= step
    elif side == "right":
        right += step
    else:
        top += step
    replace(cell, index(layout, "NWell.drawing"), db.Region(db.Box(left, box.bottom, right, top)))
    layout.write(str(out))
    return out


def move_psd_pmos_edge(path: Path, out: Path, edge: str, delta: float) -> Path:
    """Move the lower or upper edge of the PMOS pSD band up by delta."""
    layout, cell = load(path)
    psd = regions(layout, cell, "pSD.drawing")
    tap = psd & db.Region(db.Box(-10**6, -10**6, 10**6, um(template.PSD_TAP_TOP)))
    band = (psd - tap).bbox()
    bottom, top = band.bottom, band.top
    if edge == "bottom":
        bottom += um(delta)
    else:
        top += um(delta)
    replace(cell, index(layout, "pSD.drawing"), tap + db.Region(db.Box(band.left, bottom, band.right, top)))
    layout.write(str(out))
    return out


def trim_tap_row(path: Path, out: Path, row: str, side: str, delta: float) -> Path:
    """Pull one end of the p-tap or n-tap diffusion in by delta."""
    layout, cell = load(path)
    activ = regions(layout, cell, "Activ.drawing")
    if row == "p":
        band = db.Box(-10**6, 0, 10**6, um(template.PSD_TAP_TOP))
    else:
        band = db.Box(-10**6, um(template.PSD_NTAP_BOTTOM), 10**6, um(template.CELL_HEIGHT))
    tap = activ & db.Region(band)
    box = tap.bbox()
    if side == "left":
        cut = db.Box(box.left, box.bottom, box.left + um(delta), box.top)
    else:
        cut = db.Box(box.right - um(delta), box.bottom, box.right, box.top)
    replace(cell, index(layout, "Activ.drawing"), activ - db.Region(cut))
    layout.write(str(out))
    return out


def set_pin_span(path: Path, out: Path, port: str, left: float, right: float) -> Path:
    """Redraw one pin's Metal1 as a bar from left to right, same height."""
    layout, cell = load(path)
    metal_layer = index(layout, "Metal1.drawing")
    metal = db.Region(cell.shapes(metal_layer)).merged()
    label = next(s.text for s in cell.shapes(index(layout, "Metal1.text")).each()
                 if s.is_text() and s.text.string == port)
    point = label.trans.disp.to_p()
    pin = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    box = pin.bbox()
    bar = db.Region(db.Box(um(left), box.bottom, um(right), box.top))
    replace(cell, metal_layer, (metal - pin) + bar)
    texts = cell.shapes(index(layout, "Metal1.text"))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text.string == port:
            shape.delete()
    texts.insert(db.Text(port, db.Trans(db.Point((um(left) + um(right)) // 2, point.y))))
    layout.write(str(out))
    return out


def drop_label(path: Path, out: Path, port: str) -> Path:
    layout, cell = load(path)
    texts = cell.shapes(index(layout, "Metal1.text"))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text.string == port:
            shape.delete()
    layout.write(str(out))
    return out


def add_label(path: Path, out: Path, text: str, near: str) -> Path:
    """Put an extra label on the metal of an existing one."""
    layout, cell = load(path)
    texts = cell.shapes(index(layout, "Metal1.text"))
    anchor = next(s.text for s in texts.each() if s.is_text() and s.text.string == near)
    texts.insert(db.Text(text, anchor.trans))
    layout.write(str(out))
    return out


def garble(path: Path, out: Path) -> Path:
    data = bytearray(path.read_bytes())
    data[4:64] = bytes(range(60))
    out.write_bytes(bytes(data[: len(data) // 2]))
    return out


def add_metal2(path: Path, out: Path, x: float, y: float, half: float, metal: str = "Metal2") -> Path:
    """A square of Metal2 (or another metal) centred at x, y."""
    return add_box(path, out, metal, x - half, y - half, x + half, y + half)


def add_box(path: Path, out: Path, metal: str, left: float, bottom: float, right: float, top: float) -> Path:
    layout, cell = load(path)
    cell.shapes(index(layout, f"{metal}.drawing")).insert(db.Box(um(left), um(bottom), um(right), um(top)))
    layout.write(str(out))
    return out


def cut_box(path: Path, out: Path, name: str, left: float, bottom: float, right: float, top: float) -> Path:
    """Take a box out of one layer."""
    layout, cell = load(path)
    shapes = regions(layout, cell, name) - db.Region(db.Box(um(left), um(bottom), um(right), um(top)))
    replace(cell, index(layout, name), shapes)
    layout.write(str(out))
    return out
