# ------------------------------------------------------------------------------
# spacing.py : drain spacing of same-state storage nodes
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from bulqa import catalog, kit
from bulqa.views import lef

LATCHES  = ("M", "S")
PARTNERS = (("A", "C"), ("B", "D"))

CONDUCTORS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
              "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing")
LABELS     = "Metal1.text"
WELL       = "NWell.drawing"
KINDS      = ("NMOS", "PMOS", "any")


class SpacingError(ValueError):
    """A cell whose storage-node drains cannot be found; the message is one line."""


def same_state_pairs(cell: str, nodes: tuple[str, ...]) -> list[tuple[str, str]]:
    pairs = [(latch + first, latch + second) for latch in LATCHES for first, second in PARTNERS
             if latch + first in nodes and latch + second in nodes]
    if not pairs:
        raise SpacingError(f"{cell}: no same-state pairs among its storage nodes "
                           f"({' '.join(nodes) or 'none'})")
    return pairs


def read_cell(path: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    try:
        layout, top = lef.read_layout(path)
    except lef.LefError as error:
        raise SpacingError(f"{cell}: {error}") from None
    if top.name != cell:
        raise SpacingError(f"{cell}: top cell of {path} is {top.name}, not {cell}")
    return layout, top


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def drains(layout: db.Layout, top: db.Cell, nodes: list[str]) -> dict[str, tuple[db.Region, db.Region]]:
    """Source/drain pieces on the net of each labelled node, outside and inside NWell.

    Labels are matched without regard to case, as SPICE names are.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    active, poly, contact, metal1, via1, metal2, via2, metal3 = (
        extractor.make_layer(layout.layer(*kit.layer(name)), name) for name in CONDUCTORS)
    diffusion = active - poly
    extractor.register(diffusion, "diffusion")

    for layer in (diffusion, poly, contact, metal1, via1, metal2, via2, metal3):
        extractor.connect(layer)
    for lower, cut, upper in ((diffusion, contact, metal1), (poly, contact, metal1),
                              (metal1, via1, metal2), (metal2, via2, metal3)):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.extract_netlist()

    labels = db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer(LABELS))))
    well = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(WELL))))
    found = {}
    for node in nodes:
        points = [text.trans.disp.to_p() for text in labels.each() if text.string.upper() == node.upper()]
        if not points:
            raise SpacingError(f"{top.name}: no {LABELS} label for storage node {node}")
        pieces = db.Region()
        for point in points:
            net = extractor.probe_net(metal1, point)
            if net is None:
                raise SpacingError(f"{top.name}: label {node} at {point.to_dtype(layout.dbu)} "
                                   f"touches no Metal1")
            pieces += extractor.shapes_of_net(net, diffusion, True)
        if pieces.is_empty():
            raise SpacingError(f"{top.name}: the net of storage node {node} reaches no diffusion")
        found[node] = (pieces - well, pieces & well)
    return found


# ------------------------------------------------------------------------------
# Distances
# ------------------------------------------------------------------------------

def least_distance(first: db.Region, second: db.Region, unit: float) -> float | None:
    """Least Euclidean distance between the edges of two regions in um, or None if either is empty."""
    best = None
    for near in first.edges().each():
        near = near.to_dtype(unit)
        for far in second.edges().each():
            far = far.to_dtype(unit)
            if near.intersects(far):
                return 0.0
            distance = min(near.euclidian_distance(far.p1), near.euclidian_distance(far.p2),
                           far.euclidian_distance(near.p1), far.euclidian_distance(near.p2))
            best = distance if best is None else min(best, distance)
    return best


def pair_spacing(path: Path, cell: str,
                 nodes: tuple[str, ...] | None = None) -> list[tuple[str, float | None, float | None, float]]:
    """Rows (pair, NMOS um, PMOS um, any um) of each same-state pair of the cell's storage nodes.

    NMOS drains lie outside NWell and PMOS drains inside it; the last figure
    is the least distance between any drains of the two nodes. A kind of
    drain that one node of the pair lacks gives None.
    """
    layout, top = read_cell(path, cell)
    if nodes is None:
        try:
            nodes = catalog.get(cell).storage_nodes
        except KeyError as error:
            raise SpacingError(str(error).strip("'\"")) from None
    pairs = same_state_pairs(cell, nodes)
    pieces = drains(layout, top, sorted({node for pair in pairs for node in pair}))
    rows = []
    for first, second in pairs:
        (first_n, first_p), (second_n, second_p) = pieces[first], pieces[second]
        rows.append((f"{first}/{second}",
                     least_distance(first_n, second_n, layout.dbu),
                     least_distance(first_p, second_p, layout.dbu),
                     least_distance(first_n + first_p, second_n + second_p, layout.dbu)))
    return rows


def spacing_table(rows: list[tuple[str, float | None, float | None, float]], cell: str) -> str:
    lines = [f".. list-table:: Drain spacing of same-state pairs in um, {cell}",
             "   :header-rows: 1",
             "",
             "   * - pair",
             *(f"     - {kind}" for kind in KINDS)]
    for pair, *distances in rows:
        lines.append(f"   * - {pair}")
        lines += [f"     - {'none' if distance is None else f'{distance:.3f}'}" for distance in distances]
    return "\n".join(lines) + "\n"
