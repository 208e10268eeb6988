# ------------------------------------------------------------------------------
# test_strike_sweep.py : 100 fC on every storage node of GQFF_X1
# ------------------------------------------------------------------------------

import dataclasses

import pytest

from bulqa.seu import bench, nodes, study
from conftest import ROOT

CELL    = "GQFF_X1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNER  = "typ"


# Upsets are reported ahead of glitches, because a latch stuck with its
# C-element inputs apart can leave Q holding.
def test_storage_strikes(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make cells first")
    # Sources go on the storage nodes alone, because a planted fault can
    # take a stack or C-element node out of the netlist.
    table = dataclasses.replace(nodes.get(CELL), clock=(), writers=(), output=(), stack=())
    netlist = nodes.read(NETLIST, CELL)
    nodes.check(netlist, table)

    outcomes = bench.sweep(netlist, table, study.corner(CORNER), tmp_path / "ngspice", ("storage",))
    assert len(outcomes) == 2 * len(table.storage)

    upsets = [bench.describe(outcome) for outcome in outcomes if outcome.upset]
    if upsets:
        pytest.fail(f"state upset at {CORNER} in {len(upsets)} of {len(outcomes)} strikes: "
                    + "; ".join(upsets))
    glitches = [bench.describe(outcome) for outcome in outcomes if outcome.glitch]
    if glitches:
        pytest.fail(f"Q glitch at {CORNER} in {len(glitches)} of {len(outcomes)} strikes: "
                    + "; ".join(glitches))
