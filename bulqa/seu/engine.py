# ------------------------------------------------------------------------------
# engine.py : strikes of one cell and corner in one ngspice process
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from bulqa.char import spice
from bulqa.char.corners import Corner
from bulqa.seu import source
from bulqa.seu.nodes import CLOCK, DATA, GROUND, OUTPUT, POWER, CellNodes, Netlist
from bulqa.seu.plan import CLOCK_LEVEL, DATA_LEAD, RAMP, STRIKE_DELAY, Condition, Strike

BAND     = 0.1       # share of VDD around a rail
HOLD     = 0.5e-9    # s a run goes on once every watched node is settled
STEP     = 5e-12     # s, largest time step

# The settle timer charges 1 pF at 1 mA, 1 V/ns, while every node is settled
# and is emptied within a few ps when one is not. It starts only once 99 %
# of the charge is in, because a node with little to restore it is still
# drifting before then while it stays within its band.
TIMER_VOLTS = HOLD * 1e9

WAVES = "strike.txt"


class SeuError(RuntimeError):
    """A strike that could not be run or judged; the message is one line."""


class LandingError(SeuError):
    """A struck node that did not cross VDD/2 where it must."""


@dataclass
class Outcome:
    strike:   Strike
    charge:   float
    senses:   dict[str, int]
    levels:   dict[str, float]       # V just before the strike
    landed:   dict[str, bool]
    upset:    bool
    glitch:   bool
    recovery: float | None           # s from the strike to the last return; None after an upset
    end:      float                  # s, where the run stopped
    stopped:  bool                   # by the settle rule, before the phase ended
    tau:      tuple[float, float] = (source.TAU_A, source.TAU_B)
    time:     np.ndarray = field(default=None, repr=False)
    waves:    dict[str, np.ndarray] = field(default=None, repr=False)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def spice_node(nodes: CellNodes, netlist: Netlist, node: str) -> str:
    """The deck's name of a node: the top net for a port, xdut.node inside."""
    ports = {port.lower(): port for port in netlist.ports}
    port = ports.get(node.lower())
    if port is None:
        return f"xdut.{node.lower()}"
    return _port_net(nodes, port)


def _port_net(nodes: CellNodes, port: str) -> str:
    roles = {DATA: "d", CLOCK: "clk", OUTPUT: "q", POWER: "vdd", GROUND: "vss"}
    ties = dict(nodes.ties)
    if port in ties:
        return roles[ties[port]]
    return roles.get(port, port.lower())


def deck(netlist: Netlist, nodes: CellNodes, header: list[str],
         strike_line: Callable[[int, str], str] = source.exp_line) -> str:
    names = [spice_node(nodes, netlist, node) for node in nodes.strikable]
    watched = [spice_node(nodes, netlist, node) for node in nodes.storage + (OUTPUT,)]
    per_node = " ".join(f"charge_{i}=0 sense_{i}=1 struck_{i}=0 level_{i}=0" for i in range(len(names)))
    held = " ".join(f"v({spice_node(nodes, netlist, node)})="
                    + ("{state*vdd}" if nodes.stored(node, 1) else "{(1-state)*vdd}")
                    for node in nodes.storage)

    # The operating point holds the storage nodes at the stored state and
    # solves the rest of the cell around them; the transient then frees them.
    lines = header + [
        f".param ts={STRIKE_DELAY:.6g} state=0 data=0 clock=1 lead={DATA_LEAD:.6g} "
        f"tau_a={source.TAU_A:.6g} tau_b={source.TAU_B:.6g}",
        f".param {per_node}",
        f".include {netlist.path}",
        f"xdut {' '.join(_port_net(nodes, port) for port in netlist.ports)} {netlist.cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vclk clk 0 {clock*vdd}",
        f"vd d 0 pwl(0 {{state*vdd}} {{ts-lead}} {{state*vdd}} {{ts-lead+{RAMP:.6g}}} {{data*vdd}})",
        f".ic {held}",
    ]
    lines += [strike_line(i, name) for i, name in enumerate(names)]

    settled = [f"band(v({name}))" for name in watched]
    settled += [f"(struck_{i} == 0 || near(v({name}), level_{i}))"
                for i, name in enumerate(names) if name not in watched]
    lines += [
        f".func band(x) {{(abs(x) < {BAND}*vdd) || (abs(x - vdd) < {BAND}*vdd)}}",
        f".func near(x, y) {{abs(x - y) < {BAND}*vdd}}",
        f"btimer 0 timer I = ((time > ts + {source.CHARGE_IN:.6g}) && {' && '.join(settled)}) "
        "? 1m : -v(timer)",
        "ctimer timer 0 1p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Engine
# ------------------------------------------------------------------------------

class Engine:
    """One ngspice process for every strike of a cell at a corner.

    Each run changes node, state, clock level, charge and sense with
    alterparam, resets and runs a transient from the held state. The
    transient stops once every storage node, Q and
    each struck node have been settled for HOLD, counted from CHARGE_IN
    after the strike, or else at the end of the phase. The sense of a struck
    node is read from a run without strike, at the strike time.
    """

    def __init__(self, netlist: Netlist, nodes: CellNodes, corner: Corner, folder: Path,
                 header: list[str] | None = None, strike_line=source.exp_line, step: float = STEP):
        self.netlist, self.nodes, self.corner, self.step = netlist, nodes, corner, step
        self.vdd = corner.vdd
        self.folder = folder
        self.label = f"{nodes.cell} at {corner.name}"
        self.names = {node: spice_node(nodes, netlist, node)
                      for node in dict.fromkeys(nodes.strikable + (OUTPUT,))}
        self.index = {node: i for i, node in enumerate(nodes.strikable)}
        if header is None:
            header = spice.header(corner, f"strikes on {nodes.cell} at {corner.name}")
        self.session = spice.Session(deck(netlist, nodes, header, strike_line), folder, self.label)
        self.session.send(["set wr_singlescale", "set wr_vecnames"])
        self.params: dict[str, str] = {}
        self.quiet_runs: dict[tuple, tuple[np.ndarray, dict[str, np.ndarray]]] = {}
        self.runs = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.session.__exit__(kind, value, trace)
        return False

    def close(self) -> None:
        self.session.close()

    # Runs

    def _transient(self, values: dict[str, str], stop: float,
                   settle: bool) -> tuple[np.ndarray, dict[str, np.ndarray], str]:
        changed = {name: value for name, value in values.items() if self.params.get(name) != value}
        self.params.update(changed)
        lines = [f"alterparam {name}={value}" for name, value in changed.items()]
        lines += ["reset", "delete all"]

        # A stop condition fires once, so it is set again for every run.
        # Once it has fired, ngspice reports too many iterations without
        # convergence and an interrupted analysis, and neither is a failure.
        # A failed transient ends with an aborted analysis instead.
        if settle:
            lines.append(f"stop when v(timer) > {TIMER_VOLTS:g}")
        columns = list(self.names.values())
        lines += [f"tran {self.step:.6g} {stop:.9g} 0 {self.step:.6g}",
                  f"wrdata {WAVES} " + " ".join(f"v({name})" for name in columns)]
        (self.folder / WAVES).unlink(missing_ok=True)
        output = self.session.send(lines)

        # Where a stop condition is met on the last step of a run, ngspice
        # keeps its pause request and ends the next transient at its first
        # point. That run is made once more.
        if "pause requested" in output and self._rows() < 2:
            (self.folder / WAVES).unlink(missing_ok=True)
            output = self.session.send(lines[lines.index("reset"):])
        self.runs += 1
        return (*self._read(columns, stop), output)

    def _rows(self) -> int:
        path = self.folder / WAVES
        if not path.is_file():
            return 0
        with path.open() as handle:
            return sum(1 for _ in handle) - 1

    def _read(self, columns: list[str], stop: float) -> tuple[np.ndarray, dict[str, np.ndarray]]:
        path = self.folder / WAVES
        if not path.is_file():
            raise SeuError(f"{self.label}: ngspice wrote no {WAVES} (see {self.folder / 'run.log'})")
        with path.open() as handle:
            header = handle.readline().split()
        expected = ["time"] + [f"v({name})" for name in columns]
        if header != expected:
            raise SeuError(f"{self.label}: {WAVES} has columns {' '.join(header[:4])}..., not the nodes asked for")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise SeuError(f"{self.label}: {WAVES} unreadable ({str(error).splitlines()[0]})") from None
        if data.shape[1] != len(expected) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise SeuError(f"{self.label}: {WAVES} holds {data.shape[0]} rows of {data.shape[1]} columns "
                           "or a value that is not finite")
        time = data[:, 0]
        if np.any(np.diff(time) <= 0) or time[0] != 0.0 or time[-1] > stop * (1 + 1e-9):
            raise SeuError(f"{self.label}: {WAVES} runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not within 0 to {stop:.4g} s")
        waves = {node: data[:, 1 + i] for i, node in enumerate(self.names)}
        return time, waves

    def _base(self, condition: Condition) -> dict[str, str]:
        values = {"ts": f"{condition.time:.9g}", "state": str(condition.state), "data": str(condition.data),
                  "clock": str(CLOCK_LEVEL[condition.phase]),
                  "tau_a": f"{source.TAU_A:.6g}", "tau_b": f"{source.TAU_B:.6g}"}
        for i in self.index.values():
            values |= {f"charge_{i}": "0", f"sense_{i}": "1", f"struck_{i}": "0", f"level_{i}": "0"}
        return values

    def levels(self, condition: Condition) -> dict[str, float]:
        """Every node's voltage at the strike time, from a run without strike."""
        changes = condition.data != condition.state
        key = (condition.phase, condition.state, condition.data, condition.data_time if changes else None)
        cached = self.quiet_runs.get(key)
        if cached is None or cached[0][-1] < condition.time * (1 - 1e-9):
            stop = condition.time
            time, waves, _ = self._transient(self._base(condition), stop, settle=False)
            if time[-1] < stop * (1 - 1e-6):
                raise SeuError(f"{self.label}: the run without strike ended at {time[-1] * 1e9:.4g} ns, "
                               f"not {stop * 1e9:.4g} ns")
            cached = self.quiet_runs[key] = (time, waves)
        time, waves = cached
        return before_strike(time, waves, condition.time)

    def run(self, strike: Strike, charge: float, land: bool = False,
            tau: tuple[float, float] = (source.TAU_A, source.TAU_B)) -> Outcome:
        """One strike of this charge on every node of the strike.

        With land set, a struck node that does not cross VDD/2 stops the
        study with the node named.
        """
        condition = strike.condition
        before = self.levels(condition)
        senses = {node: source.sense(before[node], self.vdd, node) for node in strike.nodes}
        values = self._base(condition) | {"tau_a": f"{tau[0]:.6g}", "tau_b": f"{tau[1]:.6g}"}
        for node in strike.nodes:
            i = self.index[node]
            values |= {f"charge_{i}": f"{charge:.6g}", f"sense_{i}": str(senses[node]),
                       f"struck_{i}": "1", f"level_{i}": f"{before[node]:.6g}"}
        time, waves, output = self._transient(values, condition.end, settle=True)
        outcome = judge(self.nodes, strike, charge, senses, time, waves, self.vdd, tau, self.step, self.label)
        if outcome.stopped and "condition met" not in output:
            raise SeuError(f"{self.label}: {strike.label()} ended at {outcome.end * 1e9:.4g} ns "
                           "without the settle rule")
        if land:
            missed = [node for node, crossed in outcome.landed.items() if not crossed]
            if missed:
                raise LandingError(f"{self.label}: {' and '.join(missed)} did not cross VDD/2 at "
                                   f"{charge * 1e15:.4g} fC ({strike.label()})")
        return outcome


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def _rail(level: float, vdd: float) -> float:
    return vdd if level > vdd / 2 else 0.0


def before_strike(time: np.ndarray, waves: dict[str, np.ndarray], at: float) -> dict[str, float]:
    """Each node's voltage on the last sample at or before the strike."""
    last = int(np.searchsorted(time, at * (1 + 1e-9), side="right")) - 1
    return {node: float(wave[max(last, 0)]) for node, wave in waves.items()}


def recovery_time(time: np.ndarray, away: np.ndarray, strike: float) -> float:
    """Time from the strike until the last sample on which a node was away from its rail.

    away holds one row a node; the time is that of the first sample after
    the last one on which any node was away.
    """
    after = time > strike
    outside = np.any(away, axis=0) & after
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(time[min(last + 1, len(time) - 1)] - strike)


def judge(nodes: CellNodes, strike: Strike, charge: float, senses: dict[str, int], time: np.ndarray,
          waves: dict[str, np.ndarray], vdd: float, tau: tuple[float, float], step: float, label: str) -> Outcome:
    condition = strike.condition
    at = condition.time
    if not time[0] < at < time[-1]:
        raise SeuError(f"{label}: {strike.label()} ran from {time[0]:.4g} to {time[-1]:.4g} s, past no strike")
    levels = before_strike(time, waves, at)
    after = time > at

    for node in strike.nodes:
        if source.sense(levels[node], vdd, node) != senses[node]:
            raise SeuError(f"{label}: {node} at {levels[node]:.3f} V before the strike of {strike.label()}, "
                           "on the other side of VDD/2 than without the strike")

    judged = [node for latch in condition.latches for node in nodes.latch(latch)]
    for node in judged + [OUTPUT]:
        if abs(levels[node] - _rail(levels[node], vdd)) > BAND * vdd:
            raise SeuError(f"{label}: {node} at {levels[node]:.3f} V before the strike of {strike.label()}, "
                           "not settled at a rail")
    if _rail(levels[OUTPUT], vdd) != condition.state * vdd:
        raise SeuError(f"{label}: Q at {levels[OUTPUT]:.3f} V before the strike of {strike.label()}")

    landed = {}
    for node in strike.nodes:
        wave = waves[node][after]
        landed[node] = bool(np.any(wave < vdd / 2) if levels[node] > vdd / 2 else np.any(wave > vdd / 2))

    away = np.array([np.abs(waves[node] - _rail(levels[node], vdd)) > BAND * vdd for node in judged])
    upset = bool(np.any(away[:, -1]))
    recovery = None if upset else recovery_time(time, away, at)

    q = waves[OUTPUT][after]
    glitch = bool(np.any(q < vdd / 2) if levels[OUTPUT] > vdd / 2 else np.any(q > vdd / 2))

    end = float(time[-1])
    stopped = end < condition.end * (1 - 1e-9)
    if stopped:
        watched = list(nodes.storage) + [OUTPUT]
        settled_since = time[-1] - HOLD + 2 * step
        window = time >= settled_since
        loose = [node for node in watched
                 if np.any(np.abs(waves[node][window] - _rail(waves[node][-1], vdd)) > BAND * vdd)]
        if loose:
            raise SeuError(f"{label}: {strike.label()} stopped at {end * 1e9:.4g} ns with "
                           f"{' '.join(loose)} not settled")

    return Outcome(strike, charge, senses, levels, landed, upset, glitch, recovery, end, stopped,
                   tau, time, waves)
