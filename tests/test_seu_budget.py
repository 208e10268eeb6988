# ------------------------------------------------------------------------------
# test_seu_budget.py : strike runs counted from the catalog
# ------------------------------------------------------------------------------

import argparse
import shlex
import tomllib

import pytest

from bulqa import catalog
from bulqa.seu import engine, nodes, plan
from conftest import ROOT

CORNERS = {"seu_dff": 7, "seu_gqff": 7, "seu_pairs": 2}


def strike_benches() -> dict[str, tuple[str, list[plan.Strike]]]:
    """Each strike bench's cell and strikes at one corner, read from its seu_bench.py command."""
    config = tomllib.loads((ROOT / "signoff" / "cells.toml").read_text())
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--kinds", default="storage")
    parser.add_argument("--glitches", action="store_true")
    parser.add_argument("--pairs", action="store_true")
    found = {}
    for entry in config["bench"]:
        words = shlex.split(entry.get("command", ""))
        scripts = [number for number, word in enumerate(words) if word.endswith("seu_bench.py")]
        if not scripts:
            continue
        arguments = parser.parse_args(words[scripts[0] + 1:])
        table = nodes.get(arguments.cell)
        if arguments.pairs:
            strikes = plan.pairs(table, (0, 1))
        else:
            strikes = plan.single(table, (0, 1), kinds=tuple(arguments.kinds.split(",")))
        found[entry["name"]] = (arguments.cell, strikes)
    return found


def test_every_built_flip_flop_has_a_strike_bench():
    struck = {cell.name for cell in catalog.built() if cell.strikes is not None}
    assert struck == {cell for cell, _ in strike_benches().values()} == {"DFF_X1", "GQFF_X1"}


def test_strike_runs_per_corner():
    counts = {}
    for name, (cell, strikes) in strike_benches().items():
        counts[name] = {}
        for strike in strikes:
            counts[name][strike.kind] = counts[name].get(strike.kind, 0) + 1
    assert counts == {
        "seu_dff":   {"storage": 8},
        "seu_gqff":  {"storage": 16, "clock": 32, "writer": 36},
        "seu_pairs": {"pair": 24},
    }
    total = sum(sum(kinds.values()) * CORNERS[name] for name, kinds in counts.items())
    assert total == 8 * 7 + 84 * 7 + 24 * 2 == 692


@pytest.mark.parametrize("cell", ["DFF_X1", "GQFF_X1"])
def test_runs_start_from_the_held_state(cell):
    table = nodes.get(cell)
    netlist = nodes.read(ROOT / "cells" / f"{cell}.spice", cell)
    deck = engine.deck(netlist, table, ["* budget test"])
    held = next(line for line in deck.splitlines() if line.startswith(".ic "))
    for node in table.storage:
        level = "{state*vdd}" if node in table.polarity else "{(1-state)*vdd}"
        assert f"v(xdut.{node.lower()})={level}" in held.split()
    assert "vclk clk 0 {clock*vdd}" in deck.splitlines()
    assert "pulse" not in deck.lower()
    for strike in plan.single(table, (0, 1)):
        assert strike.condition.time == pytest.approx(1e-9)
        assert strike.condition.end == pytest.approx(5e-9)
