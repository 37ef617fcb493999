"""Liberty files from the characterisation results."""

import math
from pathlib import Path

from ..junctions import CAPACITOR_MARK
from .cells import load
from .fixture import SETTLED, SLEW_HIGH, SLEW_LOW, THRESHOLD

GENERATOR = "nudgebody.characterise"
PG_KINDS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
RELATED = ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]


class LibertyError(ValueError):
    pass


def _row(values, digits=6):
    return ", ".join(f"{v:.{digits}g}" for v in values)


def _table(indent, kind, template, rows):
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\"]
    lines += [f"{indent}    \"{_row(row)}\"{', ' if n < len(rows) - 1 else ''}\\" for n, row in enumerate(rows)]
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _energies(indent, rise, fall, where, template):
    """The rise and fall internal energy tables of one arc. An unreadable entry stops the writer, and so
    does a negative rise plus fall energy at a grid point. One edge's entry may be negative: while the
    input rises, the charge of the pull-up's gate to source capacitance flows back into VPWR."""
    tables = [(edge, arc["energy_fj"]) for arc, edge in ((rise, "rise"), (fall, "fall")) if arc]
    for edge, rows in tables:
        for row in rows:
            for value in row:
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                    raise LibertyError(f"{where}: {edge} energy {value!r} is not a number")
    cycles = [[sum(values) for values in zip(*rows)] for rows in zip(*(rows for _, rows in tables))]
    for i, row in enumerate(cycles):
        for j, value in enumerate(row):
            if value < 0:
                raise LibertyError(f"{where}: the rise plus fall energy at slew {i} and load {j} is "
                                   f"{value:.4g} fJ, negative")
    lines = []
    for edge, rows in tables:
        lines += _table(indent, f"{edge}_power", template, rows)
    return lines


def _energy_note(result):
    return [
        "   Its internal power is that of the slowest state at each grid point. Internal energy is the supply",
        "   energy from the edge until the input ramp is over and every output it moves is within",
        f"   {SETTLED * 100:g} % of the supply of its new rail, less the charge that the rising outputs' loads have",
        "   taken by then times the supply (C V squared of the swing that each has made), and less the settled",
        "   leakage of the new state over the same time. For GLBB cells the supply power at the end of a window",
        "   of five body time constants (the mean over its last tenth) takes the place of that leakage. Latch",
        "   and clock gate energy is taken over H, less the settled leakage.",
    ] + _body_note(result)


def _settled_note(corner):
    return ["   SETTLED: the timing tables of this file start every edge from the operating point of its",
            "   before state, the state after an unbounded history, where a GLBB cell is faster than after H.",
            f"   It is the min-delay library of nudgebody__{corner} (read_liberty -min). It holds no internal",
            "   power, and its pin capacitances and leakage are those of that library."]


def _body_note(result):
    """Time constant and energy window of every GLBB cell in the results."""
    windows = [f"{name} {entry['body']['time_constant_ns']:.4g} ns and {entry['body']['window_ns']:.4g} ns"
               for name, entry in sorted(result["cells"].items()) if "body" in entry]
    if not windows:
        return []
    return ["   GLBB body time constant and energy window: " + ", ".join(windows) + "."]


def _when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def _finite_table(rows, where, positive=True):
    try:
        good = bool(rows) and all(bool(row) and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                    and math.isfinite(v) and (v > 0 or not positive) for v in row)
                                  for row in rows)
    except TypeError:
        good = False
    if not good:
        raise LibertyError(f"{where}: a table entry is missing, not a number{' or not positive' if positive else ''}")


def side_states(entry, pin, output, where, settled=False):
    """[(when, timing_sense, {edge: state})] of every side state in which an edge of pin moves output,
    in the order of its levels. Each state has a rising and a falling output edge, one for each
    direction of pin. A settled delay may be negative, where the output crosses 50 % before a slow
    input does."""
    states = entry.get("states")
    if not isinstance(states, dict):
        raise LibertyError(f"{where}: the results hold no side-state tables; characterise it again")
    by_side = {}
    for name, state in sorted(states.items()):
        try:
            if state["pin"] != pin or state["output"] != output:
                continue
            side = tuple((str(p), int(v)) for p, v in state["side"])
            edge = "rise" if state["rises"] else "fall"
            sense = "positive_unate" if (state["before"] == 0) == bool(state["rises"]) else "negative_unate"
        except (KeyError, TypeError, ValueError):
            raise LibertyError(f"{where}: cannot read the side state {name}") from None
        _finite_table(state.get("delay_ns"), f"{where} {name} delay_ns", positive=not settled)
        _finite_table(state.get("slew_ns"), f"{where} {name} slew_ns")
        found = by_side.setdefault(side, {"sense": sense, "edges": {}})
        if found["sense"] != sense or edge in found["edges"]:
            raise LibertyError(f"{where}: {pin} to {output} with {_when(side) or 'no side input'} has two "
                               f"{edge} edges or both senses")
        found["edges"][edge] = state
    groups = []
    for side, found in sorted(by_side.items()):
        if set(found["edges"]) != {"rise", "fall"}:
            missing = ({"rise", "fall"} - set(found["edges"])).pop()
            raise LibertyError(f"{where}: {pin} to {output} with {_when(side) or 'no side input'} has no "
                               f"{missing} edge")
        groups.append((_when(side), found["sense"], found["edges"]))
    return groups


def _states(name):
    """'A=0,B=1' as (('A', 0), ('B', 1)); a cell with no input has the one state ''."""
    if not name:
        return ()
    return tuple((pin, int(value)) for pin, value in (part.split("=") for part in name.split(",")))


def resolutions(entries):
    """{cell: ns} of every sequential cell, its widest constraint bracket over 2 to the power of its
    bisection steps, which bounds how far each setup and hold may lie from its boundary."""
    found = {}
    for name, entry in entries.items():
        if entry.get("kind") not in ("latch", "icg"):
            continue
        brackets, steps = entry.get("constraint_brackets_ns"), entry.get("bisection_steps")
        if not isinstance(brackets, dict) or set(brackets) != set(entry.get("constraints", {})):
            raise LibertyError(f"{name}: the results hold no bracket for every constraint table; characterise it again")
        if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
            raise LibertyError(f"{name}: the results hold no bisection step count; characterise it again")
        try:
            widths = [float(width) for table in brackets.values() for row in table for width in row]
        except (TypeError, ValueError):
            raise LibertyError(f"{name}: cannot read the constraint brackets") from None
        if not widths or any(not width > 0 for width in widths):
            raise LibertyError(f"{name}: a constraint bracket is missing or not positive")
        found[name] = max(widths) / 2 ** steps
    return found


def _resolution_note(entries):
    found = resolutions(entries)
    if not found:
        return []
    listed = ", ".join(f"{cell} {ns:.0f} ns ({entries[cell]['bisection_steps']} steps)" for cell, ns in found.items())
    return ["   Setup and hold keep the passing end of a bisection, so each may be pessimistic by up to the",
            f"   widest bracket over 2 to the power of the steps: {listed}."]


def _name_part(value):
    return f"{value:g}".replace(".", "p").replace("+", "").replace("-", "m")


def templates(slews, loads):
    """Names of the delay and energy table templates of a slew index and a load index: their size and
    the load points, so that outputs of different load indexes name different templates."""
    size = f"{len(slews)}x{len(loads)}"
    points = "_".join(_name_part(value) for value in loads)
    return f"delay_{size}_{points}", f"energy_{size}_{points}"


def load_index(grid, cell, output):
    """The load index of one output in the results' grid; results of one index for all outputs fail."""
    indexes = grid.get("loads_ff")
    if not isinstance(indexes, dict):
        raise LibertyError("the results hold one load index for every output, not one an output; characterise again")
    values = indexes.get(cell, {}).get(output) if isinstance(indexes.get(cell), dict) else None
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{cell}: the results hold no load index for {output}; characterise it again")
    return values


def _indexes(result, cells, grid):
    """Every distinct load index of an output that has timing tables, in rising order of its points."""
    found = set()
    for cell_name in cells:
        for key in result["cells"].get(cell_name, {}).get("arcs", {}):
            found.add(tuple(load_index(grid, cell_name, key.split("/")[1])))
    return sorted(found, key=lambda points: (points[-1], points))


def _templates(slews, loads):
    """The delay and energy templates of one load index."""
    delay, energy = templates(slews, loads)
    return [f"  lu_table_template ({delay}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{_row(slews)}\");",
            f"    index_2 (\"{_row(loads)}\");",
            "  }",
            f"  power_lut_template ({energy}) {{",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{_row(slews)}\");",
            f"    index_2 (\"{_row(loads)}\");",
            "  }"]


def write(root, result, physical, path, cells, netlists, settled=False):
    corner = result["corner"]
    grid = result["grid"]
    name = f"nudgebody__{corner['name']}{'_settled' if settled else ''}"
    vdd = corner["vdd"]
    infos = {cell_name: load(root, cell_name, netlists) for cell_name in cells}
    junctions = [n for n, info in infos.items() if CAPACITOR_MARK in Path(info.netlist).read_text()]
    netlist_note = (f"   with the well junctions of {', '.join(junctions)} added as capacitors by nudgebody.junctions."
                    if junctions else "   with no well junction added.")
    header = [
        f"/* {name}: generated by {GENERATOR} from ngspice runs on the netlists of signoff extract,",
        netlist_note,
        f"   Every arc holds its inputs and outputs for the history H = {result['history_ns']:g} ns between the end of",
        "   the opposite edge and the start of its own.",
        "   A combinational arc has one timing group for each state of the other inputs in which it moves the",
        "   output, under that state's when condition, so a min-delay check sees the fastest.",
    ] + (_settled_note(corner["name"]) if settled else _energy_note(result)) + [
        "   Each output has its own load index (lib/grid.toml), whose points name the templates of its",
        "   tables, and its max_capacitance is the top of that index.",
        f"   {result['transients']} transients, one ngspice session a cell.",
    ] + _resolution_note(result["cells"])
    header[-1] += " */"
    lines = header + [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, ff);",
        f"  comment : \"history H {result['history_ns']:g} ns\";",
        "  nom_process : 1.0;",
        f"  nom_temperature : {corner['temp']:g};",
        f"  nom_voltage : {vdd:g};",
        f"  voltage_map (VPWR, {vdd:g});",
        "  voltage_map (VGND, 0);",
        f"  voltage_map (VPB, {vdd:g});",
        "  voltage_map (VNB, 0);",
        f"  operating_conditions ({corner['name']}) {{",
        "    process : 1.0;",
        f"    temperature : {corner['temp']:g};",
        f"    voltage : {vdd:g};",
        "    tree_type : balanced_tree;",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLD * 100:g};",
                  f"  output_threshold_pct_{edge} : {THRESHOLD * 100:g};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW * 100:g};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH * 100:g};"]
    lines += [
        "  slew_derate_from_library : 1.0;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {grid['slews_ns'][-1]:g};",
    ]
    for loads in _indexes(result, cells, grid):
        lines += _templates(grid["slews_ns"], loads)
    sequential = [e for e in result["cells"].values() if e.get("kind") in ("latch", "icg")]
    if sequential:
        points = _row(sequential[0]["constraint_slews_ns"])
        lines += ["  lu_table_template (constraint_2x2) {",
                  "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;",
                  f"    index_1 (\"{points}\");",
                  f"    index_2 (\"{points}\");",
                  "  }"]
    for cell_name in cells:
        info = infos[cell_name]
        entry = result["cells"].get(cell_name)
        if entry and entry.get("kind") in ("latch", "icg"):
            lines += _sequential_cell(info, entry, grid)
            continue
        lines += [f"  cell ({cell_name}) {{", f"    area : {info.area:.4f};"]
        if cell_name in physical:
            lines.append("    dont_use : true;")
        if entry:
            lines += _leakage({_when(_states(state)): watts for state, watts in sorted(entry["leakage_w"].items())})
        lines += _pg_pins(info)
        for pin in info.inputs:
            lines += _input(pin, entry, grid, ["    }"])
        for output in info.outputs:
            loads = load_index(grid, cell_name, output)
            delay_template, energy_template = templates(grid["slews_ns"], loads)
            lines += [f"    pin ({output}) {{", "      direction : output;",
                      f"      function : \"{info.functions[output]}\";",
                      f"      max_capacitance : {loads[-1]:g};"] + RELATED
            for pin in info.inputs:
                rise = entry["arcs"].get(f"{pin}/{output}/rise")
                fall = entry["arcs"].get(f"{pin}/{output}/fall")
                groups = side_states(entry, pin, output, f"{path}: {cell_name}", settled)
                if bool(groups) != bool(rise or fall):
                    raise LibertyError(f"{path}: {cell_name} {pin} to {output} has side-state tables but no "
                                       "slowest arc, or the other way round; characterise it again")
                if not groups:
                    continue
                for when, timing_sense, by_edge in groups:
                    lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                              f"        timing_sense : {timing_sense};", "        timing_type : combinational;"]
                    if len(groups) > 1:
                        lines.append(f"        when : \"{when}\";")
                    for edge in ("rise", "fall"):
                        lines += _table("        ", f"cell_{edge}", delay_template, by_edge[edge]["delay_ns"])
                        lines += _table("        ", f"{edge}_transition", delay_template, by_edge[edge]["slew_ns"])
                    lines.append("      }")
                if not settled:
                    lines += ["      internal_power () {", f"        related_pin : \"{pin}\";"]
                    lines += _energies("        ", rise, fall, f"{path}: {cell_name} {pin} to {output}",
                                       energy_template)
                    lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


# SEQUENTIAL CELLS


def _header(info, entry):
    lines = [f"  cell ({info.name}) {{", f"    area : {info.area:.4f};"]
    if entry["kind"] == "icg":
        lines.append("    clock_gating_integrated_cell : \"latch_posedge\";")
    return lines + _leakage(dict(sorted(entry["leakage_w"].items()))) + _pg_pins(info)


def _leakage(by_when):
    """The mean and one leakage_power group for each state, in the order given."""
    lines = [f"    cell_leakage_power : {sum(by_when.values()) / len(by_when) * 1e12:.6g};"]
    for when, watts in by_when.items():
        condition = [f"      when : \"{when}\";"] if when else []
        lines += ["    leakage_power () {"] + condition + [f"      value : {watts * 1e12:.6g};",
                                                           "      related_pg_pin : VPWR;", "    }"]
    return lines


def _pg_pins(info):
    lines = []
    for pg in [p for p in ("VPWR", "VGND", "VPB", "VNB") if p in info.ports]:
        lines += [f"    pg_pin ({pg}) {{", f"      pg_type : {PG_KINDS[pg]};", f"      voltage_name : {pg};"]
        if pg in ("VPB", "VNB"):
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    return lines


def _input(pin, entry, grid, extra):
    cap = entry["capacitance"][pin]
    return [f"    pin ({pin}) {{", "      direction : input;",
            f"      capacitance : {(cap['rise_ff'] + cap['fall_ff']) / 2:.6g};",
            f"      rise_capacitance : {cap['rise_ff']:.6g};",
            f"      fall_capacitance : {cap['fall_ff']:.6g};",
            f"      max_transition : {grid['slews_ns'][-1]:g};"] + RELATED + extra


def _constraints(entry, related, edge):
    lines = []
    for kind in ("setup", "hold"):
        lines += ["      timing () {", f"        related_pin : \"{related}\";", f"        timing_type : {kind}_{edge};"]
        for direction in ("rise", "fall"):
            lines += _table("        ", f"{direction}_constraint", "constraint_2x2",
                            entry["constraints"][f"{kind}/{direction}"])
        lines.append("      }")
    return lines


def _output(info, entry, grid, function_lines):
    output = entry["roles"]["output"]
    loads = load_index(grid, info.name, output)
    delay_template, energy_template = templates(grid["slews_ns"], loads)
    lines = [f"    pin ({output}) {{", "      direction : output;"] + function_lines + [
        f"      max_capacitance : {loads[-1]:g};"] + RELATED
    pins = sorted({key.split("/")[0] for key in entry["arcs"]})
    for pin in pins:
        rise, fall = entry["arcs"].get(f"{pin}/{output}/rise"), entry["arcs"].get(f"{pin}/{output}/fall")
        first = rise or fall
        lines += ["      timing () {", f"        related_pin : \"{pin}\";"]
        if first["timing_type"] == "combinational":
            lines.append(f"        timing_sense : {first['sense']};")
        lines.append(f"        timing_type : {first['timing_type']};")
        for arc, edge in ((rise, "rise"), (fall, "fall")):
            if arc:
                lines += _table("        ", f"cell_{edge}", delay_template, arc["delay_ns"])
                lines += _table("        ", f"{edge}_transition", delay_template, arc["slew_ns"])
        lines += ["      }", "      internal_power () {", f"        related_pin : \"{pin}\";"]
        lines += _energies("        ", rise, fall, f"{info.name} {pin} to {output}", energy_template)
        lines.append("      }")
    return lines + ["    }"]


def _sequential_cell(info, entry, grid):
    roles = entry["roles"]
    clock, data = roles["clock"], roles["data"]
    lines = _header(info, entry)
    if entry["kind"] == "latch":
        lines += ["    latch (IQ, IQN) {", f"      enable : \"{clock}\";", f"      data_in : \"{data}\";", "    }"]
        lines += _input(data, entry, grid, _constraints(entry, clock, "falling") + ["    }"])
        lines += _input(clock, entry, grid, ["      clock : true;", "    }"])
        lines += _output(info, entry, grid, ["      function : \"IQ\";"])
    else:
        lines += [f"    statetable (\"{clock} {data}\", IQ) {{",
                  "      table : \"L L : - : L, L H : - : H, H - : - : N\";", "    }",
                  "    pin (IQ) {", "      direction : internal;", "      internal_node : IQ;", "    }"]
        lines += _input(clock, entry, grid, ["      clock : true;", "      clock_gate_clock_pin : true;", "    }"])
        lines += _input(data, entry, grid, ["      clock_gate_enable_pin : true;"]
                        + _constraints(entry, clock, "rising") + ["    }"])
        function_lines = ["      clock_gate_out_pin : true;", f"      state_function : \"{clock}&IQ\";"]
        lines += _output(info, entry, grid, function_lines)
    return lines + ["  }"]
