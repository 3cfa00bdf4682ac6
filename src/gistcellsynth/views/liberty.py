"""Liberty of the characterised cells at one corner, from build/char and cells/library.toml."""

from __future__ import annotations

import re
from pathlib import Path

from ..char import config
from . import verilog


class LibertyError(ValueError):
    """Tables or entries the writer cannot turn into a Liberty file, with the reason."""


SUPPLIES = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
            ("VPWR", "primary_power", "VPB")]


def _numbers(values) -> str:
    return ", ".join(f"{float(v):.10g}" for v in values)


def _table(name: str, template: str, rows, indent: str) -> list[str]:
    if rows and isinstance(rows[0], list):
        body = ", \\\n".join(f'{indent}    "{_numbers(row)}"' for row in rows)
    else:
        body = f'{indent}    "{_numbers(rows)}"'
    return [f'{indent}{name} ("{template}") {{', f"{indent}  values ( \\", f"{body} );", f"{indent}}}"]


def _read(path: Path) -> dict:
    try:
        return config.read_tables(path, "run `make char constraints` first")
    except config.CharError as error:
        raise LibertyError(str(error)) from None


def area(lef: Path) -> float:
    try:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.M)
    except OSError:
        raise LibertyError(f"{lef}: cannot read the cell's LEF") from None
    if not match:
        raise LibertyError(f"{lef}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _when(state: dict, outputs: dict) -> str:
    """A leakage state as a Liberty condition on pins; a stored state is written as its output."""
    parts = []
    for name, value in state.items():
        pin = outputs.get(name, name)
        parts.append(pin if value else f"!{pin}")
    return "&".join(parts)


def library(corner: str, cells: list[str], entries: dict, char: Path, lef_dir: Path, header: str) -> str:
    docs = {cell: _read(char / corner / f"{cell}.json") for cell in cells}
    first = docs[cells[0]]
    info = first["corner"]
    slews, loads = first["index_1_slew_ns"], first["index_2_load_pf"]
    for cell, doc in docs.items():
        if doc["index_1_slew_ns"] != slews or doc["index_2_load_pf"] != loads:
            raise LibertyError(f"{cell} at {corner} has another index than {cells[0]}")
    constraint_slews = next((d["index_constraint_slew_ns"] for d in docs.values() if "constraints" in d), slews[:3])
    vdd = info["vdd"]
    lines = [f"/* {header} */", f'library ("gcs__{corner}") {{',
             '  technology ("cmos");', '  delay_model : "table_lookup";',
             f'  /* simulator options of every table: {first["options"]} */',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             '  capacitive_load_unit (1.0, "pf");',
             f"  nom_process : 1.0;", f"  nom_temperature : {info['temp']:g};", f"  nom_voltage : {vdd:g};",
             f'  operating_conditions ("{corner}") {{', f"    process : 1.0;", f"    temperature : {info['temp']:g};",
             f"    voltage : {vdd:g};", "  }", f'  default_operating_conditions : "{corner}";',
             "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
             "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
             "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
             "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
             "  slew_derate_from_library : 1.0;", "  default_max_transition : " + f"{slews[-1]:g};",
             "  default_input_pin_cap : 0.0;", "  default_output_pin_cap : 0.0;", "  default_inout_pin_cap : 0.0;",
             "  default_leakage_power_density : 0.0;", "  default_cell_leakage_power : 0.0;",
             "  default_fanout_load : 1.0;"]
    lines += [f'  voltage_map ("{name}", {0 if kind in ("primary_ground", "pwell") else vdd:g});'
              for name, kind, _ in SUPPLIES]
    lines += ['  lu_table_template ("delay_5x5") {', "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_numbers(slews)}");',
              f'    index_2 ("{_numbers(loads)}");', "  }",
              '  power_lut_template ("energy_5x5") {', "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_numbers(slews)}");',
              f'    index_2 ("{_numbers(loads)}");', "  }",
              '  power_lut_template ("energy_5") {', "    variable_1 : input_transition_time;",
              f'    index_1 ("{_numbers(slews)}");', "  }",
              '  lu_table_template ("constraint_3x3") {', "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", f'    index_1 ("{_numbers(constraint_slews)}");',
              f'    index_2 ("{_numbers(constraint_slews)}");', "  }",
              '  lu_table_template ("width_3") {', "    variable_1 : related_pin_transition;",
              f'    index_1 ("{_numbers(constraint_slews)}");', "  }"]
    for cell in cells:
        lines += _cell(cell, entries[cell], docs[cell], area(lef_dir / f"{cell}.lef"))
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(name: str, entry: dict, doc: dict, size: float) -> list[str]:
    where = f"cells/library.toml [{name}]"
    try:
        functions = verilog.output_functions(entry, where)
        states = verilog.next_states(entry)
    except verilog.VerilogError as error:
        raise LibertyError(str(error)) from None
    shown = {state: out for out, text in functions.items() for state in states if text.strip() == state}
    lines = [f'  cell ("{name}") {{', f"    area : {size:g};", f"    cell_leakage_power : {doc['cell_leakage_nw']:.10g};",
             '    driver_waveform_rise : "ramp";', '    driver_waveform_fall : "ramp";']
    for state in doc["leakage"]:
        lines += ["    leakage_power () {", f'      when : "{_when(state["state"], shown)}";',
                  f"      value : {state['leakage_nw']:.10g};", "    }"]
    clock = entry.get("clocked_on")
    for state, data in states.items():
        lines += [f'    ff ("{state}", "{state}_N") {{', f'      clocked_on : "{clock}";']
        if entry.get("clocked_on_also"):
            lines.append(f'      clocked_on_also : "{entry["clocked_on_also"]}";')
        lines += [f'      next_state : "{data}";', "    }"]
    for pin, kind, bias in SUPPLIES:
        lines += [f'    pg_pin ("{pin}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pin}";']
        lines += [f'      related_bias_pin : "{bias}";'] if bias else ['      physical_connection : "device_layer";']
        lines.append("    }")
    for pin in entry.get("inputs", []):
        lines += _input(pin, doc, clock)
    for out in entry.get("outputs", []):
        lines += _output(out, functions[out], doc)
    lines.append("  }")
    return lines


def _input(pin: str, doc: dict, clock: str | None) -> list[str]:
    figures = doc["pins"].get(pin)
    if figures is None:
        raise LibertyError(f"{doc['cell']} has no measured pin {pin}")
    lines = [f'    pin ("{pin}") {{', '      direction : "input";', '      related_power_pin : "VPWR";',
             '      related_ground_pin : "VGND";', f"      capacitance : {figures['capacitance_pf']:.10g};",
             f"      rise_capacitance : {figures['rise_capacitance_pf']:.10g};",
             f"      fall_capacitance : {figures['fall_capacitance_pf']:.10g};"]
    if pin == clock:
        lines.append('      clock : "true";')
    if "rise_energy_pj" in figures:
        lines += ["      internal_power () {"]
        lines += _table("rise_power", "energy_5", figures["rise_energy_pj"], "        ")
        lines += _table("fall_power", "energy_5", figures["fall_energy_pj"], "        ")
        lines.append("      }")
    for table in doc.get("constraints", []):
        if table["pin"] != pin:
            continue
        lines += ["      timing () {", f'        related_pin : "{table["related_pin"]}";',
                  f'        timing_type : "{table["timing_type"]}";',
                  f"        violation_delay_degrade_pct : {(doc['push_out'] - 1) * 100:g};"]
        lines += _table("rise_constraint", "constraint_3x3", table["rise_constraint_ns"], "        ")
        lines += _table("fall_constraint", "constraint_3x3", table["fall_constraint_ns"], "        ")
        lines.append("      }")
    if pin == clock and "min_pulse_width" in doc:
        width = doc["min_pulse_width"]
        lines += ["      timing () {", f'        related_pin : "{pin}";', '        timing_type : "min_pulse_width";']
        lines += _table("rise_constraint", "width_3", width["high_ns"], "        ")
        lines += _table("fall_constraint", "width_3", width["low_ns"], "        ")
        lines.append("      }")
    lines.append("    }")
    return lines


def _output(out: str, function: str, doc: dict) -> list[str]:
    lines = [f'    pin ("{out}") {{', '      direction : "output";', '      related_power_pin : "VPWR";',
             '      related_ground_pin : "VGND";', f'      function : "{function}";',
             f"      max_capacitance : {doc['index_2_load_pf'][-1]:g};"]
    arcs = [arc for arc in doc["arcs"] if arc["pin"] == out]
    if not arcs:
        raise LibertyError(f"{doc['cell']} has no measured arc to {out}")
    for arc in arcs:
        lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
                  f'        timing_type : "{arc["timing_type"]}";']
        if "timing_sense" in arc:
            lines.append(f'        timing_sense : "{arc["timing_sense"]}";')
        for name, key in (("cell_rise", "cell_rise_ns"), ("rise_transition", "rise_transition_ns"),
                          ("cell_fall", "cell_fall_ns"), ("fall_transition", "fall_transition_ns")):
            lines += _table(name, "delay_5x5", arc[key], "        ")
        lines.append("      }")
    # one internal power group for each related pin; a dual-edge flop's two edges give the greater
    for related in dict.fromkeys(arc["related_pin"] for arc in arcs):
        mine = [arc for arc in arcs if arc["related_pin"] == related]
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        for name in ("rise_power", "fall_power"):
            key = f"{name.split('_')[0]}_energy_pj"
            table = [[max(arc[key][i][j] for arc in mine) for j in range(len(mine[0][key][0]))]
                     for i in range(len(mine[0][key]))]
            lines += _table(name, "energy_5x5", table, "        ")
        lines.append("      }")
    lines.append("    }")
    return lines


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
