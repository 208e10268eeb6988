# ------------------------------------------------------------------------------
# generator.py : transistor cells drawn with klayout.db
# ------------------------------------------------------------------------------

import heapq
import itertools
import random
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bulqa import catalog, kit, template
from bulqa.layout.rules import rule, snap_up

SUPPLIES = ("VDD", "VSS")
STRIPE = "stripe"        # a gate entry that places a p-tap and n-tap stripe
ROUTE_SEED = 1
PIN_EXIT = 0.84         # um of Metal2 track kept free each way from a pin's landing

# Negotiation schedules, tried in turn: passes, the history added each pass
# to a node that two nets still share, the growth each pass of the price of
# sharing now, and whether the nets are routed in a new order each pass.
# A fast schedule settles small cells; a slow, shuffled one the larger.
SCHEDULES = ((100, 1.0, 1.4, False), (300, 3.0, 1.1, True))


class GeneratorError(ValueError):
    """A cell that cannot be drawn; the message is one line naming the cell."""


@dataclass(frozen=True)
class Gate:
    net:  str
    nmos: float | None        # width in um, None where the column has no NMOS
    pmos: float | None
    pnet: str | None = None   # the PMOS gate's own net, which splits the poly

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.net,) if self.pnet in (None, self.net) else (self.net, self.pnet)


@dataclass(frozen=True)
class Jumpers:
    """A gate entry that keeps a zone of poly jumpers under the middle rail
    of a two-row cell, one for each net, in the same place in both bands."""
    nets: tuple[str, ...]


@dataclass(frozen=True)
class Recipe:
    """Devices in one row of columns: diffusion stations between gates.

    Each station names its NMOS and PMOS diffusion nets (None leaves that row
    without diffusion). Gate k lies between stations k and k + 1; a gate of
    None breaks the diffusion there, and STRIPE breaks it with a p-tap
    stripe in the NMOS row and an n-tap stripe in the PMOS row between.
    """
    stations: tuple[tuple[str | None, str | None], ...]
    gates:    tuple[Gate | str | None, ...]
    labels:   tuple[str, ...] = ()     # inner nets labelled on Metal1
    spread:   int = 1                  # grid steps between a gate and a signal station
    metals:   int = 2                  # routing layers, 3 adds Metal3 over Via2


@dataclass(frozen=True)
class Stack:
    """A cell two rows high, rails VSS, VDD and VSS.

    The lower band is a row of the template and the upper band the same row
    mirrored about the middle VDD rail. Nets of both bands cross under that
    rail on GatPoly jumpers, in zones that both bands keep with the same
    Jumpers entries, because a block's power grid drops via stacks onto the
    middle rail as onto any other.
    """
    lower:  Recipe
    upper:  Recipe

    @property
    def metals(self) -> int:
        return self.lower.metals

    @property
    def labels(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys(self.lower.labels + self.upper.labels))


# ------------------------------------------------------------------------------
# Derived dimensions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Dimensions:
    pitch:     float      # gate to gate
    step:      float      # routing grid
    left:      float      # first station from the cell edge
    n_bottom:  float      # NMOS diffusion band
    n_top:     float
    p_bottom:  float      # PMOS diffusion band
    p_top:     float
    channel:   float      # poly contact row
    contact:   float
    contact_pitch: float
    via_half:  float      # Via1 pad on Metal2, and across it on Metal1
    via2_half: float      # Via2 pad on Metal2 and Metal3
    via_long:  float      # Via1 pad along Metal1, long enough for its area rule
    m1_half:   float
    m2_half:   float
    tap_height: float


def dimensions() -> Dimensions:
    grid = rule("grid") * 4
    pitch = snap_up(rule("Gat_a") + 2 * rule("Cnt_f") + rule("Cnt_a"), grid)
    left = snap_up(rule("Act_b") / 2 + rule("Cnt_c") + rule("Cnt_a") / 2, grid)
    return Dimensions(
        pitch=pitch,
        step=pitch / 2,
        left=left,
        n_bottom=snap_up(template.PSD_TAP_TOP + rule("pSD_j"), rule("grid") * 2),
        n_top=round(template.NWELL_BOTTOM - rule("NW_d"), 3),
        p_bottom=round(template.NWELL_BOTTOM + rule("NW_c"), 3),
        p_top=round(template.PSD_NTAP_BOTTOM - rule("pSD_i"), 3),
        channel=template.NWELL_BOTTOM,
        contact=rule("Cnt_a"),
        contact_pitch=rule("Cnt_a") + rule("Cnt_b"),
        via_half=round(rule("V1_a") / 2 + rule("V1_c1"), 3),
        via2_half=round(rule("Vn_a") / 2 + rule("Vn_c1"), 3),
        via_long=snap_up(rule("M1_d") / (rule("V1_a") + 2 * rule("V1_c1")) / 2, rule("grid")),
        m1_half=rule("M1_a") / 2,
        m2_half=rule("Mn_a") / 2,
        tap_height=snap_up(rule("Cnt_a") + 2 * rule("Cnt_c"), rule("grid") * 2),
    )


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

@dataclass
class Drawing:
    shapes: dict[str, list[tuple[db.Box, str | None]]] = field(default_factory=dict)
    cuts:   dict[str, list[db.Box]] = field(default_factory=dict)

    def cut(self, layer: str, left: float, bottom: float, right: float, top: float) -> None:
        self.cuts.setdefault(layer, []).append(db.Box(template.to_dbu(left), template.to_dbu(bottom),
                                                      template.to_dbu(right), template.to_dbu(top)))

    def box(self, layer: str, left: float, bottom: float, right: float, top: float,
            net: str | None = None) -> db.Box:
        shape = db.Box(template.to_dbu(left), template.to_dbu(bottom),
                       template.to_dbu(right), template.to_dbu(top))
        self.shapes.setdefault(layer, []).append((shape, net))
        return shape

    def around(self, layer: str, x: float, y: float, half_x: float, half_y: float,
               net: str | None = None) -> db.Box:
        return self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y, net)


def _contacts(drawing: Drawing, dims: Dimensions, x: float, bottom: float, top: float) -> tuple[float, float]:
    """A column of contacts on diffusion from bottom to top; their span."""
    enclosure = rule("Cnt_c")
    first = top - enclosure - dims.contact
    count = int((top - bottom - 2 * enclosure - dims.contact) / dims.contact_pitch + 1e-6) + 1
    if count < 1:
        raise GeneratorError(f"diffusion of {top - bottom:.3f} um holds no contact")
    lows = [round(first - n * dims.contact_pitch, 3) for n in range(count)]
    for low in lows:
        drawing.box("Cont.drawing", x - dims.contact / 2, low, x + dims.contact / 2, low + dims.contact)
    return min(lows), max(lows) + dims.contact


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass
class Placed:
    width:    float
    drawing:  Drawing
    groups:   dict[str, list[set[tuple[int, int, int]]]]   # net to terminals (i, j, layer)
    columns:  int
    row_step: float
    height:   float = template.CELL_HEIGHT
    zones:    list = field(default_factory=list)   # x of each zone's first jumper
    jumpers:  list = field(default_factory=list)   # terminal pairs joined under the middle rail


def place(name: str, recipe: Recipe, leaving: frozenset = frozenset(),
          shifts: tuple[float, ...] = (), width: float = 0.0) -> Placed:
    """One row of devices; nets in leaving cross to the other band of a
    stack, through jumper zones each moved right by its shift."""
    dims = dimensions()
    if len(recipe.gates) != len(recipe.stations) - 1:
        raise GeneratorError(f"{name}: {len(recipe.gates)} gates for {len(recipe.stations)} stations")
    height = template.CELL_HEIGHT
    drawing = Drawing()
    extension = rule("Cnt_c") + dims.contact / 2

    # every net met at a gate, a port or more than one station needs a contact
    uses: dict[str, int] = {}
    for nmos, pmos in recipe.stations:
        for net in (nmos, pmos):
            if net:
                uses[net] = uses.get(net, 0) + 1
    devices = [gate if isinstance(gate, Gate) else None for gate in recipe.gates]
    for gate in devices:
        for net in gate.nets if gate else ():
            uses[net] = uses.get(net, 0) + 2
    ports = set(catalog.get(name).port_names) if name in catalog.BY_NAME else set()

    def contacted(net: str) -> bool:
        return uses.get(net, 0) > 1 or net in ports or net in SUPPLIES or net in recipe.labels \
            or net in leaving

    # A spread recipe leaves free grid columns beside each signal station, so
    # the gate next to it can reach Metal2 past the station's own link.
    def gap(k: int) -> float:
        signal = any(net and net not in SUPPLIES and contacted(net) for net in recipe.stations[k])
        return dims.step * recipe.spread if signal else dims.step

    stripe_span = snap_up(2 * (extension + rule("pSD_c") + rule("pSD_d")) + dims.contact
                          + 2 * rule("Cnt_c"), dims.pitch)
    station_x = [dims.left]
    gate_x = []
    zones = []
    for k, gate in enumerate(recipe.gates):
        if isinstance(gate, Jumpers):
            # poly keeps Gat.d off the station's diffusion, two steps on
            shift = shifts[len(zones)] if len(zones) < len(shifts) else 0.0
            zones.append(round(station_x[k] + shift + 2 * dims.step, 3))
            gate_x.append(None)
            station_x.append(round(zones[-1] + 2 * len(gate.nets) * dims.step, 3))
            continue
        if not isinstance(gate, Gate):
            gate_x.append(None)
            span = stripe_span if gate == STRIPE else dims.pitch
            station_x.append(round(station_x[k] + span, 3))
            continue
        gate_x.append(round(station_x[k] + gap(k), 3))
        station_x.append(round(gate_x[k] + gap(k + 1), 3))
    width = max(width, snap_up(station_x[-1] + extension + rule("Act_b") / 2, template.SITE_WIDTH))

    groups: dict[str, list[set]] = {}

    # Cells with Metal3 route on rows of half the track pitch, which fits a
    # sixth Metal2 and Metal3 track between the rails.
    row_step = dims.step if recipe.metals == 2 else template.TRACK_PITCH_Y / 2

    def node(x: float, y: float) -> tuple[int, int]:
        return (round((x - dims.left) / dims.step), round((y - dims.channel) / row_step))

    # Diffusion keeps as near its rail as a contact off the rail allows, so
    # narrow devices leave the channel between the bands free for Metal1.
    reach = template.RAIL_WIDTH + rule("M1_b") + rule("M1_c1") + dims.contact + rule("Cnt_c")

    def extent(row: int, w: float) -> tuple[float, float]:
        if row == 0:
            low = max(dims.n_bottom, round(reach - w, 3))
            return low, round(low + w, 3)
        high = min(dims.p_top, round(height - reach + w, 3))
        return round(high - w, 3), high

    for row in (0, 1):
        widths = [None if gate is None else gate.nmos if row == 0 else gate.pmos
                  for gate in devices]
        for k, w in enumerate(widths):
            if w is None:
                continue
            low, high = extent(row, w)
            if w < rule("Act_a") or low < (dims.n_bottom, dims.p_bottom)[row] - 1e-6 \
                    or high > (dims.n_top, dims.p_top)[row] + 1e-6:
                raise GeneratorError(f"{name}: device width {w} um at gate {k} does not fit its band")
            for side in (k, k + 1):
                if recipe.stations[side][row] is None:
                    raise GeneratorError(f"{name}: gate {k} has no diffusion at station {side}")

            # a wider device keeps its narrower neighbours' gates clear by Gat.d
            left, right = station_x[k] - extension, station_x[k + 1] + extension
            clearance = rule("Gat_a") / 2 + rule("Gat_d")
            if k > 0 and widths[k - 1] and widths[k - 1] < w:
                left = max(left, gate_x[k - 1] + clearance)
            if k + 1 < len(widths) and widths[k + 1] and widths[k + 1] < w:
                right = min(right, gate_x[k + 1] - clearance)
            drawing.box("Activ.drawing", left, low, right, high)

        for k, nets in enumerate(recipe.stations):
            net = nets[row]
            if net is None or not contacted(net):
                continue
            near = [widths[g] for g in (k - 1, k) if 0 <= g < len(widths) and widths[g]]
            if not near:
                raise GeneratorError(f"{name}: station {k} has diffusion but no device")
            # Where the two devices differ in width, contacts keep to the
            # narrower one, whose neighbour gate the wider diffusion must clear.
            spans = [extent(row, width) for width in near]
            low, high = max(span[0] for span in spans), min(span[1] for span in spans)
            if net not in SUPPLIES:
                clear = template.RAIL_WIDTH + rule("M1_b") + rule("M1_c1")
                low, high = max(low, clear - rule("Cnt_c")), min(high, height - clear + rule("Cnt_c"))
                if high - low < dims.contact + 2 * rule("Cnt_c") - 1e-6:
                    raise GeneratorError(f"{name}: no room for a contact of {net} off the rail")
            first, last = _contacts(drawing, dims, station_x[k], low, high)
            bottom, top = first - rule("M1_c1"), last + rule("M1_c1")
            if net == "VSS":
                bottom = 0.0
            if net == "VDD":
                top = height
            drawing.box("Metal1.drawing", station_x[k] - dims.m1_half, bottom,
                        station_x[k] + dims.m1_half, top, net)
            if net not in SUPPLIES:
                i, _ = node(station_x[k], 0)
                rows = range(node(0, bottom)[1], node(0, top)[1] + 1)
                terminal = {(i, j, 1) for j in rows
                            if bottom <= dims.channel + j * row_step <= top}
                groups.setdefault(net, []).append(terminal)

    # poly columns, each contacted in the channel
    poly_half = rule("Gat_a") / 2
    pad_half = dims.contact / 2 + rule("Cnt_d")
    for k, gate in enumerate(devices):
        if gate is None:
            continue
        x = gate_x[k]
        if gate.nmos is None and gate.pmos is None:
            raise GeneratorError(f"{name}: gate {k} ({gate.net}) has no device")
        bottom = dims.n_bottom - rule("Gat_c") if gate.nmos else dims.channel - pad_half
        top = dims.p_top + rule("Gat_c") if gate.pmos else dims.channel + pad_half

        # A split column contacts its NMOS gate below the channel and its PMOS
        # gate above it, one grid step each way.
        if len(gate.nets) == 1:
            polys = [(gate.net, bottom, top, dims.channel)]
        else:
            if not (gate.nmos and gate.pmos):
                raise GeneratorError(f"{name}: split gate {k} needs both devices")
            low, high = dims.channel - dims.step, dims.channel + dims.step
            polys = [(gate.net, bottom, low + pad_half, low), (gate.pnet, high - pad_half, top, high)]
            near = [g for g in devices[max(k - 1, 0):k + 2] if g]
            n_top = max(extent(0, g.nmos)[1] for g in near if g.nmos)
            p_bottom = min(extent(1, g.pmos)[0] for g in near if g.pmos)
            if n_top > low - pad_half - rule("Gat_d") or p_bottom < high + pad_half + rule("Gat_d"):
                raise GeneratorError(f"{name}: devices at split gate {k} too wide for its two contacts")
        for net, poly_bottom, poly_top, y in polys:
            drawing.box("GatPoly.drawing", x - poly_half, poly_bottom, x + poly_half, poly_top)
            drawing.around("GatPoly.drawing", x, y, pad_half, pad_half)
            drawing.around("Cont.drawing", x, y, dims.contact / 2, dims.contact / 2)

            # an input met at this gate alone has no wire to add to its pad's area
            pad_x = dims.contact / 2 + rule("M1_c1")
            pad_y = dims.contact / 2
            if uses.get(net) == 2:
                pad_y = snap_up(rule("M1_d") / (4 * pad_x), rule("grid"))
            drawing.around("Metal1.drawing", x, y, pad_x, pad_y, net)
            groups.setdefault(net, []).append({(*node(x, y), 1)})

    for k, gate in enumerate(recipe.gates):
        if gate == STRIPE:
            _stripe(drawing, dims, round((station_x[k] + station_x[k + 1]) / 2, 3))

    reach = rule("Gat_a") / 2 + rule("Gat_d")
    counts = [len(gate.nets) for gate in recipe.gates if isinstance(gate, Jumpers)]
    gaps = [(x - reach, x + 2 * (count - 1) * dims.step + reach) for x, count in zip(zones, counts)]
    _frame(drawing, dims, width, gaps)
    columns = int((width - dims.left) / dims.step + 1e-6) + 1
    return Placed(width, drawing, groups, columns, row_step, zones=zones)


def _mirrored(drawing: Drawing, height: float) -> Drawing:
    flip = db.Trans(db.Trans.M0, db.Vector(0, template.to_dbu(height)))
    result = Drawing()
    for layer, shapes in drawing.shapes.items():
        result.shapes[layer] = [(shape.transformed(flip), net) for shape, net in shapes]
    for layer, cuts in drawing.cuts.items():
        result.cuts[layer] = [cut.transformed(flip) for cut in cuts]
    return result


def place_stack(name: str, stack: Stack) -> Placed:
    dims = dimensions()
    if stack.lower.metals != 3 or stack.upper.metals != 3:
        raise GeneratorError(f"{name}: a two-row cell routes on the half-track rows of Metal3")
    height = 2 * template.CELL_HEIGHT
    mirror_rows = round((height - 2 * dims.channel) / (template.TRACK_PITCH_Y / 2))

    def nets(recipe: Recipe) -> set[str]:
        found = {net for pair in recipe.stations for net in pair if net}
        return found | {net for gate in recipe.gates if isinstance(gate, Gate) for net in gate.nets}

    crossing = frozenset((nets(stack.lower) & nets(stack.upper)) - set(SUPPLIES))
    zoned = [tuple(gate for gate in recipe.gates if isinstance(gate, Jumpers))
             for recipe in (stack.lower, stack.upper)]
    if zoned[0] != zoned[1]:
        raise GeneratorError(f"{name}: the bands keep different jumper zones")
    jumped = [net for zone in zoned[0] for net in zone.nets]
    if sorted(jumped) != sorted(crossing):
        raise GeneratorError(f"{name}: nets crossing the middle rail {sorted(crossing)} "
                             f"but jumpers for {sorted(jumped)}")

    # Zones are lined up from the left, each by moving the band that
    # reaches it first, and then both bands take the wider width.
    recipes = (stack.lower, stack.upper)
    shifts = [[0.0] * len(zoned[0]) for _ in recipes]
    for number in range(len(zoned[0])):
        found = [place(name, recipe, crossing, tuple(shift)).zones[number]
                 for recipe, shift in zip(recipes, shifts)]
        for shift, x in zip(shifts, found):
            shift[number] = round(max(found) - x, 3)
    width = max(place(name, recipe, crossing, tuple(shift)).width for recipe, shift in zip(recipes, shifts))
    lower, upper = (place(name, recipe, crossing, tuple(shift), width)
                    for recipe, shift in zip(recipes, shifts))

    drawing = Drawing()
    for source in (lower.drawing, _mirrored(upper.drawing, height)):
        for layer, shapes in source.shapes.items():
            if layer != "prBoundary.boundary":
                drawing.shapes.setdefault(layer, []).extend(shapes)
        for layer, cuts in source.cuts.items():
            drawing.cuts.setdefault(layer, []).extend(cuts)
    drawing.box("prBoundary.boundary", 0, 0, width, height)

    groups: dict[str, list[set]] = {net: list(terminals) for net, terminals in lower.groups.items()}
    for net, terminals in upper.groups.items():
        groups.setdefault(net, []).extend({(i, mirror_rows - j, layer) for i, j, layer in group}
                                          for group in terminals)

    # Jumpers in the order of their nets' mean x, each contacted on the
    # highest row whose Metal1 pad keeps M1.b off the middle rail.
    row_step = lower.row_step
    low_row = int((template.CELL_HEIGHT - template.RAIL_WIDTH - rule("M1_b") - dims.contact / 2
                   - dims.channel) / row_step + 1e-6)
    low_y = round(dims.channel + low_row * row_step, 3)
    high_y = round(height - low_y, 3)

    def mean_x(net: str) -> float:
        columns = [i for group in groups[net] for i, _, _ in group]
        return sum(columns) / len(columns)

    poly_half = rule("Gat_a") / 2
    pad_half = dims.contact / 2 + rule("Cnt_d")
    pad_x = dims.contact / 2 + rule("M1_c1")
    jumpers = []
    places = [(round(first + 2 * k * dims.step, 3), net)
              for first, zone in zip(lower.zones, zoned[0])
              for k, net in enumerate(sorted(zone.nets, key=lambda net: (mean_x(net), net)))]
    for x, net in places:
        drawing.box("GatPoly.drawing", x - poly_half, low_y - pad_half, x + poly_half, high_y + pad_half)
        for y in (low_y, high_y):
            drawing.around("GatPoly.drawing", x, y, pad_half, pad_half)
            drawing.around("Cont.drawing", x, y, dims.contact / 2, dims.contact / 2)
            drawing.around("Metal1.drawing", x, y, pad_x, dims.contact / 2, net)
        i = round((x - dims.left) / dims.step)
        pair = {(i, low_row, 1), (i, mirror_rows - low_row, 1)}
        groups[net].append(pair)
        jumpers.append(pair)

    columns = max(lower.columns, upper.columns)
    return Placed(width, drawing, groups, columns, row_step, height, lower.zones, jumpers)


def _stripe(drawing: Drawing, dims: Dimensions, x: float) -> None:
    """A p-tap stripe across the NMOS band and an n-tap stripe across the PMOS band.

    The p-tap gets its own pSD, from the tap row up to pSD.b below the PMOS
    band, and the band's pSD is cut around the n-tap over its whole height,
    because a sliver of pSD above or below the n-tap would be narrower than
    pSD.a.
    """
    half = dims.contact / 2 + rule("Cnt_c")
    height = template.CELL_HEIGHT
    cut = half + rule("pSD_d")
    patch = half + rule("pSD_c1")
    patch_top = template.PSD_PMOS_BOTTOM - rule("pSD_b")

    for bottom, top, net in ((dims.n_bottom, patch_top - rule("pSD_c1"), "VSS"),
                             (dims.p_bottom, dims.p_top, "VDD")):
        drawing.box("Activ.drawing", x - half, bottom, x + half, top)
        first, last = _contacts(drawing, dims, x, bottom, top)
        low, high = (0.0, last + rule("M1_c1")) if net == "VSS" else (first - rule("M1_c1"), height)
        drawing.box("Metal1.drawing", x - dims.m1_half, low, x + dims.m1_half, high, net)

    drawing.box("pSD.drawing", x - patch, 0, x + patch, patch_top)
    drawing.cut("pSD.drawing", x - cut, template.PSD_PMOS_BOTTOM, x + cut, template.PSD_NTAP_BOTTOM)


def _frame(drawing: Drawing, dims: Dimensions, width: float, gaps: list | None = None) -> None:
    """Rails, tap rows, wells and implants of the row template; gaps leave
    the n-tap row open where jumpers pass under the rail."""
    height = template.CELL_HEIGHT
    rail = template.RAIL_WIDTH
    drawing.box("Metal1.drawing", 0, 0, width, rail, "VSS")
    drawing.box("Metal1.drawing", 0, height - rail, width, height, "VDD")

    inset = template.TAP_INSET
    for bottom in (inset, height - inset - dims.tap_height):
        pieces = [(inset, width - inset)]
        if gaps and bottom > inset:
            edges = [inset] + [edge for gap in sorted(gaps) for edge in gap] + [width - inset]
            pieces = list(zip(edges[::2], edges[1::2]))
        for left, right in pieces:
            drawing.box("Activ.drawing", left, bottom, right, bottom + dims.tap_height)
            x = left + rule("Cnt_c")
            while x + dims.contact <= right - rule("Cnt_c") + 1e-9:
                drawing.box("Cont.drawing", x, bottom + rule("Cnt_c"), x + dims.contact,
                            bottom + rule("Cnt_c") + dims.contact)
                x = round(x + dims.contact_pitch, 3)

    # pSD runs past the side edges, so diffusion at the edge keeps pSD.c alone
    overhang = template.NWELL_OVERHANG
    drawing.box("NWell.drawing", -overhang, template.NWELL_BOTTOM, width + overhang, height + overhang)
    implant = round(rule("pSD_c") - template.TAP_INSET, 3)
    drawing.box("pSD.drawing", -implant, 0, width + implant, template.PSD_TAP_TOP)
    drawing.box("pSD.drawing", -implant, template.PSD_PMOS_BOTTOM, width + implant, template.PSD_NTAP_BOTTOM)
    drawing.box("prBoundary.boundary", 0, 0, width, height)


# ------------------------------------------------------------------------------
# Routing on a grid of half the gate pitch, Metal1 (layer 1) and Metal2 (2)
# ------------------------------------------------------------------------------

class Router:
    """Negotiated routing: nets may share grid nodes at first, at a price that
    grows until no two nets come within one node of each other on a layer."""

    def __init__(self, placed: Placed, metals: int = 2):
        self.dims = dimensions()
        self.placed = placed
        self.columns = range(0, placed.columns)
        rows = int(self.dims.channel / placed.row_step - 1e-6)
        above = round((placed.height - 2 * self.dims.channel) / placed.row_step)
        self.rows = range(-rows, rows + above + 1)
        # A via pad keeps other nets two rows away on the finer rows, where
        # one row is closer than the pad's half width and Mn.b together.
        self.pad_rows = 1 if placed.row_step == self.dims.step else 2
        self.layers = tuple(range(1, metals + 1))
        self.spacing = {1: rule("M1_b"), 2: rule("Mn_b"), 3: rule("Mn_b")}
        self.fixed = [(shape, net) for shape, net in placed.drawing.shapes.get("Metal1.drawing", [])]
        self.free_cache: dict = {}
        self.near: dict[tuple, tuple] = {}         # keys within reach of each node
        self.paths: dict[str, list[list]] = {}
        self.users: dict[tuple, set] = {}          # (i, j, layer), or (i, j, -lower) for a via
        self.history: dict[tuple, float] = {}
        self.tight: dict[str, set] = {}            # via sites a net may no longer use
        self.keepout: dict[int, list[db.Box]] = {2: [], 3: []}   # kept clear around the pins
        self.pins: dict[str, tuple[float, float]] = {}
        self.present = 1.0

    def xy(self, i: int, j: int) -> tuple[float, float]:
        return (self.dims.left + i * self.dims.step, self.dims.channel + j * self.placed.row_step)

    def pad(self, i: int, j: int, half: float, half_y: float | None = None) -> db.Box:
        x, y = self.xy(i, j)
        half_y = half if half_y is None else half_y
        return db.Box(template.to_dbu(x - half), template.to_dbu(y - half_y),
                      template.to_dbu(x + half), template.to_dbu(y + half_y))

    def via_pad(self, i: int, j: int, layer: int) -> db.Box:
        if layer == 1:
            return self.pad(i, j, self.dims.via_long, self.dims.via_half)
        if layer == 2:
            return self.pad(i, j, max(self.dims.via_half, self.dims.via2_half))
        return self.pad(i, j, self.dims.via2_half)

    def free(self, i: int, j: int, layer: int, net: str, via: bool = False) -> bool:
        """Room among the drawn shapes for net's wire, or with via its via pad."""
        key = (i, j, layer, net, via)
        if key in self.free_cache:
            return self.free_cache[key]
        result = False
        if i in self.columns and j in self.rows and layer in self.layers:
            half = self.dims.m1_half if layer == 1 else self.dims.m2_half
            box = self.via_pad(i, j, layer) if via else self.pad(i, j, half)
            # Metal2 and Metal3 keep off the rails by their spacing, because a
            # block's power grid drops via stacks onto the rails anywhere. They
            # keep half the wide-metal spacing from the side edges, where cells
            # abut in any flip.
            left, right = 0, template.to_dbu(self.placed.width)
            inside = box.bottom >= 0 and box.top <= template.to_dbu(self.placed.height)
            if layer >= 2:
                left = template.to_dbu(rule("Mn_e") / 2)
                right -= left
                for low, high in template.rail_bands(self.placed.height,
                                                     template.RAIL_WIDTH + self.spacing[layer]):
                    inside &= box.top <= template.to_dbu(low) or box.bottom >= template.to_dbu(high)
            inside &= box.left >= left and box.right <= right
            area = box.enlarged(template.to_dbu(self.spacing[layer]) - 1)
            if layer == 1:
                clear = not any(other != net and area.overlaps(shape) for shape, other in self.fixed)
            else:
                clear = not any(box.overlaps(zone) for zone in self.keepout[layer])
            result = inside and clear
        self.free_cache[key] = result
        return result

    # sharing --------------------------------------------------------------------

    def others(self, node: tuple, net: str) -> int:
        """Other nets too near this node: within one node on its layer (or its
        via level), and within a via pad's reach of the metals a pad covers."""
        keys = self.near.get(node)
        if keys is None:
            keys = self.near[node] = self._near_keys(node)
        found = set()
        users = self.users
        for key in keys:
            nets = users.get(key)
            if nets:
                found.update(nets)
        found.discard(net)
        return len(found)

    def _near_keys(self, node: tuple) -> tuple:
        i, j, layer = node
        keys = [(i + di, j + dj, layer) for di in (-1, 0, 1) for dj in (-1, 0, 1)]
        if self.pad_rows > 1:
            metals = (layer,) if layer > 0 else (-layer, 1 - layer)
            levels = {key for metal in metals for key in (metal, -metal, 1 - metal) if key != 0}
            keys += [(i + di, j + dj, key) for di in (-1, 0, 1) for dj in range(-self.pad_rows, self.pad_rows + 1)
                     for key in levels if not (key > 0 and layer > 0)]
        return tuple(dict.fromkeys(keys))

    def occupy(self, net: str, path: list, sign: int) -> None:
        for a, b in zip(path, path[1:]):
            if a[2] != b[2]:
                self._mark((a[0], a[1], -min(a[2], b[2])), net, sign)
        for node in path:
            self._mark(node, net, sign)

    def _mark(self, key: tuple, net: str, sign: int) -> None:
        users = self.users.setdefault(key, set())
        if sign > 0:
            users.add(net)
        else:
            users.discard(net)

    def price(self, node: tuple, net: str) -> float:
        return 1.0 + self.present * self.others(node, net) + self.history.get(node, 0.0)

    def search(self, net: str, sources: set, targets: set, banned: set) -> list | None:
        """Cheapest path from any source node to any target node (A*)."""
        if sources & targets:
            return []

        def estimate(node):
            return min(abs(node[0] - t[0]) + abs(node[1] - t[1]) + (node[2] != t[2]) * 2
                       for t in targets)

        # With Metal3, a state also carries the node where a via entered its
        # layer, while the path is within one step of it. No via may stand on
        # that node, even after a step out and back, because a Metal2 pad
        # alone, or with a stub, is under Mn.d. On two layers a second via
        # only goes back.
        counter = itertools.count()
        frontier = [(estimate(s), next(counter), 0.0, (*s, None), None) for s in sources]
        heapq.heapify(frontier)
        came: dict = {}
        while frontier:
            _, _, cost, state, parent = heapq.heappop(frontier)
            if state in came:
                continue
            came[state] = parent
            i, j, layer, landing = state
            if state[:3] in targets:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return [step[:3] for step in path[::-1]]
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                near = landing and abs(i + di - landing[0]) + abs(j + dj - landing[1]) <= 1
                nxt = (i + di, j + dj, layer, landing if near else None)
                if nxt not in came and self.free(*nxt[:3], net):
                    price = self.price(nxt[:3], net)
                    heapq.heappush(frontier, (cost + price + estimate(nxt), next(counter),
                                              cost + price, nxt, state))
            if landing == (i, j):
                continue
            for other in (layer - 1, layer + 1):
                nxt = (i, j, other, (i, j) if len(self.layers) > 2 else None)
                lower = min(layer, other)
                if other not in self.layers or nxt in came or (i, j, lower) in banned \
                        or not self.free(i, j, layer, net, via=True) or not self.free(i, j, other, net, via=True):
                    continue
                price = 3.0 + self.price((i, j, -lower), net) + self.price(nxt[:3], net) - 2.0
                heapq.heappush(frontier, (cost + price + estimate(nxt), next(counter),
                                          cost + price, nxt, state))
        return None

    def conflicts(self) -> set:
        """Nodes where two nets, or two vias of one net, come too close."""
        bad = set()
        for key, users in self.users.items():
            if users and self.others(key, next(iter(users))) or len(users) > 1:
                bad.add(key)
        for net, paths in self.paths.items():
            vias = [(a[0], a[1], min(a[2], b[2])) for path in paths for a, b in zip(path, path[1:])
                    if a[2] != b[2]]
            # On the finer rows, two pads a column and two rows apart leave a
            # neck under Mn.a where the notch fill joins their corners.
            for (i, j, lower), (a, b, other) in itertools.combinations(vias, 2):
                near = max(abs(i - a), abs(j - b)) <= 1 or (abs(i - a) == 1 and abs(j - b) <= self.pad_rows)
                if lower == other and near:
                    self.tight.setdefault(net, set()).add((i, j, lower))
                    bad.add((i, j, -lower))
        return bad


def _pins(router: Router, ports: list[str]) -> None:
    """A Via1 landing on a Metal2 track crossing for each port, before routing.

    The landing is a Metal1 square of a Via1 pad around the crossing, taken
    into the port's terminals. No Metal2 of the cell comes within Mn.b of a
    via there, nor of either track for PIN_EXIT each way, so that the block's
    router finds an access point and a way out of it.
    """
    dims = router.dims
    reach = dims.m1_half - template.DBU * 20
    crossings = [(x, y) for x in template.pin_tracks_x(router.placed.width)
                 for y in template.pin_tracks_y(router.placed.height)]
    drawing = router.placed.drawing
    for net in ports:
        terminals = [node for group in router.placed.groups.get(net, []) for node in group]
        if not terminals:
            raise GeneratorError(f"port {net} has no terminal to give a pin")
        choices = []
        for i in router.columns:
            for j in router.rows:
                x, y = router.xy(i, j)
                for cx, cy in crossings:
                    if abs(x - cx) <= reach and abs(y - cy) <= reach:
                        pad = db.Box(template.to_dbu(cx - dims.via_half), template.to_dbu(cy - dims.via_half),
                                     template.to_dbu(cx + dims.via_half), template.to_dbu(cy + dims.via_half))
                        distance = min(abs(i - a) + abs(j - b) for a, b, _ in terminals)
                        choices.append((_shut(router, net, cx, cy), distance, i, j, pad, cx, cy))
        for _, distance, i, j, pad, cx, cy in sorted(choices, key=lambda choice: choice[:4]):
            area = pad.enlarged(template.to_dbu(router.spacing[1]) - 1)
            if any(other != net and area.overlaps(shape) for shape, other in router.fixed):
                continue
            # The block's router leaves the landing along one of its two
            # tracks, so both are kept clear for PIN_EXIT each way as well.
            clear = template.to_dbu(router.spacing[2]) - 1
            exit_length = template.to_dbu(PIN_EXIT)
            router.keepout[2] += [pad.enlarged(clear, clear), pad.enlarged(exit_length, clear)]
            # With Metal3 over the cell, the block's router leaves the landing
            # on Metal2 through the nearer rail, or by a via stack from Metal4,
            # so the landing's Metal2 track is kept clear to that edge and the
            # Metal3 round it leaves room for the stack's pad.
            if 3 in router.layers:
                low, high = _chimney(cy)
                router.keepout[2].append(db.Box(pad.left - clear, low, pad.right + clear, high))
                stack = template.to_dbu(rule("Mn_a")) + clear
                router.keepout[3].append(pad.enlarged(stack, stack))
            router.fixed.append((pad, net))
            drawing.shapes.setdefault("Metal1.drawing", []).append((pad, net))
            router.placed.groups[net].append({(i, j, 1)})
            router.pins[net] = (cx, cy)
            router.free_cache.clear()
            break
        else:
            raise GeneratorError(f"port {net} finds no free Metal2 track crossing for its pin")


def _chimney(y: float) -> tuple[int, int]:
    """Span of a pin's Metal2 track kept clear, from the landing to the nearer rail."""
    reach = rule("V1_a") / 2 + rule("V1_c1") + rule("Mn_b")
    bottom = int(y / template.CELL_HEIGHT) * template.CELL_HEIGHT
    if y - bottom < template.CELL_HEIGHT / 2:
        return template.to_dbu(bottom), template.to_dbu(y + reach)
    return template.to_dbu(y - reach), template.to_dbu(bottom + template.CELL_HEIGHT)


def _shut(router: Router, net: str, x: float, y: float) -> int:
    """Terminals of other nets in a pin's kept track, which a cell with Metal3
    keeps clear; nought on two metals."""
    if 3 not in router.layers:
        return 0
    reach = router.dims.via_half + router.spacing[2] + router.dims.step
    low, high = (value * template.DBU for value in _chimney(y))
    return sum(1 for other, groups in router.placed.groups.items() if other != net
               for group in groups for i, j, _ in group
               if abs(router.xy(i, j)[0] - x) < reach and low <= router.xy(i, j)[1] <= high)


def _route_net(router: Router, net: str, banned: set) -> list | None:
    groups = [set(group) for group in router.placed.groups[net]]
    pairs = [group for group in groups if group in router.placed.jumpers]
    tree = set(groups.pop(0))
    paths = []
    while groups:
        path = router.search(net, tree, set().union(*groups), banned)
        if path is None:
            return None
        paths.append(path)
        tree |= set(path)
        # a jumper reached at one end brings its other end into the tree
        for pair in pairs:
            if pair & tree:
                tree |= pair
        groups = [group for group in groups if not group & tree]
    return paths


def route(name: str, placed: Placed, ports: set[str], metals: int = 2) -> Router:
    # Pins are placed one port after another; a port whose only crossing was
    # taken by an earlier one is helped by another order.
    for order in itertools.permutations(sorted(ports)):
        terminals = {net: list(groups) for net, groups in placed.groups.items()}
        shapes = list(placed.drawing.shapes.get("Metal1.drawing", []))
        router = Router(placed, metals)
        try:
            _pins(router, list(order))
            break
        except GeneratorError as error:
            failed = error
            placed.groups.update(terminals)
            placed.drawing.shapes["Metal1.drawing"] = shapes
    else:
        raise GeneratorError(f"{name}: {failed}")
    nets = sorted(placed.groups, key=lambda net: (-len(placed.groups[net]), net))
    left = []
    for passes, history, growth, shuffled in SCHEDULES:
        fresh = Router(placed, metals)
        fresh.fixed, fresh.keepout, fresh.pins = router.fixed, router.keepout, router.pins
        routed = _negotiate(fresh, list(nets), passes, history, growth, shuffled)
        if isinstance(routed, Router):
            return routed
        if isinstance(routed, str):
            raise GeneratorError(f"{name}: net {routed} has no path among the drawn shapes")
        left.append(f"{routed} after {passes}")
    raise GeneratorError(f"{name}: crowded nodes left ({', '.join(left)} routing passes)")


def _negotiate(router: Router, nets: list[str], passes: int, history: float, growth: float,
               shuffled: bool) -> "Router | str | int":
    """The router when no node is shared, a net with no path, or the count of crowded nodes."""
    shuffle = random.Random(ROUTE_SEED)
    for number in range(passes):
        if shuffled and number:
            shuffle.shuffle(nets)
        for net in nets:
            for path in router.paths.pop(net, []):
                router.occupy(net, path, -1)
            paths = _route_net(router, net, router.tight.get(net, set()))
            if paths is None:
                return net
            router.paths[net] = paths
            for path in paths:
                router.occupy(net, path, +1)
        bad = router.conflicts()
        if not bad:
            return router
        for key in bad:
            router.history[key] = router.history.get(key, 0.0) + history
        router.present *= growth
    return len(bad)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def generate(name: str, recipe: Recipe | Stack) -> db.Layout:
    cell = catalog.get(name)
    placed = place_stack(name, recipe) if isinstance(recipe, Stack) else place(name, recipe)
    signal_ports = {port.name for port in cell.signal_ports}
    router = route(name, placed, signal_ports, recipe.metals)
    drawing = placed.drawing
    dims = router.dims

    layout = db.Layout()
    layout.dbu = template.DBU
    top = layout.create_cell(name)

    def index(layer: str) -> int:
        return layout.layer(*kit.layer(layer))

    # fixed shapes, then each net's metal with its notches filled
    metal = {layer: {} for layer in router.layers}
    for layer, shapes in drawing.shapes.items():
        if layer == "Metal1.drawing":
            for shape, net in shapes:
                metal[1].setdefault(net, db.Region()).insert(shape)
            continue
        region = db.Region([shape for shape, _ in shapes])
        for cut in drawing.cuts.get(layer, []):
            region -= db.Region(cut)
        top.shapes(index(layer)).insert(region.merged() if layer in drawing.cuts else region)
    for net, paths in router.paths.items():
        for path in paths:
            for a, b in zip(path, path[1:]):
                if a[2] != b[2]:
                    lower = min(a[2], b[2])
                    cut = ("Via1.drawing", rule("V1_a")) if lower == 1 else ("Via2.drawing", rule("Vn_a"))
                    top.shapes(index(cut[0])).insert(router.pad(a[0], a[1], cut[1] / 2))
                    for layer in (lower, lower + 1):
                        metal[layer].setdefault(net, db.Region()).insert(router.via_pad(a[0], a[1], layer))
                else:
                    half = dims.m1_half if a[2] == 1 else dims.m2_half
                    wire = router.pad(a[0], a[1], half) + router.pad(b[0], b[1], half)
                    metal[a[2]].setdefault(net, db.Region()).insert(wire)
            for i, j, layer in path:
                half = dims.m1_half if layer == 1 else dims.m2_half
                metal[layer].setdefault(net, db.Region()).insert(router.pad(i, j, half))

    for layer in router.layers:
        name_of = f"Metal{layer}.drawing"
        gap = template.to_dbu(router.spacing[layer] / 2)
        for net, region in metal[layer].items():
            closed = region.merged().sized(gap, gap, 2).sized(-gap, -gap, 2)
            top.shapes(index(name_of)).insert(closed | region)

    # labels on each port's and each inner net's Metal1, and on every rail
    text = index("Metal1.text")
    for net in sorted(signal_ports | set(recipe.labels) | set(SUPPLIES)):
        if net in router.pins:
            x, y = router.pins[net]
            points = [db.Point(template.to_dbu(x), template.to_dbu(y))]
        elif net in SUPPLIES and net in metal[1]:
            rails = [db.Region(piece) for piece in metal[1][net].merged().each()
                     if piece.bbox().width() >= template.to_dbu(placed.width)]
            points = [_label_point(router, rail) for rail in rails] or [None]
        else:
            points = [_label_point(router, metal[1].get(net))]
        for point in points:
            if point is None:
                raise GeneratorError(f"{name}: label {net} has no Metal1 to sit on")
            top.shapes(text).insert(db.Text(net, db.Trans(point)))
    return layout


def _label_point(router: Router, region: db.Region | None) -> db.Point | None:
    """A crossing of the Metal2 tracks inside the net's Metal1, else any point on it."""
    if region is None or region.is_empty():
        return None
    merged = region.merged()
    for x in template.pin_tracks_x(router.placed.width):
        for y in template.pin_tracks_y(router.placed.height):
            point = db.Point(template.to_dbu(x), template.to_dbu(y))
            if (db.Region(db.Box(point, point).enlarged(1)) - merged).is_empty():
                return point
    piece = next(iter(merged.decompose_trapezoids_to_region().each())).bbox()
    return piece.center()


def write(name: str, recipe: Recipe | Stack, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    generate(name, recipe).write(str(path))
    return path
