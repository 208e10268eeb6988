# ------------------------------------------------------------------------------
# catalog.py : cells of the library, ports and storage nodes
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Port:
    name: str
    direction: str          # INPUT, OUTPUT or INOUT
    use: str = "SIGNAL"     # SIGNAL, CLOCK, POWER or GROUND


@dataclass(frozen=True)
class StrikeNodes:
    """Nets of a flip-flop struck by the upset benches, by kind."""
    master:   tuple[str, ...]
    slave:    tuple[str, ...]
    polarity: tuple[str, ...]                      # storage nodes that hold Q's value
    clock:    tuple[str, ...] = ()
    writers:  tuple[tuple[str, str], ...] = ()     # node, latch it writes
    output:   tuple[str, ...] = ()
    stack:    tuple[tuple[str, str], ...] = ()     # node between series devices, its latch


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[Port, ...]
    function: str
    generator: str
    transistors: str
    built: bool = False
    storage_nodes: tuple[str, ...] = ()
    well_tap: bool = False
    filler: bool = False
    description: str = ""
    rules: tuple[str, ...] = field(default=())
    rows: int = 1                # template rows the cell spans
    liberty: bool = True         # characterised; False while its Liberty is still to come
    strikes: StrikeNodes | None = None

    @property
    def signal_ports(self) -> tuple[Port, ...]:
        return tuple(p for p in self.ports if p.use not in ("POWER", "GROUND"))

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.ports)


# ------------------------------------------------------------------------------
# Port sets
# ------------------------------------------------------------------------------

VDD = Port("VDD", "INOUT", "POWER")
VSS = Port("VSS", "INOUT", "GROUND")
SUPPLY = (VDD, VSS)

A = Port("A", "INPUT")
B = Port("B", "INPUT")
C = Port("C", "INPUT")
Y = Port("Y", "OUTPUT")
D = Port("D", "INPUT")
CLK = Port("CLK", "INPUT", "CLOCK")
Q = Port("Q", "OUTPUT")
S = Port("S", "INPUT")
R = Port("R", "INPUT")

FLOP = (D, CLK, Q) + SUPPLY

QUATRO_NODES = ("MA", "MB", "MC", "MD", "SA", "SB", "SC", "SD")

# Rules every hardened flip-flop must keep once it is drawn.
HARDENED_RULES = (
    "Every storage node is written by its own inverter through its own "
    "clocked pass device, fed from the previous stage's node of the "
    "opposite state. No latch is joined node to node to another.",
    "No node outside a latch reaches two storage nodes through off devices. "
    "A struck writer output swings up to 1 V past its rail and opens both "
    "off pass devices, which writes a same-state pair at once.",
    "Each storage node k has its own clock buffer pair (CLKN_k from CLK, "
    "CLKP_k from CLKN_k) for its master and slave pass devices, so no "
    "internal clock node drives clocked devices of more than one storage "
    "node of a latch, clocked feedback devices included. A strike on a "
    "shared clock node writes D into every master node at once.",
    "Strike rows and the write bench also hold at sf and fs, at 1.08 V 125 C "
    "and 1.32 V -40 C, because recovery and writing rest on PMOS-to-NMOS "
    "ratios that tt, ss and ff move together.",
)

# The GQFF_X1 latch, both master and slave: series pull-up and pull-down of
# each node, gates named by node. State 0 is A, B, C, D = 0, 1, 0, 1.
GUARDED_QUATRO = {
    "A": (("D", "B"), ("B", "D")),
    "B": (("C", "A"), ("A", "C")),
    "C": (("D", "B"), ("B", "D")),
    "D": (("C", "A"), ("A", "C")),
}

# ------------------------------------------------------------------------------
# Strike nodes
# ------------------------------------------------------------------------------

# Each storage node of DFF_X1 has its own writer and pass gate: M from WM
# (= D), MN from WMN, S from WS (= M), SN from WSN. Q = S through an
# inverter on SN.
DFF_STRIKES = StrikeNodes(
    master=("M", "MN"),
    slave=("S", "SN"),
    polarity=("M", "S"),
    clock=("CLKN", "CLKP"),
    writers=(("DN", "master"), ("WM", "master"), ("WMN", "master"),
             ("WS", "slave"), ("WSN", "slave")),
    output=("Q",),
)

# GQFF_X1: B and D of both latches carry D, and Q = SB through the
# C-element CE and the output inverter. DN feeds the writers of MB and MD.
# The C-element's own series nodes PCE and NCE belong to the output stage.
LATCH_OF = {"M": "master", "S": "slave"}

GQFF_STRIKES = StrikeNodes(
    master=QUATRO_NODES[:4],
    slave=QUATRO_NODES[4:],
    polarity=("MB", "MD", "SB", "SD"),
    clock=tuple(f"{clock}_{node}" for clock in ("CLKN", "CLKP") for node in "ABCD"),
    writers=(("DN", "master"),) + tuple((f"W{node}", "master") for node in "ABCD")
            + tuple((f"WS{node}", "slave") for node in "ABCD"),
    output=("CE", "PCE", "NCE", "Q"),
    stack=tuple((f"{side}{latch}{node}", LATCH_OF[latch])
                for latch in "MS" for side in "PN" for node in "ABCD"),
)

# ------------------------------------------------------------------------------
# Cells, in the order they are built
# ------------------------------------------------------------------------------

CELLS = (
    Cell("INV_X1", (A, Y) + SUPPLY, "!A", "flexcell", "2", built=True),
    Cell("TAP", SUPPLY, "", "flexcell", "0", built=True, well_tap=True,
         description="Well ties only, two sites wide."),
    Cell("MULLERC2_X1", (A, B, Y) + SUPPLY, "statetable", "klayout",
         "12", built=True,
         description="Static two-input Muller C-element."),
    Cell("DFF_X1", FLOP, "IQ", "klayout", "32", built=True,
         storage_nodes=("M", "MN", "S", "SN"), strikes=DFF_STRIKES,
         description="Rising-edge D flip-flop, unhardened reference."),
    Cell("DICEFF_X1", FLOP, "IQ", "klayout", "about 28",
         storage_nodes=QUATRO_NODES, rules=HARDENED_RULES,
         description="Master-slave DICE flip-flop, Q from one slave node."),
    Cell("GQFF_X1", FLOP, "IQ", "klayout", "80", built=True, rows=2, liberty=True,
         storage_nodes=QUATRO_NODES, strikes=GQFF_STRIKES, rules=HARDENED_RULES + (
             "Every node of both latches is guarded as GUARDED_QUATRO lists: "
             "A and B carry series guards as C and D do, so recovery needs "
             "no PMOS-to-NMOS ratio. With guards on C and D alone, a strike "
             "on D in state 0 leaves the latch stuck near 1, 1, 0, 0 for "
             "every P1 and P2 width.",
             "The device count is set before layout at 80, with NMOS pass "
             "devices and a four-device C-element, to aim at 65 sites "
             "(157.9 um2).",
             "Wiring must add less than about 6 fF to each storage node, "
             "because recovery at the slow corner reaches 1.97 ns of the "
             "2.0 ns allowed with 6 fF added.",
         ),
         description="Guard-gated Quatro flip-flop, Q through a C-element "
                     "on SB and SD."),
    Cell("BUF_X4", (A, Y) + SUPPLY, "A", "flexcell", "6",
         description="Buffer, four times the drive of INV_X1."),
    Cell("TIEHI", (Y,) + SUPPLY, "1", "flexcell", "2"),
    Cell("TIELO", (Y,) + SUPPLY, "0", "flexcell", "2"),
    Cell("FILL", SUPPLY, "", "flexcell", "0", built=True, filler=True,
         description="Filler, one site, wells and rails only."),
    Cell("QUATROFF_X1", FLOP, "IQ", "klayout", "about 36",
         storage_nodes=QUATRO_NODES, rules=HARDENED_RULES,
         description="Unguarded Quatro flip-flop."),
    Cell("TDICEFF_X1", FLOP, "IQ", "klayout", "about 42",
         storage_nodes=QUATRO_NODES + ("MBL", "MBR", "MQL", "MQR", "MQ",
                                       "SBL", "SBR", "SQL", "SQR", "SQ"),
         rules=HARDENED_RULES,
         description="Feedback-transistor DICE D flip-flop."),
    Cell("MAJ3_X1", (A, B, C, Y) + SUPPLY, "(A&B)|(B&C)|(A&C)", "klayout",
         "about 12", description="Three-input majority voter."),
    Cell("TMRFF_X1", FLOP, "IQ", "klayout", "about 70",
         rules=HARDENED_RULES,
         description="Three DFF_X1 cores and a MAJ3_X1 voter."),
    Cell("TDICESRFF_X1", (S, R, CLK, Q) + SUPPLY, "IQ", "klayout",
         "not planned yet", rules=HARDENED_RULES,
         description="Feedback-transistor DICE S-R flip-flop."),
    Cell("CLKBUF_HARD_X1", (A, Y) + SUPPLY, "A", "klayout",
         "not planned yet",
         description="Hardened clock buffer."),
    Cell("CLKGATE_HARD_X1", (Port("E", "INPUT"), CLK, Port("GCLK", "OUTPUT"))
         + SUPPLY, "IQ", "klayout", "not planned yet",
         description="Hardened clock gate."),
)

BY_NAME = {cell.name: cell for cell in CELLS}


def built() -> tuple[Cell, ...]:
    return tuple(cell for cell in CELLS if cell.built)


def characterised() -> tuple[Cell, ...]:
    return tuple(cell for cell in built() if cell.liberty)


def get(name: str) -> Cell:
    try:
        return BY_NAME[name]
    except KeyError:
        raise KeyError(f"no cell {name} in the catalog") from None
