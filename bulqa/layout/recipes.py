# ------------------------------------------------------------------------------
# recipes.py : device rows of the cells bulqa draws itself
# ------------------------------------------------------------------------------

from bulqa.layout.generator import Gate, Recipe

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

RECIPES = {
    "MULLERC2_X1": MULLERC2_X1,
    "DFF_X1":      DFF_X1,
}
