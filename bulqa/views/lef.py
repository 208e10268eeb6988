# ------------------------------------------------------------------------------
# lef.py : LEF abstracts from GDS and catalog ports
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import jinja2
import klayout.db as db

from bulqa import catalog, kit, template

# Routing layers a row cell may draw, with their kit layer names.
METALS = ("Metal1", "Metal2")

MACRO = jinja2.Template("""\
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO {{ name }}
  CLASS {{ class_ }} ;
  ORIGIN 0 0 ;
  FOREIGN {{ name }} 0 0 ;
  SIZE {{ um(width) }} BY {{ um(height) }} ;
  SYMMETRY {{ symmetry }} ;
  SITE {{ site }} ;
{%- for pin in pins %}
  PIN {{ pin.name }}
    DIRECTION {{ pin.direction }} ;
    USE {{ pin.use }} ;
{%- if pin.use in ("POWER", "GROUND") %}
    SHAPE ABUTMENT ;
{%- endif %}
    PORT
{%- for metal, boxes in pin.shapes %}
      LAYER {{ metal }} ;
{%- for box in boxes %}
        RECT {{ um(box.left) }} {{ um(box.bottom) }} {{ um(box.right) }} {{ um(box.top) }} ;
{%- endfor %}
{%- endfor %}
    END
  END {{ pin.name }}
{%- endfor %}
{%- if obstructions %}
  OBS
{%- for metal, boxes in obstructions %}
    LAYER {{ metal }} ;
{%- for box in boxes %}
      RECT {{ um(box.left) }} {{ um(box.bottom) }} {{ um(box.right) }} {{ um(box.top) }} ;
{%- endfor %}
{%- endfor %}
  END
{%- endif %}
END {{ name }}

END LIBRARY
""")

SITE = jinja2.Template("""\
VERSION 5.8 ;

SITE {{ name }}
  CLASS CORE ;
  SYMMETRY {{ symmetry }} ;
  SIZE {{ um(width) }} BY {{ um(height) }} ;
END {{ name }}

END LIBRARY
""")


class LefError(ValueError):
    """The layout cannot give a true abstract."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list


def _um(value: int) -> str:
    return f"{value * template.DBU:.3f}".rstrip("0").rstrip(".")


def _boxes(region: db.Region) -> list[db.Box]:
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"non-Manhattan shape at {polygon.bbox()}")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise LefError(f"layout not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"unreadable layout {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def boundary(layout: db.Layout, top: db.Cell) -> db.Box:
    index = layout.find_layer(*kit.layer("prBoundary.boundary"))
    if index is None or top.shapes(index).is_empty():
        raise LefError(f"{top.name}: no prBoundary")
    return db.Region(top.shapes(index)).bbox()


def abstract(path: Path, cell: catalog.Cell) -> str:
    layout, top = read_layout(path)
    if top.name != cell.name:
        raise LefError(f"{path}: top cell is {top.name}, not {cell.name}")
    outline = boundary(layout, top)

    pins = []
    claimed = {metal: db.Region() for metal in METALS}
    labels = _labels(layout, top)
    for port in cell.ports:
        if port.name not in labels:
            raise LefError(f"{cell.name}: port {port.name} has no label on metal")
        shapes = []
        for metal, point in labels[port.name]:
            drawn = _metal(layout, top, metal)
            net = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if net.is_empty():
                raise LefError(f"{cell.name}: label {port.name} is on no {metal} shape")
            claimed[metal] += net
            shapes.append((metal, _boxes(net)))
        pins.append(Pin(port.name, port.direction, port.use, shapes))

    obstructions = []
    for metal in METALS:
        rest = _metal(layout, top, metal) - claimed[metal]
        if not rest.is_empty():
            obstructions.append((metal, _boxes(rest)))

    return MACRO.render(
        name=cell.name,
        class_="CORE WELLTAP" if cell.well_tap else "CORE",
        width=outline.width(), height=outline.height(),
        symmetry=template.CELL_SYMMETRY, site=template.SITE_NAME,
        pins=pins, obstructions=obstructions, um=_um,
    )


def site() -> str:
    return SITE.render(
        name=template.SITE_NAME, symmetry=template.SITE_SYMMETRY,
        width=template.to_dbu(template.SITE_WIDTH),
        height=template.to_dbu(template.CELL_HEIGHT), um=_um,
    )


def _metal(layout: db.Layout, top: db.Cell, metal: str) -> db.Region:
    index = layout.find_layer(*kit.layer(f"{metal}.drawing"))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout: db.Layout, top: db.Cell) -> dict[str, list]:
    """Label text to (metal, position) pairs, from the metals' text layers."""
    found: dict[str, list] = {}
    for metal in METALS:
        index = layout.find_layer(*kit.layer(f"{metal}.text"))
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((metal, text.trans.disp.to_p()))
    return found


def write(gds: Path, cell: catalog.Cell, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell.name}.lef"
    path.write_text(abstract(gds, cell))
    return path


def write_site(out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / "site.lef"
    path.write_text(site())
    return path
