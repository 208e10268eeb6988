# ------------------------------------------------------------------------------
# nodes.py : strike nodes of each flip-flop, by kind
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from bulqa import catalog
from bulqa.char import spice

KINDS   = ("storage", "clock", "writer", "output", "stack")
LATCHES = ("master", "slave")

# The clock level while each latch holds
HOLD_PHASE = {"master": "high", "slave": "low"}

# Pins that the strike bench drives or reads, by role
DATA, CLOCK, OUTPUT, POWER, GROUND = "D", "CLK", "Q", "VDD", "VSS"


class NodeError(ValueError):
    """A netlist or node the engine cannot use; the message is one line."""


@dataclass(frozen=True)
class CellNodes:
    cell:      str
    master:    tuple[str, ...]
    slave:     tuple[str, ...]
    polarity:  tuple[str, ...] = ()                 # storage nodes that hold Q's value
    clock:     tuple[str, ...] = ()
    writers:   tuple[tuple[str, str], ...] = ()     # node, latch it writes
    output:    tuple[str, ...] = ()
    stack:     tuple[tuple[str, str], ...] = ()     # node, latch it belongs to
    ties:      tuple[tuple[str, str], ...] = ()     # port, supply
    reference: bool = False

    @property
    def storage(self) -> tuple[str, ...]:
        return self.master + self.slave

    def latch(self, name: str) -> tuple[str, ...]:
        return {"master": self.master, "slave": self.slave}[name]

    def latch_of(self, node: str) -> str:
        for name in LATCHES:
            if node in self.latch(name):
                return name
        for table in (self.writers, self.stack):
            if node in dict(table):
                return dict(table)[node]
        raise NodeError(f"{self.cell}: {node} belongs to no latch")

    def kind(self, node: str) -> str:
        if node in self.storage:
            return "storage"
        if node in self.clock:
            return "clock"
        if node in dict(self.writers):
            return "writer"
        if node in self.output:
            return "output"
        if node in dict(self.stack):
            return "stack"
        raise NodeError(f"{self.cell}: unknown node {node} (nodes: {' '.join(self.strikable)})")

    @property
    def strikable(self) -> tuple[str, ...]:
        nodes = self.storage + self.clock + tuple(dict(self.writers)) + self.output + tuple(dict(self.stack))
        return tuple(dict.fromkeys(nodes))

    def of_kind(self, kind: str) -> tuple[str, ...]:
        return tuple(node for node in self.strikable if self.kind(node) == kind)

    def stored(self, node: str, state: int) -> int:
        """The level of a storage node while Q holds state."""
        return state if node in self.polarity else 1 - state


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def from_catalog(cell: catalog.Cell) -> CellNodes:
    found = cell.strikes
    return CellNodes(cell=cell.name, master=found.master, slave=found.slave, polarity=found.polarity,
                     clock=found.clock, writers=found.writers, output=found.output, stack=found.stack)


DFF_X1 = from_catalog(catalog.get("DFF_X1"))
GQFF_X1 = from_catalog(catalog.get("GQFF_X1"))

# The kit's flip-flop, read from its schematic in sg13g2_stdcell.spice:
# net6 takes Db (= !D with RESET_B high) through the gate open while CLK is
# low, and net4 = !net6 (= D) holds it with the clocked inverter back onto net6.
# The slave net5 takes net4 while CLK is high, net2 = !net5 is its NAND
# with RESET_B, and Q = net5 through net1. The stack nodes sit between the
# series devices of the clocked inverters and of the input NAND.
SG13G2_DFRBP_1 = CellNodes(
    cell="sg13g2_dfrbp_1",
    master=("net6", "net4"),
    slave=("net5", "net2"),
    polarity=("net4", "net5"),
    clock=("clkneg", "clkpos"),
    writers=(("db", "master"),),
    output=("net1", "Q", "Q_N"),
    stack=(("net7", "master"), ("net9", "master"), ("net8", "master"), ("net10", "master"),
           ("net3", "slave"), ("net11", "slave"), ("net12", "slave")),
    ties=(("RESET_B", POWER),),
    reference=True,
)

TABLE = {nodes.cell: nodes for nodes in (DFF_X1, GQFF_X1, SG13G2_DFRBP_1)}


def get(cell: str) -> CellNodes:
    try:
        return TABLE[cell]
    except KeyError:
        raise NodeError(f"no strike nodes known for {cell} (known: {', '.join(TABLE)})") from None


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    cell:  str
    path:  Path
    ports: tuple[str, ...]
    nets:  frozenset[str]        # lower case, ports included


def _device_nets(words: list[str]) -> list[str]:
    """The nets of one device line, or raises IndexError where it has too few."""
    letter = words[0][0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    counts = {"x": len(plain) - 1, "m": 4, "e": 4, "g": 4, "s": 4}
    count = counts.get(letter, 2 if letter in "rcldvibfh" else 0)
    if count < 1 or len(plain) < count + (letter in "xm"):
        raise IndexError
    return plain[:count]


def read(path: Path, cell: str) -> Netlist:
    """The cell's subcircuit in a netlist: its ports and every net inside it."""
    try:
        header, body = spice.subcircuit(path, cell)
    except ValueError as error:
        raise NodeError(str(error)) from None

    ports = tuple(word for word in header[2:] if "=" not in word)
    nets = set()
    for number, line in body:
        words = line.split()
        if words[0].startswith("."):
            continue
        try:
            found = _device_nets(words)
        except IndexError:
            found = []
        if not found or not all(re.fullmatch(r"[\w.#\[\]<>:/-]+", net) for net in found):
            raise NodeError(f"{path}:{number}: unreadable device line '{line[:60]}'")
        nets.update(net.lower() for net in found)

    if not nets:
        raise NodeError(f"{path}: .subckt {cell} holds no device")
    return Netlist(cell, path.resolve(), ports, frozenset(nets | {port.lower() for port in ports}))


def check_kinds(netlist: Netlist, nodes: CellNodes) -> None:
    """Every net inside the cell is a node of some kind, so no net escapes the strikes."""
    known = {node.lower() for node in nodes.strikable} | {port.lower() for port in netlist.ports}
    unknown = sorted(net for net in netlist.nets if net not in known)
    if unknown:
        raise NodeError(f"{netlist.path}: {nodes.cell} has nets of no known kind: {' '.join(unknown[:8])}")


def check(netlist: Netlist, nodes: CellNodes, chosen: tuple[str, ...] = ()) -> None:
    """Every node of the table and every chosen node is a net of the netlist."""
    for node in chosen:
        if node not in nodes.strikable:
            raise NodeError(f"{nodes.cell}: unknown node {node} (nodes: {' '.join(nodes.strikable)})")
    missing = [node for node in nodes.strikable if node.lower() not in netlist.nets]
    if missing:
        raise NodeError(f"{netlist.path}: no net {' '.join(missing)} in {nodes.cell}")
    roles = {DATA, CLOCK, OUTPUT, POWER, GROUND} | set(dict(nodes.ties)) | set(nodes.output)
    for port in netlist.ports:
        if port not in roles:
            raise NodeError(f"{netlist.path}: port {port} of {nodes.cell} has no place on the strike bench")
    for port in (DATA, CLOCK, OUTPUT, POWER, GROUND):
        if port not in netlist.ports:
            raise NodeError(f"{netlist.path}: {nodes.cell} has no port {port}")
