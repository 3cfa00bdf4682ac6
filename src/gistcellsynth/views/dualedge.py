"""Our own check of dual-edge flops in Liberty, which signoff does not judge for arcs.

Every cell whose ff group has clocked_on_also must have, in every corner's file, CK to Q delay and
transition tables at both clock edges, setup and hold of each data pin at both edges, and the
minimum high and low pulse widths of the clock, each table numeric and as large as its index.
"""

from __future__ import annotations

import re
from pathlib import Path

from .libread import Group, Library, LibertyReadError, read
from . import verilog

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def _tables(library: Library, timing: Group, names, what: str) -> list[str]:
    problems = []
    for name in names:
        table = timing.first(name)
        if table is None:
            problems.append(f"{what} has no {name} table")
            continue
        try:
            library.values(table)
        except LibertyReadError as error:
            problems.append(f"{what} has a garbled {name} table ({error})")
    return problems


def _timing(pin: Group, related: str, kind: str) -> list[Group]:
    return [t for t in pin.all("timing") if t.get("related_pin") == related and t.get("timing_type") == kind]


def cell_problems(library: Library, cell: Group) -> list[str]:
    """What a dual-edge cell lacks; an empty list when it has everything."""
    problems = []
    for ff in cell.all("ff"):
        clocks = [verilog.clock(ff.get("clocked_on", "")), verilog.clock(ff.get("clocked_on_also", ""))]
        if None in clocks:
            problems.append(f"ff {ff.name} has clocks {ff.get('clocked_on')!r} and {ff.get('clocked_on_also')!r}, "
                            "not a pin or its inverse each")
            continue
        states = {name for name in ff.args if name}
        data = set(re.findall(r"[A-Za-z_]\w*", ff.get("next_state", "")))
        outputs = [pin for pin in cell.all("pin") if pin.get("direction") == "output"
                   and states & set(re.findall(r"[A-Za-z_]\w*", pin.get("function", "")))]
        inputs = [cell.first("pin", name) for name in sorted(data)]
        if not outputs:
            problems.append(f"no output shows the state of ff {ff.name}")
        for name, pin in zip(sorted(data), inputs):
            if pin is None:
                problems.append(f"next_state of ff {ff.name} names {name}, which is not a pin")
        for clock, edge in clocks:
            for out in outputs:
                arcs = _timing(out, clock, f"{edge}_edge")
                what = f"{out.name} {edge}_edge arc from {clock}"
                if not arcs:
                    problems.append(f"{out.name} has no {edge}_edge arc from {clock}")
                for arc in arcs:
                    problems += _tables(library, arc, DELAY_TABLES, what)
            for pin in filter(None, inputs):
                for kind in ("setup", "hold"):
                    checks = _timing(pin, clock, f"{kind}_{edge}")
                    what = f"{pin.name} {kind}_{edge} to {clock}"
                    if not checks:
                        problems.append(f"{pin.name} has no {kind}_{edge} to {clock}")
                    for check in checks:
                        problems += _tables(library, check, CONSTRAINT_TABLES, what)
        for clock in dict.fromkeys(clock for clock, _ in clocks):
            pin = cell.first("pin", clock)
            widths = _timing(pin, clock, "min_pulse_width") if pin is not None else []
            if not widths:
                problems.append(f"{clock} has no min_pulse_width")
            for width in widths:
                for name, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    if width.first(name) is None:
                        problems.append(f"{clock} has no {level} pulse width ({name} of min_pulse_width)")
                    else:
                        problems += _tables(library, width, [name], f"{clock} min_pulse_width")
    return problems


def dual_edge_cells(library: Library) -> list[str]:
    return [cell.name for cell in library.cells() if any(ff.get("clocked_on_also") for ff in cell.all("ff"))]


def check(paths: list[Path]) -> tuple[list[str], list[str]]:
    """Problems as lines FILE: CELL: WHAT, and the dual-edge cells found; a file that cannot be read
    and a set of files with no dual-edge cell are problems too."""
    problems, libraries = [], {}
    if not paths:
        return ["no Liberty file given"], []
    for path in paths:
        try:
            libraries[path] = read(path)
        except LibertyReadError as error:
            problems.append(str(error))
    found = {path: dual_edge_cells(library) for path, library in libraries.items()}
    cells = list(dict.fromkeys(name for names in found.values() for name in names))
    if not cells and libraries:
        problems.append(f"no cell with clocked_on_also in {', '.join(str(p) for p in libraries)}")
    for path, library in libraries.items():
        for name in cells:
            cell = library.cell(name)
            if name not in found[path]:
                problems.append(f"{path}: {name}: " + ("no clocked_on_also here" if cell else "missing from this corner"))
                continue
            problems += [f"{path}: {name}: {line}" for line in cell_problems(library, cell)]
    return problems, cells
