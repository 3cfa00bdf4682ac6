"""Behavioural Verilog of a cell from its entry in cells/library.toml."""

from __future__ import annotations

import re
from pathlib import Path


class VerilogError(ValueError):
    """A cell entry the writer cannot turn into a model, with the reason."""


_TERM = re.compile(r"[A-Za-z_]\w*")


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


def _edge(clock: str, inputs: list[str], where: str, key: str) -> str:
    """A Liberty clock expression, CK or !CK, as a Verilog edge."""
    pin = clock.lstrip("!").strip()
    if pin not in inputs or clock.count("!") > 1:
        raise VerilogError(f"{where}: {key} {clock!r} is not an input or its inverse")
    return f"{'negedge' if clock.startswith('!') else 'posedge'} {pin}"


def module(name: str, entry: dict, header: str = "") -> str:
    """The model of one cell; cells with no output get an empty module."""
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
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write(name: str, entry: dict, path: Path, header: str = "") -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(module(name, entry, header))
    return path
