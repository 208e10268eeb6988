# ------------------------------------------------------------------------------
# remove_gates.py : planted layout faults of GQFF_X1
# ------------------------------------------------------------------------------
# Deliberate test bug: removes transistor gates from a built GQFF_X1 layout.
# Run only by the faults check of signoff, on its own copy of the build.

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from bulqa import kit

CELL = "GQFF_X1"


@dataclass(frozen=True)
class Series:
    """The device of a series pair that sits on the rail; its gate is removed,
    so the rail reaches its partner directly."""
    kind:    str    # nmos or pmos
    gate:    str
    rail:    str
    partner: str    # gate of the other device of the pair
    far:     str    # net on the other side of the partner


# C-element output, the input of Q's inverter
CE = "CE"

FAULTS = {
    "delete_n6": (
        Series("nmos", "MC", "VSS", "MA", "MD"),
        Series("nmos", "SC", "VSS", "SA", "SD"),
    ),
    "bypass_celement": (
        Series("nmos", "SD", "VSS", "SB", CE),
        Series("pmos", "SD", "VDD", "SB", CE),
    ),
}

# The cut reaches this far past the gate along the poly, in um, and the
# stub left beyond it on the outer side has no contact and is dropped.
MARGIN = 0.1

CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


class FaultError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Devices and nets
# ------------------------------------------------------------------------------

@dataclass
class Device:
    kind:   str
    gate:   str
    ends:   tuple[str, str]
    region: db.Region     # gate area in database units


def extract(layout: db.Layout, top: db.Cell) -> list[Device]:
    def layer(name: str) -> int:
        return layout.layer(*kit.layer(name))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_polygon_layer(layer("Activ.drawing"), "activ")
    poly = l2n.make_polygon_layer(layer("GatPoly.drawing"), "poly")
    psd = l2n.make_polygon_layer(layer("pSD.drawing"), "psd")
    nwell = l2n.make_polygon_layer(layer("NWell.drawing"), "nwell")
    contact = l2n.make_polygon_layer(layer("Cont.drawing"), "contact")
    labels = l2n.make_text_layer(layer("Metal1.text"), "labels")
    metals = [l2n.make_polygon_layer(layer(f"{name}.drawing"), name) for name in CONDUCTORS]

    # diffusion by implant and well
    ndiff = (activ - psd) - nwell
    pdiff = (activ & psd) & nwell
    ptap = (activ & psd) - nwell
    ntap = (activ - psd) & nwell
    l2n.register(ndiff, "ndiff")
    l2n.register(pdiff, "pdiff")
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")

    for kind, diffusion in (("nmos", ndiff), ("pmos", pdiff)):
        gates = diffusion & poly
        sources = diffusion - poly
        l2n.register(gates, f"{kind}_gate")
        l2n.register(sources, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()),
                            {"SD": sources, "G": gates, "P": poly})
        l2n.connect(sources)
        l2n.connect(sources, contact)

    # wiring
    for shape in (poly, contact, ptap, ntap, *metals):
        l2n.connect(shape)
    for lower in (poly, ptap, ntap):
        l2n.connect(lower, contact)
    l2n.connect(contact, metals[0])
    for lower, upper in zip(metals, metals[1:]):
        l2n.connect(lower, upper)
    l2n.connect(metals[0], labels)
    l2n.extract_netlist()

    circuit = next(l2n.netlist().each_circuit_top_down())
    gate_refs = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            device = reference.device()
            if reference.terminal_id() == device.device_class().terminal_id("G"):
                gate_refs[device.id()] = reference

    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name.lower()
        terminal = {name: device.device_class().terminal_id(name) for name in ("S", "G", "D")}
        nets = {name: device.net_for_terminal(number) for name, number in terminal.items()}
        if any(net is None for net in nets.values()):
            raise FaultError(f"{CELL}: a {kind} device with an open terminal")
        shapes = l2n.shapes_of_terminal(gate_refs[device.id()])
        region = db.Region()
        for piece in shapes.values():
            region += piece
        devices.append(Device(kind, nets["G"].expanded_name(),
                              (nets["S"].expanded_name(), nets["D"].expanded_name()), region.merged()))
    return devices


def output_input(devices: list[Device]) -> str:
    """The gate net of Q's inverter."""
    found = {device.gate for device in devices if "Q" in device.ends}
    if len(found) != 1:
        raise FaultError(f"{CELL}: Q is driven from {len(found)} gate nets, not one")
    return found.pop()


def find(devices: list[Device], series: Series, ce: str) -> Device:
    far = ce if series.far == CE else series.far
    matches = []
    for device in devices:
        if device.kind != series.kind or device.gate != series.gate or series.rail not in device.ends:
            continue
        middle = device.ends[1] if device.ends[0] == series.rail else device.ends[0]
        partners = [other for other in devices
                    if other is not device and other.kind == series.kind and middle in other.ends]
        if len(partners) == 1 and partners[0].gate == series.partner \
                and set(partners[0].ends) == {middle, far}:
            matches.append(device)
    if len(matches) != 1:
        raise FaultError(f"{CELL}: {len(matches)} {series.kind} devices gated by {series.gate} "
                         f"between {series.rail} and {series.partner}'s device to {series.far}, not one")
    return matches[0]


# ------------------------------------------------------------------------------
# Damage
# ------------------------------------------------------------------------------

def remove(layout: db.Layout, top: db.Cell, gates: list[db.Region]) -> None:
    poly_index = layout.layer(*kit.layer("GatPoly.drawing"))
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Cont.drawing"))))
    poly = db.Region(top.begin_shapes_rec(poly_index)).merged()

    margin = round(MARGIN / layout.dbu)
    for gate in gates:
        box = gate.bbox()
        if box.width() > box.height():
            raise FaultError(f"{CELL}: gate at {box} does not run across its diffusion vertically")
        cut = db.Region(box.enlarged(0, margin))
        if not (cut & contacts).is_empty():
            raise FaultError(f"{CELL}: the cut at {box} reaches a contact")
        poly -= cut

    # drop the stubs that lost their contact
    kept = poly.interacting(contacts)
    if (poly - kept).area() > 2 * sum(gate.bbox().enlarged(0, margin).area() for gate in gates):
        raise FaultError(f"{CELL}: dropping the stubs would remove more poly than the gates")
    top.flatten(True)
    top.shapes(poly_index).clear()
    top.shapes(poly_index).insert(kept)


def main() -> int:
    parser = argparse.ArgumentParser(prog="remove_gates")
    parser.add_argument("fault", choices=sorted(FAULTS))
    parser.add_argument("gds", help="built layout of GQFF_X1, changed in place")
    arguments = parser.parse_args()

    try:
        layout = db.Layout()
        layout.read(arguments.gds)
        top = layout.cell(CELL)
        if top is None:
            raise FaultError(f"{arguments.gds}: no cell {CELL}")
        devices = extract(layout, top)
        ce = output_input(devices)
        chosen = [find(devices, series, ce) for series in FAULTS[arguments.fault]]
        remove(layout, top, [device.region for device in chosen])
        layout.write(arguments.gds)
    except (FaultError, kit.SetupError, RuntimeError) as error:
        print(f"remove_gates {arguments.fault}: {error}", file=sys.stderr)
        return 1

    for device in chosen:
        box = device.region.bbox()
        print(f"{arguments.fault}: removed the {device.kind} gate {device.gate} between "
              f"{device.ends[0]} and {device.ends[1]} at x {box.center().x * layout.dbu:.3f} um, "
              f"y {box.center().y * layout.dbu:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
