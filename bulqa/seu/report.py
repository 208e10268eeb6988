# ------------------------------------------------------------------------------
# report.py : tables, CSV and waveform plot of a strike study
# ------------------------------------------------------------------------------

import csv
import io
from pathlib import Path

import numpy as np
from rich.table import Table

from bulqa.seu import source
from bulqa.seu.engine import Outcome
from bulqa.seu.study import Row

CRITICAL_COLUMNS = ("cell", "corner", "nodes", "kind", "state", "clock", "data", "judged",
                    "upset_fC", "glitch_fC", "landed_100fC", "upset_100fC", "glitch_100fC",
                    "recovery_100fC_ns", "upset_24fC_65nm", "runs")
DRAW_COLUMNS = ("draw", "cell", "corner", "node", "kind", "state", "clock", "data", "strike_ns",
                "charge_fC", "upset", "glitch", "recovery_ns")


def _recovery(outcome: Outcome) -> str:
    return "" if outcome.recovery is None else f"{outcome.recovery * 1e9:.4g}"


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def critical_csv(rows: list[Row], cell: str, corner: str) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CRITICAL_COLUMNS)
    for row in rows:
        condition = row.strike.condition
        writer.writerow([cell, corner, row.strike.name, row.strike.kind, condition.state, condition.phase,
                         condition.data, "+".join(condition.latches), row.upset.csv(), row.glitch.csv(),
                         _yes(all(row.spec.landed.values())), _yes(row.spec.upset), _yes(row.spec.glitch),
                         _recovery(row.spec), _yes(row.reference.upset), row.runs])
    return buffer.getvalue()


def critical_table(rows: list[Row], title: str) -> Table:
    table = Table(title=title)
    for column in ("nodes", "kind", "state", "CLK", "D", "upset", "glitch", "100 fC", "recovery",
                   "24 fC, 65 nm pulse"):
        table.add_column(column)
    for row in rows:
        condition = row.strike.condition
        at_spec = "upset" if row.spec.upset else "glitch" if row.spec.glitch else "holds"
        if not all(row.spec.landed.values()):
            at_spec += ", no crossing"
        table.add_row(row.strike.name, row.strike.kind, str(condition.state), condition.phase,
                      str(condition.data), row.upset.text(), row.glitch.text(), at_spec,
                      f"{_recovery(row.spec)} ns" if row.spec.recovery is not None else "",
                      "upset" if row.reference.upset else "holds")
    return table


def draw_csv(outcomes: list[Outcome], cell: str, corner: str) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(DRAW_COLUMNS)
    for number, outcome in enumerate(outcomes, 1):
        strike = outcome.strike
        condition = strike.condition
        writer.writerow([number, cell, corner, strike.name, strike.kind, condition.state, condition.phase,
                         condition.data, f"{condition.time * 1e9:.4f}", f"{outcome.charge * 1e15:.4g}",
                         _yes(outcome.upset), _yes(outcome.glitch), _recovery(outcome)])
    return buffer.getvalue()


def draw_table(outcomes: list[Outcome], title: str) -> Table:
    table = Table(title=title)
    for column in ("draw", "node", "state", "CLK", "D", "strike", "charge", "glitch"):
        table.add_column(column)
    for number, outcome in enumerate(outcomes, 1):
        if outcome.upset:
            condition = outcome.strike.condition
            table.add_row(str(number), outcome.strike.name, str(condition.state), condition.phase,
                          str(condition.data), f"{condition.time * 1e9:.3f} ns", f"{outcome.charge * 1e15:.4g} fC",
                          _yes(outcome.glitch))
    return table


def plot(outcome: Outcome, nodes_of_latches: list[str], path: Path, title: str) -> None:
    """Waveforms of one run: the judged nodes, the struck ones, Q and the strike current."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    strike = outcome.strike
    shown = list(dict.fromkeys(list(strike.nodes) + nodes_of_latches + ["Q"]))
    time = outcome.time * 1e9
    figure, (voltage, current) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 6),
                                                 gridspec_kw={"height_ratios": [3, 1]})
    for node in shown:
        voltage.plot(time, outcome.waves[node], label=node, linewidth=2.0 if node in strike.nodes else 1.0)
    voltage.set_ylabel("V")
    voltage.legend(loc="upper right", fontsize="small")
    voltage.set_title(title)
    voltage.grid(True, alpha=0.3)

    at = strike.condition.time
    strike_current = source.current(outcome.time, outcome.charge, at, *outcome.tau)
    current.plot(time, strike_current * 1e6, color="black")
    current.set_ylabel("strike, uA")
    current.set_xlabel("ns")
    current.grid(True, alpha=0.3)
    voltage.set_xlim(max(0.0, at * 1e9 - 0.5), float(np.max(time)))
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
