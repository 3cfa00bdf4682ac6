"""Behavioural Verilog of a cell from its entry in cells/library.toml, with a specify block from Liberty."""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .libread import Group, Library, LibertyReadError


class VerilogError(ValueError):
    """A cell entry the writer cannot turn into a model, with the reason."""


_TERM = re.compile(r"[A-Za-z_]\w*")
EDGES = {"rising": "posedge", "falling": "negedge"}


def expression(text: str, names: set[str], where: str) -> str:
    """A Liberty function (!, &, |, ^ and parentheses) as a Verilog expression."""
    for name in _TERM.findall(text):
        if name not in names:
            raise VerilogError(f"{where}: {name!r} is neither an input nor a state")
    if re.search(r"[^\w\s!&|^()]", text):
        raise VerilogError(f"{where}: cannot read the function {text!r}")
    return " ".join(text.replace("!", "~").split())


def output_functions(entry: dict, where: str) -> dict[str, str]:
    """Each output's expression from a function such as "Q0 = IQ0; Q1 = IQ1"."""
    outputs = list(entry.get("outputs", []))
    functions = {}
    for part in str(entry.get("function", "")).split(";"):
        left, equals, right = part.partition("=")
        if not equals:
            raise VerilogError(f"{where}: function {part.strip()!r} is not OUTPUT = EXPRESSION")
        functions[left.strip()] = right.strip()
    if set(functions) != set(outputs):
        raise VerilogError(f"{where}: the function gives {', '.join(sorted(functions)) or 'nothing'}, "
                           f"the outputs are {', '.join(outputs)}")
    return functions


def next_states(entry: dict) -> dict[str, str]:
    """The stored states and their data; a lone next_state is the state IQ."""
    states = entry.get("next_state")
    if isinstance(states, str):
        return {"IQ": states}
    return dict(states) if isinstance(states, dict) else {}


def clock(expression: str) -> tuple[str, str] | None:
    """A Liberty clock expression, CK or !CK, as its pin and edge (rising or falling); else None."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", expression or "")
    if not match:
        return None
    return match.group(2), "falling" if match.group(1) else "rising"


def _edge(expression: str, inputs: list[str], where: str, key: str) -> str:
    """A Liberty clock expression as a Verilog edge."""
    found = clock(expression)
    if found is None or found[0] not in inputs:
        raise VerilogError(f"{where}: {key} {expression!r} is not an input or its inverse")
    return f"{EDGES[found[1]]} {found[0]}"


def module(name: str, entry: dict, header: str = "", timing: list[str] | None = None) -> str:
    """The model of one cell, with the lines of its specify block if given; cells with no output
    get an empty module."""
    where = f"cells/library.toml [{name}]"
    inputs = list(entry.get("inputs", []))
    outputs = list(entry.get("outputs", []))
    lines = [f"// {line}" for line in header.splitlines()]
    lines += ["`timescale 1ns / 1ps", ""]
    ports = inputs + outputs
    lines.append(f"module {name} ({', '.join(ports)});" if ports else f"module {name} ();")
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]

    names = set(inputs)
    if "clocked_on" in entry:
        edges = [_edge(entry["clocked_on"], inputs, where, "clocked_on")]
        if "clocked_on_also" in entry:
            edges.append(_edge(entry["clocked_on_also"], inputs, where, "clocked_on_also"))
        states = next_states(entry)
        if not states:
            raise VerilogError(f"{where}: a clocked cell needs next_state")
        lines += [f"  reg {', '.join(states)};", f"  always @({' or '.join(edges)}) begin"]
        lines += [f"    {state} <= {expression(data, names, where)};" for state, data in states.items()]
        lines.append("  end")
        names.update(states)

    functions = output_functions(entry, where) if outputs else {}
    for port in outputs:
        lines.append(f"  assign {port} = {expression(functions[port], names, where)};")
    if timing:
        lines += ["  specify", *[f"    {line}" for line in timing], "  endspecify"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write(name: str, entry: dict, path: Path, header: str = "", timing: list[str] | None = None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(module(name, entry, header, timing))
    return path


# the specify block: each delay and limit is one entry of a Liberty table, and where several timing
# groups (side states) give the same path or check, the worst, which is the greatest


def _number(value: float) -> str:
    return f"{value:.10g}"


def _middle(library: Library, table: Group) -> tuple[float, list[float]]:
    """A table's value at the middle point of each index, and those index values."""
    values = library.values(table)
    first = library.index(table, 1)
    i = len(first) // 2
    second = library.second_index(table)
    if second is None:
        return values[0][i], [first[i]]
    j = len(second) // 2
    return values[i][j], [first[i], second[j]]


def _worst(library: Library, groups: list[Group], name: str, where: str) -> tuple[float, list[float]]:
    found = []
    for group in groups:
        table = group.first(name)
        if table is None:
            raise VerilogError(f"{where}: a timing group has no {name} table")
        found.append(_middle(library, table))
    return max(found, key=lambda pair: pair[0])


def _at(library: Library, table: Group, slew: float, where: str) -> float:
    index = library.index(table, 1)
    if library.second_index(table) is not None:
        raise VerilogError(f"{where}: a pulse width table of two variables")
    values = library.values(table)[0]
    if not index[0] <= slew <= index[-1]:
        raise VerilogError(f"{where}: CK slew {slew:g} ns lies outside the table's {index[0]:g} to {index[-1]:g} ns")
    return float(np.interp(slew, index, values))


def _grouped(pin: Group, kinds) -> dict[tuple[str, str], list[Group]]:
    found: dict[tuple[str, str], list[Group]] = {}
    for timing in pin.all("timing"):
        kind = timing.get("timing_type", "combinational")
        if kind in kinds:
            found.setdefault((timing.get("related_pin", ""), kind), []).append(timing)
    return found


def specify_header(source: str, slew: float, default: bool) -> str:
    """The lines of a model's header that say where its specify block comes from and what reads it."""
    return (f" and {source}; do not edit.\n"
            "Each specify delay, setup and hold is the Liberty table's entry at its middle point, and each\n"
            f"$width the least pulse width at a CK slew of {slew:g} ns{' (default_max_transition)' if default else ''}.\n"
            "These timing checks are not simulated: Icarus Verilog ignores them, and Yosys skips the\n"
            "specify block (with read_verilog -specify it stops on $width). OpenSTA holds a design to\n"
            "setup, hold and pulse width from the Liberty tables.")


def specify(name: str, entry: dict, library: Library, ck_slew: float) -> list[str]:
    """The lines of a specify block from one Liberty file: path delays, $setuphold and $width."""
    where = f"{library.path} cell {name}"
    cell = library.cell(name)
    if cell is None:
        raise VerilogError(f"{library.path}: no cell {name}")
    functions = output_functions(entry, f"cells/library.toml [{name}]") if entry.get("outputs") else {}
    states = next_states(entry)
    lines = []
    try:
        for out in entry.get("outputs", []):
            pin = cell.first("pin", out)
            if pin is None:
                raise VerilogError(f"{where}: no pin {out}")
            groups = _grouped(pin, ("combinational", "rising_edge", "falling_edge"))
            if not groups:
                raise VerilogError(f"{where}: no arc to {out}")
            for (related, kind), timings in groups.items():
                rise, point = _worst(library, timings, "cell_rise", f"{where} {related} to {out}")
                fall, _ = _worst(library, timings, "cell_fall", f"{where} {related} to {out}")
                if kind == "combinational":
                    sense = {"positive_unate": "+", "negative_unate": "-"}.get(timings[0].get("timing_sense"), "")
                    path = f"({related} {sense}=> {out})"
                else:
                    text = functions[out].strip()
                    state = text.lstrip("!").strip()
                    if state not in states:
                        raise VerilogError(f"{where}: {out} = {text} does not show a stored state")
                    polarity = "-" if text.startswith("!") else "+"
                    path = f"({EDGES[kind.split('_')[0]]} {related} => ({out} {polarity}: {states[state]}))"
                note = f"{related} slew {point[0]:g} ns" + (f", {out} load {point[1]:g} pF" if point[1:] else "")
                lines.append(f"{path} = ({_number(rise)}, {_number(fall)});  // {note}")
        clock = entry.get("clocked_on", "").lstrip("!")
        for data in entry.get("inputs", []):
            pin = cell.first("pin", data)
            if pin is None:
                raise VerilogError(f"{where}: no pin {data}")
            checks = _grouped(pin, ("setup_rising", "setup_falling", "hold_rising", "hold_falling"))
            for edge in ("rising", "falling"):
                for related in dict.fromkeys(r for r, kind in checks if kind.endswith(edge)):
                    setup = checks.get((related, f"setup_{edge}"))
                    hold = checks.get((related, f"hold_{edge}"))
                    if not setup or not hold:
                        raise VerilogError(f"{where}: {data} has {'setup' if setup else 'hold'}_{edge} to {related} "
                                           f"without its {'hold' if setup else 'setup'}")
                    for table, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        before, point = _worst(library, setup, table, f"{where} {data} setup_{edge}")
                        after, _ = _worst(library, hold, table, f"{where} {data} hold_{edge}")
                        note = f"{data} slew {point[0]:g} ns" + (f", {related} slew {point[1]:g} ns" if point[1:] else "")
                        lines.append(f"$setuphold({EDGES[edge]} {related}, {data_edge} {data}, {_number(before)}, "
                                     f"{_number(after)});  // {note}")
        pin = cell.first("pin", clock) if clock else None
        widths = [t for t in pin.all("timing") if t.get("timing_type") == "min_pulse_width"] if pin else []
        for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            found = [group.first(table) for group in widths]
            if widths and None in found:
                raise VerilogError(f"{where}: a min_pulse_width group of {clock} has no {table}")
            if found:
                width = max(_at(library, t, ck_slew, f"{where} {clock} {table}") for t in found)
                lines.append(f"$width({edge} {clock}, {_number(width)});  // {clock} slew {ck_slew:g} ns")
    except LibertyReadError as error:
        raise VerilogError(str(error)) from None
    return lines
