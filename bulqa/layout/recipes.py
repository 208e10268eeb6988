# ------------------------------------------------------------------------------
# recipes.py : device rows of the cells bulqa draws itself
# ------------------------------------------------------------------------------

from bulqa.catalog import GUARDED_QUATRO
from bulqa.layout.generator import STRIPE, Gate, Jumpers, Recipe, Stack

SUPPLY = ("VSS", "VDD")


def both(net: str) -> tuple[str, str]:
    return (net, net)


# ------------------------------------------------------------------------------
# MULLERC2_X1
# ------------------------------------------------------------------------------

# Both stacks follow one Euler path, so every column is a shared gate:
# N2 |B| VSS |A| N2 |Y| X |A| N1 |B| VSS |X| Y, and the same with P nets.
STACK_N, STACK_P = 0.64, 0.96
OUT = 1.32

MULLERC2_X1 = Recipe(
    stations=(("N2", "P2"), SUPPLY, ("N2", "P2"), both("X"), ("N1", "P1"), SUPPLY, both("Y")),
    gates=(Gate("B", STACK_N, STACK_P), Gate("A", STACK_N, STACK_P), Gate("Y", STACK_N, STACK_P),
           Gate("A", STACK_N, STACK_P), Gate("B", STACK_N, STACK_P), Gate("X", OUT, OUT)),
    spread=2,
)

# ------------------------------------------------------------------------------
# DFF_X1
# ------------------------------------------------------------------------------

# Clock pair, then the master and the slave, which share one supply station.
# A transmission gate is one split column: NMOS gate on the first net, PMOS
# gate on the second.
LOGIC_N, LOGIC_P = 0.42, 0.64
KEEP = 0.3

DFF_X1 = Recipe(
    stations=(both("CLKN"), SUPPLY, both("CLKP"),
              both("DN"), SUPPLY, both("WMN"), both("MN"), SUPPLY, both("M"), both("WM"), SUPPLY,
              both("WS"), both("S"), SUPPLY, both("SN"), both("WSN"), SUPPLY, both("Q")),
    gates=(Gate("CLK", LOGIC_N, LOGIC_P), Gate("CLKN", LOGIC_N, LOGIC_P), None,
           Gate("D", LOGIC_N, LOGIC_P), Gate("D", LOGIC_N, LOGIC_P),
           Gate("CLKN", LOGIC_N, LOGIC_P, "CLKP"), Gate("M", KEEP, KEEP), Gate("MN", KEEP, KEEP),
           Gate("CLKN", LOGIC_N, LOGIC_P, "CLKP"), Gate("DN", LOGIC_N, LOGIC_P),
           Gate("MN", LOGIC_N, LOGIC_P), Gate("CLKP", LOGIC_N, LOGIC_P, "CLKN"),
           Gate("SN", KEEP, KEEP), Gate("S", KEEP, KEEP),
           Gate("CLKP", LOGIC_N, LOGIC_P, "CLKN"), Gate("M", LOGIC_N, LOGIC_P),
           Gate("SN", OUT, OUT)),
    labels=("M", "MN", "S", "SN", "CLKN", "CLKP"),
    spread=3,
)


# ------------------------------------------------------------------------------
# GQFF_X1
# ------------------------------------------------------------------------------

# Each master node group holds the slave writer fed from its node, so a
# storage node's wire stays inside its own group and its neighbours' gates.
# The group reads WS |M| VSS |D or DN| W |CLKN| M |guard| N/P |guard| VSS/M.
LATCH = 0.30
WRITE_N, WRITE_P = 0.30, 0.45
PASS = 0.30
CELEMENT_N, CELEMENT_P = 0.80, 1.20
SLAVE_FROM = {"A": "B", "B": "A", "C": "D", "D": "C"}     # slave node from master node
MASTER_INPUT = {"A": "D", "B": "DN", "C": "D", "D": "DN"}


def _guards(latch: str, node: str) -> tuple[Gate, Gate]:
    first, second = GUARDED_QUATRO[node][1]
    return Gate(f"{latch}{first}", LATCH, LATCH), Gate(f"{latch}{second}", LATCH, LATCH)


def _group(tag: str) -> tuple[list, list]:
    if tag == "DN":
        return [both("DN"), SUPPLY], [Gate("D", WRITE_N, WRITE_P)]
    if tag == "CE":
        return ([both("CE"), ("NCE", "PCE"), SUPPLY, both("Q")],
                [Gate("SB", CELEMENT_N, CELEMENT_P), Gate("SD", CELEMENT_N, CELEMENT_P), Gate("CE", OUT, OUT)])
    kind, node = tag[0], tag[1:]
    if kind == "K":
        return ([both(f"CLKN_{node}"), SUPPLY, both(f"CLKP_{node}")],
                [Gate("CLK", WRITE_N, WRITE_P), Gate(f"CLKN_{node}", WRITE_N, WRITE_P)])
    net = f"{kind}{node}"
    tail = [(net, "VDD"), (f"N{net}", f"P{net}"), ("VSS", net)]
    if kind == "M":
        slave = next(key for key, source in SLAVE_FROM.items() if source == node)
        return ([both(f"WS{slave}"), SUPPLY, both(f"W{node}")] + tail,
                [Gate(net, WRITE_N, WRITE_P), Gate(MASTER_INPUT[node], WRITE_N, WRITE_P),
                 Gate(f"CLKN_{node}", PASS, None), *_guards("M", node)])
    return ([(f"WS{node}", None)] + tail, [Gate(f"CLKP_{node}", PASS, None), *_guards("S", node)])


def gqff(order: tuple[str, ...], spread: int) -> Recipe:
    """Node groups in order; '|' puts a tap stripe between two groups, and
    'J:' with nets joined by '+' a zone of a two-row cell's jumpers."""
    stations, gates = [], []
    joints = []
    for tag in order:
        if tag == "|":
            joints.append(STRIPE)
            continue
        if tag.startswith("J:"):
            joints.append(Jumpers(tuple(tag[2:].split("+"))))
            continue
        group_stations, group_gates = _group(tag)
        if stations and not joints and stations[-1] == group_stations[0]:
            group_stations = group_stations[1:]
        elif stations:
            for number, joint in enumerate(joints or [None]):
                if number:
                    stations.append((None, None))
                gates.append(joint)
        joints = []
        stations += group_stations
        gates += group_gates
    for joint in joints:
        gates.append(joint)
        stations.append((None, None))
    return Recipe(tuple(stations), tuple(gates), labels=GQFF_LABELS, spread=spread, metals=3)


def gqff_stack(lower: tuple[str, ...], upper: tuple[str, ...], spread: int) -> Stack:
    return Stack(gqff(lower, spread), gqff(upper, spread))


GQFF_LABELS = tuple(f"{latch}{node}" for latch in "MS" for node in "ABCD") \
    + tuple(f"{clock}_{node}" for clock in ("CLKN", "CLKP") for node in "ABCD")

# Each latch is folded across the middle rail, A and B below, D and C above,
# so every edge of its ring is short: A to B and D to C along a band, A to D
# and B to C on jumpers. Same-state pairs lie diagonally, with a tap stripe
# between their columns. The slave writers stay in the master groups, and
# each clock pair stands beside the nodes it serves where it can. The
# output stage ends the upper band, where its wider C-element routes.
GQFF_LOWER = ("DN", "MA", "J:MA+MD+D+DN", "|", "MB", "J:MB+MC", "KB", "SB", "J:SB+SC+CLK", "|",
              "KA", "SA", "J:SA+SD")
GQFF_UPPER = ("MD", "J:MA+MD+D+DN", "|", "MC", "J:MB+MC", "KC", "SC", "J:SB+SC+CLK", "|",
              "KD", "SD", "J:SA+SD", "CE")

GQFF_X1 = gqff_stack(GQFF_LOWER, GQFF_UPPER, 2)

RECIPES = {
    "MULLERC2_X1": MULLERC2_X1,
    "DFF_X1":      DFF_X1,
    "GQFF_X1":     GQFF_X1,
}


def gate_columns(recipe: Recipe | Stack) -> int:
    """Gate columns of a recipe, both bands of a stack counted; a measure of its drawing time."""
    if isinstance(recipe, Stack):
        return gate_columns(recipe.lower) + gate_columns(recipe.upper)
    return sum(1 for gate in recipe.gates if isinstance(gate, Gate))
