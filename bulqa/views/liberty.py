# ------------------------------------------------------------------------------
# liberty.py : Liberty libraries from characterisation data
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from bulqa import catalog
from bulqa.char import benches, constraints, logic
from bulqa.char.characterise import CellData
from bulqa.char.corners import Corner

DELAY_TEMPLATE      = "delay_template_7x7"
ENERGY_TEMPLATE     = "energy_template_7x7"
PASSIVE_TEMPLATE    = "passive_energy_template_7"
CONSTRAINT_TEMPLATE = "constraint_template_3x3"
WIDTH_TEMPLATE      = "width_template_3"
MAX_CAPACITANCE     = 0.3

# Liberty timing groups of the flip-flop's constraint tables: the rise and
# fall tables of each group.
CHECKS = (
    ("setup_rising",    "setup_rise", "setup_fall"),
    ("hold_rising",     "hold_rise",  "hold_fall"),
    ("min_pulse_width", "width_high", "width_low"),
)


class LibertyError(ValueError):
    """A Liberty file that cannot be read or written; the message is one line."""


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def _quoted_list(values) -> EscapedString:
    return EscapedString(", ".join(number(value) for value in values))


def _attributes(**values) -> list[Attribute]:
    return [Attribute(name.rstrip("_"), value) for name, value in values.items()]


# ------------------------------------------------------------------------------
# Library header
# ------------------------------------------------------------------------------

def _header(corner: Corner, grid: benches.Grid,
            sequential: bool = False) -> tuple[list[Attribute], list[Group]]:
    attributes = _attributes(
        comment=EscapedString(f"bulqa hardened library at {corner.name}, from ngspice on extracted netlists"),
        delay_model="table_lookup",
        time_unit=EscapedString("1ns"),
        voltage_unit=EscapedString("1V"),
        current_unit=EscapedString("1uA"),
        pulling_resistance_unit=EscapedString("1kohm"),
        leakage_power_unit=EscapedString("1pW"),
        capacitive_load_unit=[1, "pf"],
        nom_process=1,
        nom_temperature=number(corner.temp),
        nom_voltage=number(corner.vdd),
        input_threshold_pct_rise=number(benches.DELAY_THRESHOLD * 100),
        input_threshold_pct_fall=number(benches.DELAY_THRESHOLD * 100),
        output_threshold_pct_rise=number(benches.DELAY_THRESHOLD * 100),
        output_threshold_pct_fall=number(benches.DELAY_THRESHOLD * 100),
        slew_lower_threshold_pct_rise=number(benches.SLEW_LOW * 100),
        slew_lower_threshold_pct_fall=number(benches.SLEW_LOW * 100),
        slew_upper_threshold_pct_rise=number(benches.SLEW_HIGH * 100),
        slew_upper_threshold_pct_fall=number(benches.SLEW_HIGH * 100),
        slew_derate_from_library=1,
        default_max_transition=number(max(grid.slews)),
        default_max_capacitance=number(MAX_CAPACITANCE),
        default_cell_leakage_power=0,
        default_input_pin_cap=0,
        default_output_pin_cap=0,
        default_inout_pin_cap=0,
        default_fanout_load=1,
        default_operating_conditions=corner.library,
    )
    conditions = Group("operating_conditions", [corner.library], _attributes(
        process=1, temperature=number(corner.temp), voltage=number(corner.vdd)))
    delay = Group("lu_table_template", [DELAY_TEMPLATE], _attributes(
        variable_1="input_net_transition", variable_2="total_output_net_capacitance",
        index_1=[_quoted_list(grid.slews)], index_2=[_quoted_list(grid.loads)]))
    energy = Group("power_lut_template", [ENERGY_TEMPLATE], _attributes(
        variable_1="input_transition_time", variable_2="total_output_net_capacitance",
        index_1=[_quoted_list(grid.slews)], index_2=[_quoted_list(grid.loads)]))
    if not sequential:
        return attributes, [conditions, delay, energy]

    checked = _constraint_slews(grid)
    passive = Group("power_lut_template", [PASSIVE_TEMPLATE], _attributes(
        variable_1="input_transition_time", index_1=[_quoted_list(grid.slews)]))
    constraint = Group("lu_table_template", [CONSTRAINT_TEMPLATE], _attributes(
        variable_1="constrained_pin_transition", variable_2="related_pin_transition",
        index_1=[_quoted_list(checked)], index_2=[_quoted_list(checked)]))
    width = Group("lu_table_template", [WIDTH_TEMPLATE], _attributes(
        variable_1="related_pin_transition", index_1=[_quoted_list(checked)]))
    return attributes, [conditions, delay, energy, passive, constraint, width]


def _constraint_slews(grid: benches.Grid) -> list[float]:
    return [grid.slews[k] for k in constraints.INDICES]


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def _table(kind: str, template: str, grid: benches.Grid, values: np.ndarray) -> Group:
    rows = [_quoted_list(row) for row in values]
    return Group(kind, [template], _attributes(
        index_1=[_quoted_list(grid.slews)], index_2=[_quoted_list(grid.loads)], values=rows))


def _one_row(kind: str, template: str, index: list[float], values: np.ndarray) -> Group:
    return Group(kind, [template], _attributes(index_1=[_quoted_list(index)],
                                               values=[_quoted_list(values)]))


def _constraint(kind: str, grid: benches.Grid, values: np.ndarray, one_row: bool) -> Group:
    checked = _constraint_slews(grid)
    if one_row:
        return _one_row(kind, WIDTH_TEMPLATE, checked, values[0])
    return Group(kind, [CONSTRAINT_TEMPLATE], _attributes(
        index_1=[_quoted_list(checked)], index_2=[_quoted_list(checked)],
        values=[_quoted_list(row) for row in values]))


def _input_pin(cell: catalog.Cell, data: CellData, pin: str, grid: benches.Grid) -> Group:
    rise, fall = data.capacitance[pin]
    attributes = _attributes(direction="input")
    if logic.kind(cell) == "flop":
        flop = logic.flop(cell)
        if pin == flop.clock:
            attributes += _attributes(clock="true")
        if pin == flop.data:
            attributes += _attributes(nextstate_type="data")
    attributes += _attributes(capacitance=number((rise + fall) / 2), rise_capacitance=number(rise),
                              fall_capacitance=number(fall), max_transition=number(max(grid.slews)))

    groups = []
    if logic.kind(cell) == "flop":
        flop = logic.flop(cell)
        for timing_type, rise_kind, fall_kind in CHECKS:
            width = timing_type == "min_pulse_width"
            if (pin == flop.clock) != width:
                continue
            tables = [_constraint(edge, grid, data.constraints[name].values, width)
                      for edge, name in (("rise_constraint", rise_kind), ("fall_constraint", fall_kind))]
            groups.append(Group("timing", [], _attributes(
                related_pin=EscapedString(flop.clock), timing_type=timing_type), tables))
    for passive in (entry for entry in data.passive if entry.pin == pin):
        groups.append(Group("internal_power", [], _attributes(when=EscapedString(passive.when)), [
            _one_row("rise_power", PASSIVE_TEMPLATE, list(grid.slews), passive.rise),
            _one_row("fall_power", PASSIVE_TEMPLATE, list(grid.slews), passive.fall),
        ]))
    return Group("pin", [pin], attributes, groups)


def _output_pin(cell: catalog.Cell, data: CellData, pin: str, grid: benches.Grid) -> Group:
    form = logic.kind(cell)
    pin_groups = []
    for arc in (arc for arc in data.arcs if arc.output == pin):
        timing = [_table(name, DELAY_TEMPLATE, grid, arc.tables[name])
                  for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
        pin_groups.append(Group("timing", [], _attributes(
            related_pin=EscapedString(arc.pin), timing_sense=arc.sense,
            timing_type=arc.timing_type), timing))
        power = [_table(name, ENERGY_TEMPLATE, grid, arc.tables[name])
                 for name in ("rise_power", "fall_power")]
        pin_groups.append(Group("internal_power", [], _attributes(
            related_pin=EscapedString(arc.pin)), power))
    if form == "statetable":
        behaviour = _attributes(state_function=EscapedString(logic.statetable(cell).node))
    elif form == "flop":
        behaviour = _attributes(function=EscapedString(logic.flop(cell).node))
    else:
        behaviour = _attributes(function=EscapedString(cell.function))
    return Group("pin", [pin], _attributes(direction="output") + behaviour
                 + _attributes(max_capacitance=number(MAX_CAPACITANCE)), pin_groups)


def _state(cell: catalog.Cell) -> list[Group]:
    """The statetable and its internal node, or the flip-flop's ff group."""
    form = logic.kind(cell)
    if form == "statetable":
        table = logic.statetable(cell)
        rows = ", ".join(f"{inputs} : {current} : {following}" for inputs, current, following in table.rows())
        return [
            Group("statetable", [EscapedString(" ".join(table.inputs)), EscapedString(table.node)],
                  _attributes(table=EscapedString(rows))),
            Group("pin", [table.node], _attributes(direction="internal",
                                                   internal_node=EscapedString(table.node))),
        ]
    if form == "flop":
        flop = logic.flop(cell)
        return [Group("ff", [flop.node, f"{flop.node}N"], _attributes(
            clocked_on=EscapedString(flop.clock), next_state=EscapedString(flop.data)))]
    return []


def _cell(cell: catalog.Cell, data: CellData, area: float, grid: benches.Grid) -> Group:
    leakage = [value for _, value in data.leakage]
    attributes = _attributes(area=number(area),
                             cell_leakage_power=number(sum(leakage) / len(leakage)))
    groups = []
    for state, value in data.leakage:
        if state:
            groups.append(Group("leakage_power", [], _attributes(
                value=number(value), when=EscapedString(logic.when(state)))))
    if not logic.outputs(cell):
        attributes += _attributes(dont_touch="true", dont_use="true")
    if cell.filler:
        attributes += _attributes(is_filler_cell="true")

    groups += _state(cell)
    groups += [_input_pin(cell, data, pin, grid) for pin in logic.inputs(cell)]
    groups += [_output_pin(cell, data, pin, grid) for pin in logic.outputs(cell)]
    return Group("cell", [cell.name], attributes, groups)


def library(corner: Corner, cells: list[catalog.Cell], data: list[CellData],
            areas: dict[str, float], grid: benches.Grid = benches.KIT_GRID) -> str:
    sequential = any(logic.kind(cell) in ("statetable", "flop") for cell in cells)
    attributes, groups = _header(corner, grid, sequential)
    for cell, cell_data in zip(cells, data):
        if cell_data.name != cell.name or cell_data.corner != corner:
            raise LibertyError(f"data of {cell_data.name} at {cell_data.corner.name} given for "
                               f"{cell.name} at {corner.name}")
        groups.append(_cell(cell, cell_data, areas[cell.name], grid))
    text = str(Group("library", [corner.library], attributes, groups))
    return (f"/* {corner.library}.lib : generated by bulqa.views.liberty from ngspice runs "
            f"on the extracted netlists */\n{text}\n")


def write(text: str, corner: Corner, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{corner.library}.lib"
    path.write_text(text)
    return path


def read(path: Path) -> Group:
    if not path.is_file():
        raise LibertyError(f"Liberty not found: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: unreadable Liberty ({str(error).splitlines()[0][:80]})") from None
