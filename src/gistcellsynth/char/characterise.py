"""Tables of delay, transition, energy, pin capacitance and leakage for extracted cells, run as a
pool of single-threaded ngspice sessions."""

from __future__ import annotations

import hashlib
import itertools
import json
import os
import queue
import re
import resource
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import constraints, program, session
from .config import CharError, Corner, Grid, Setup, read_tables


def _say(line: str) -> None:
    print(line, flush=True)


UNITS = {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "nW", "voltage": "V", "temperature": "C"}
THRESHOLDS = {"delay_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80, "input_waveform": "straight ramp"}


@dataclass
class Job:
    cell: str
    corner: Corner
    grid: Grid
    kind: str                   # arcs or pins
    logic: program.Logic
    steps: list
    points: list
    netlist: Path
    leak_start: int = 0
    widths: list | None = None      # a flop's points of the pulse-width tables

    @property
    def name(self) -> str:
        return f"{self.cell}-{self.corner.name}-{self.kind}"

    @property
    def weight(self) -> float:
        if self.kind == "flop":
            # about six runs of every search at each point, against one step per point for the tables
            return 24 * sum(len(points) * len(constraints.searches(self.logic, kind))
                            for kind, points in (("constraints", self.points), ("widths", self.widths)))
        return sum(point.steps for point in self.points)


def constraint_slews(grid: Grid) -> list[float]:
    """The index of the constraint and pulse-width tables: the first, centre and last slew."""
    return [grid.slews_ns[0], grid.slews_ns[len(grid.slews_ns) // 2], grid.slews_ns[-1]]


def constraint_jobs(cell: str, logic: program.Logic, corner: Corner, grid: Grid, netlist: Path) -> list[Job]:
    slews = constraint_slews(grid)
    load = grid.centre[1]
    points = [constraints.Point(data, clock, load) for data, clock in itertools.product(slews, slews)]
    widths = [constraints.Point(grid.centre[0], clock, load) for clock in slews]
    return [Job(cell, corner, grid, "flop", logic, [], points, netlist, widths=widths)]


def bench_point(grid: Grid) -> constraints.Point:
    """Where our own bench checks a dual-edge flop: the centre of the constraint tables."""
    slews = constraint_slews(grid)
    return constraints.Point(slews[1], slews[1], grid.centre[1])


def jobs_for(cell: str, logic: program.Logic, corner: Corner, grid: Grid, netlist: Path) -> list[Job]:
    arcs = program.arcs(logic)
    points = [session.Point(slew, load, len(arcs)) for slew, load in itertools.product(grid.slews_ns, grid.loads_pf)]
    steps, leak_start = program.pins_and_leakage(logic)
    centre_load = grid.centre[1]
    pin_points = [session.Point(slew, centre_load, leak_start) for slew in grid.slews_ns]
    pin_points.append(session.Point(grid.centre[0], centre_load, len(steps), leakage_only=True))
    return [Job(cell, corner, grid, "arcs", logic, arcs, points, netlist),
            Job(cell, corner, grid, "pins", logic, steps, pin_points, netlist, leak_start)]


# pool

def run_jobs(jobs: list[Job], setup: Setup, runs: Path, workers: int, done, binary: str = "ngspice",
             say=_say) -> None:
    """Run every job, longest first, with one folder per worker; done(job, measured, seconds) takes
    each result as it comes."""
    found = shutil.which(binary)
    if found is None:
        raise CharError(f"{binary} is not on PATH")
    folders: queue.Queue = queue.Queue()
    for index in range(workers):
        folders.put(runs / f"worker{index}")

    def work(job: Job):
        folder = folders.get()
        try:
            start = time.perf_counter()
            if job.kind == "flop":
                dual = job.logic.clock_also is not None
                measured = constraints.run_flop(
                    job.cell, job.netlist, job.corner, setup.options, job.logic, job.points, job.widths, job.grid,
                    folder, found, tables_of=lambda *part: constraint_tables(job, part)["constraints"],
                    bench_point=bench_point(job.grid) if dual else None)
            else:
                timing = session.Timing(job.grid.settle_ns, job.grid.hold_ns)
                measured = session.run(job.cell, job.netlist, job.corner, setup.options, job.steps, job.points,
                                       timing, folder, job.name, found)
            return measured, time.perf_counter() - start
        finally:
            folders.put(folder)

    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, job): job for job in sorted(jobs, key=lambda job: -job.weight)}
        for future in as_completed(futures):
            job = futures[future]
            try:
                measured, seconds = future.result()
                done(job, measured, seconds)
            except CharError as error:
                failures.append(str(error))
                say(f"{job.cell} {job.corner.name} {job.kind}: FAILED: {error}")
    if failures:
        raise CharError(f"{len(failures)} of {len(jobs)} sessions failed; the first: {failures[0]}")


def _progress(job: Job, part: dict, seconds: float) -> list[str]:
    lead = f"{job.cell} {job.corner.name}"
    if job.kind == "flop":
        lines = [f"{lead} {table['timing_type']} {table['pin']} to {table['related_pin']}: 3 x 3 points, "
                 f"{table['rise_constraint_ns'][1][1]:.4g} / {table['fall_constraint_ns'][1][1]:.4g} ns at the centre"
                 for table in part["constraints"]]
        width = part["min_pulse_width"]
        lines.append(f"{lead} least CK pulse, high / low: {width['high_ns'][1]:.4g} / {width['low_ns'][1]:.4g} ns at "
                     f"the centre slew")
        if "dual_edge_bench" in part:
            cases = part["dual_edge_bench"]["cases"]
            lines.append(f"{lead} dual-edge bench: {sum(c['captures'] and c['disturbed'] for c in cases)} of "
                         f"{len(cases)} searches capture at their value and are disturbed 30% short of it")
        return lines
    if job.kind == "pins":
        return [f"{lead} pins {', '.join(part['pins'])} and {len(part['leakage'])} leakage states: "
                f"{len(job.grid.slews_ns)} slews, {seconds:.1f} s"]
    lines = []
    middle = job.grid.slews_ns.index(job.grid.centre[0]), job.grid.loads_pf.index(job.grid.centre[1])
    for arc in part["arcs"]:
        for edge in ("rise", "fall"):
            if f"cell_{edge}_ns" not in arc:
                continue
            centre = arc[f"cell_{edge}_ns"][middle[0]][middle[1]]
            lines.append(f"{lead} {arc['related_pin']} to {arc['pin']} {edge} ({arc['timing_type']}): "
                         f"{len(job.points)} points, {centre:.4g} ns at the centre, {seconds:.1f} s")
    return lines


# tables

def slowest(tables: dict[str, list[list[float]]]) -> tuple[list[list[float]], list[list[str]]]:
    """The greatest value at each point over the side states, and which side gave it."""
    if not tables:
        raise CharError("no side state to pick from")
    labels = list(tables)
    first = tables[labels[0]]
    values = [[None] * len(row) for row in first]
    which = [[None] * len(row) for row in first]
    for label in labels:
        table = tables[label]
        if len(table) != len(first) or any(len(a) != len(b) for a, b in zip(table, first)):
            raise CharError(f"side state {label!r} has a table of another shape")
        for i, row in enumerate(table):
            for j, value in enumerate(row):
                if values[i][j] is None or value > values[i][j]:
                    values[i][j], which[i][j] = value, label
    return values, which


def largest(values: dict[str, float]) -> tuple[str, float]:
    """The key with the greatest value; the first such key on a tie."""
    if not values:
        raise CharError("nothing to pick the largest from")
    best = None
    for key, value in values.items():
        if best is None or value > values[best]:
            best = key
    return best, values[best]


def _measured_steps(job: Job, point_index: int) -> list:
    point = job.points[point_index]
    return [step for step in job.steps[:point.steps] if point.measures(step)]


def _side(step, logic: program.Logic) -> str:
    parts = [f"{pin}={level}" for pin, level in step.levels.items() if pin != step.pin]
    parts += [f"{name}={value}" for name, value in step.state.items()]
    return ", ".join(parts)


def arc_tables(job: Job, measured: list) -> list[dict]:
    logic, grid = job.logic, job.grid
    rows, columns = len(grid.slews_ns), len(grid.loads_pf)
    # (related, timing type, output) -> output edge -> side -> figure -> table
    found: dict = {}
    for index, point_measured in enumerate(measured):
        i, j = divmod(index, columns)
        steps = _measured_steps(job, index)
        if len(steps) != len(point_measured):
            raise CharError(f"{job.name}: {len(point_measured)} measured steps at point {index}, expected {len(steps)}")
        for step, figures in zip(steps, point_measured):
            if logic.clock is None:
                timing = "combinational"
            else:
                timing = "rising_edge" if step.edge == "rise" else "falling_edge"
            for event in step.events:
                key = (step.pin, timing, event.output)
                if logic.clock is None:
                    sense = "positive_unate" if event.edge == step.edge else "negative_unate"
                    key = key + (sense,)
                sides = found.setdefault(key, {}).setdefault(event.edge, {})
                tables = sides.setdefault(event.side, {name: [[None] * columns for _ in range(rows)]
                                                       for name in ("delay", "transition", "energy")})
                if tables["delay"][i][j] is not None:
                    continue
                tables["delay"][i][j] = figures.delay_ns[event.output]
                tables["transition"][i][j] = figures.transition_ns[event.output]
                tables["energy"][i][j] = figures.energy_pj
    arcs = []
    for key, edges in found.items():
        arc = {"related_pin": key[0], "timing_type": key[1], "pin": key[2]}
        if len(key) > 3:
            arc["timing_sense"] = key[3]
        for edge, sides in edges.items():
            for side, tables in sides.items():
                if any(value is None for table in tables.values() for row in table for value in row):
                    raise CharError(f"{job.name}: {key[0]} to {key[2]} {edge} ({side or 'no side state'}) "
                                    f"was not measured at every point")
            delays, which = slowest({side: tables["delay"] for side, tables in sides.items()})
            transitions, _ = slowest({side: tables["transition"] for side, tables in sides.items()})
            # energy is the arc's own: from a side state where the other outputs hold
            holding = {side: tables["energy"] for side, tables in sides.items()
                       if all("holds" in part for part in side.split(", ")) or not side}
            energies, _ = slowest(holding or {side: tables["energy"] for side, tables in sides.items()})
            arc[f"cell_{edge}_ns"] = delays
            arc[f"{edge}_transition_ns"] = transitions
            arc[f"{edge}_energy_pj"] = energies
            if len(sides) > 1:
                arc[f"{edge}_slowest_side"] = which
                arc[f"{edge}_side_states"] = {side: {"cell_ns": t["delay"], "transition_ns": t["transition"],
                                                     "energy_pj": t["energy"]} for side, t in sides.items()}
        arcs.append(arc)
    return arcs


def pin_tables(job: Job, measured: list) -> tuple[dict, list]:
    logic, grid = job.logic, job.grid
    centre = grid.slews_ns.index(grid.centre[0])
    found: dict = {}
    leakage = []
    for index, point_measured in enumerate(measured):
        steps = _measured_steps(job, index)
        if len(steps) != len(point_measured):
            raise CharError(f"{job.name}: {len(point_measured)} measured steps at slew {index}, expected {len(steps)}")
        for step, figures in zip(steps, point_measured):
            if step.kind == "leak":
                state = {**step.levels, **step.state}
                leakage.append({"state": state, "leakage_nw": figures.leakage_nw})
                continue
            side = found.setdefault(step.pin, {}).setdefault(_side(step, logic), {})
            edge = step.edge
            side.setdefault(f"{edge}_capacitance_pf", [None] * len(grid.slews_ns))[index] = figures.capacitance_pf
            if logic.clock is not None:
                side.setdefault(f"{edge}_energy_pj", [None] * len(grid.slews_ns))[index] = figures.energy_pj
    pins = {}
    for pin, sides in found.items():
        for label, figures in sides.items():
            for name, values in figures.items():
                if any(value is None for value in values):
                    raise CharError(f"{job.name}: {pin} {name} ({label}) was not measured at every slew")
        entry = {}
        for edge in ("rise", "fall"):
            side, value = largest({label: f[f"{edge}_capacitance_pf"][centre] for label, f in sides.items()})
            entry[f"{edge}_capacitance_pf"] = value
            entry[f"{edge}_capacitance_side"] = side
        entry["capacitance_pf"] = (entry["rise_capacitance_pf"] + entry["fall_capacitance_pf"]) / 2
        if logic.clock is not None:
            side, _ = largest({label: f["rise_energy_pj"][centre] + f["fall_energy_pj"][centre]
                               for label, f in sides.items()})
            entry["energy_side"] = side
            entry["rise_energy_pj"] = sides[side]["rise_energy_pj"]
            entry["fall_energy_pj"] = sides[side]["fall_energy_pj"]
        entry["side_states"] = sides
        pins[pin] = entry
    if not leakage:
        raise CharError(f"{job.name}: no leakage state was measured")
    return pins, leakage


def constraint_tables(job: Job, measured) -> dict:
    found, results = measured
    slews = constraint_slews(job.grid)
    size = len(slews)
    if len(results) != size * size:
        raise CharError(f"{job.name}: {len(results)} points, expected {size * size}")
    tables: dict = {}
    for k, search in enumerate(found):
        timing = f"{search.kind}_{'rising' if search.edge == 'rise' else 'falling'}"
        table = tables.setdefault((timing, search.pin), {
            "timing_type": timing, "related_pin": job.logic.clock, "pin": search.pin})
        for name, pick in (("constraint_ns", lambda r: r.value_ns), ("resolution_ns", lambda r: r.value_ns - r.failing_ns),
                           ("reference_ns", lambda r: r.reference_ns), ("widened", lambda r: r.widened)):
            table[f"{search.data}_{name}"] = [[pick(results[i * size + j][k]) for j in range(size)]
                                              for i in range(size)]
    return {"constraints": list(tables.values())}


def widest(values: dict[str, float]) -> tuple[str, float]:
    """The stored value whose pulse must be widest; the first on a tie."""
    return largest(values)


def width_tables(job: Job, measured) -> dict:
    found, results = measured
    data_slews = {point.data_slew_ns for point in job.widths}
    if len(data_slews) != 1:
        raise CharError(f"{job.name}: the width searches ran at data slews {sorted(data_slews)}, not one")
    entry = {"index_clock_slew_ns": [point.clock_slew_ns for point in job.widths], "data_slew_ns": data_slews.pop()}
    for k, search in enumerate(found):
        stored = "1" if search.data == "rise" else "0"
        entry[f"{search.kind}_storing_{stored}_ns"] = [row[k].value_ns for row in results]
        entry[f"{search.kind}_storing_{stored}_resolution_ns"] = [row[k].value_ns - row[k].failing_ns for row in results]
        entry[f"{search.kind}_storing_{stored}_reference_ns"] = [row[k].reference_ns for row in results]
        entry[f"{search.kind}_storing_{stored}_widened"] = [row[k].widened for row in results]
    for level in ("high", "low"):
        picks = [widest({stored: entry[f"{level}_storing_{stored}_ns"][i] for stored in ("1", "0")})
                 for i in range(len(results))]
        entry[f"{level}_ns"] = [value for _, value in picks]
        entry[f"{level}_storing"] = [stored for stored, _ in picks]
    return {"min_pulse_width": entry}


def covers(grid: Grid, arcs: list[dict], where: str) -> None:
    """Every output transition of the tables lies within the slew index."""
    low, high = grid.slews_ns[0], grid.slews_ns[-1]
    for arc in arcs:
        for edge in ("rise", "fall"):
            for i, row in enumerate(arc.get(f"{edge}_transition_ns", [])):
                for j, value in enumerate(row):
                    if not low <= value <= high:
                        raise CharError(
                            f"{where}: {arc['related_pin']} to {arc['pin']} {edge} transition {value:.4g} ns at "
                            f"slew {grid.slews_ns[i]:g} ns and load {grid.loads_pf[j]:g} pF lies outside the "
                            f"slew index {low:g} to {high:g} ns; widen the grid")


def document(cell: str, logic: program.Logic, corner: Corner, grid: Grid, options: str, netlist: Path, arcs: list,
             pins: dict, leakage: list, command: str) -> dict:
    index, worst = largest({str(k): entry["leakage_nw"] for k, entry in enumerate(leakage)})
    return {
        "generator": f"Generated by gistcellsynth ({command}); do not edit.",
        "cell": cell,
        "clocked_on": logic.clock,
        "clocked_on_also": logic.clock_also,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": netlist.as_posix(),
        "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
        "options": options,
        "units": UNITS,
        "thresholds": THRESHOLDS,
        "index_1_slew_ns": list(grid.slews_ns),
        "index_2_load_pf": list(grid.loads_pf),
        "arcs": arcs,
        "pins": pins,
        "leakage": leakage,
        "cell_leakage_nw": worst,
        "cell_leakage_state": leakage[int(index)]["state"],
    }


def characterise(cells: list[str], entries: dict, setup: Setup, corners: list[str] | None, extracted: Path,
                 out: Path, workers: int | None = None, binary: str = "ngspice", command: str = "gcs char",
                 say=_say, part: str = "tables") -> list[Path]:
    """Characterise each cell at each corner and write out/CORNER/CELL.json: the tables, or the
    constraints and pulse widths of the flops, which go into the tables' files."""
    if part not in ("tables", "constraints", "all"):
        raise CharError(f"unknown part {part!r}: tables, constraints or all")
    tables = part in ("tables", "all")
    constraint_part = part in ("constraints", "all")
    chosen = [setup.corner(name) for name in corners] if corners else list(setup.corners)
    jobs = []
    logics = {}
    for cell in cells:
        entry = entries.get(cell)
        if entry is None:
            raise CharError(f"no cell-list entry for {cell}")
        logic = logics[cell] = program.Logic(cell, entry)
        netlist = extracted / f"{cell}.spice"
        if not netlist.is_file():
            raise CharError(f"{netlist}: no extracted netlist; run signoff extract first")
        session.ports(netlist, cell)
        for corner in chosen:
            if tables:
                jobs += jobs_for(cell, logic, corner, setup.grids[corner.name], netlist)
            if constraint_part and logic.clock is not None:
                jobs += constraint_jobs(cell, logic, corner, setup.grids[corner.name], netlist)
    # the cores this process may use, as nproc counts them under taskset
    workers = workers or len(os.sched_getaffinity(0)) or 1
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    say(f"gcs char: {len(cells)} cells at {len(chosen)} corners, {len(jobs)} ngspice sessions on {workers} workers")
    parts = {}
    costs = []

    def done(job: Job, measured, seconds: float) -> None:
        if job.kind == "arcs":
            part = {"arcs": arc_tables(job, measured)}
        elif job.kind == "pins":
            pins, leakage = pin_tables(job, measured)
            part = {"pins": pins, "leakage": leakage}
        elif job.kind == "flop":
            part = {**constraint_tables(job, measured.constraints), **width_tables(job, measured.widths)}
            if measured.bench is not None:
                point = bench_point(job.grid)
                part["dual_edge_bench"] = {"data_slew_ns": point.data_slew_ns, "clock_slew_ns": point.clock_slew_ns,
                                           "load_pf": point.load_pf, "short": constraints.SHORT,
                                           "cases": measured.bench}
            costs.append({"session": job.name, "cell": job.cell, "corner": job.corner.name,
                          "points": len(job.points) + len(job.widths),
                          "searches": len(measured.constraints[0]) + len(measured.widths[0]),
                          "transients": measured.usage.transients, "cpu_s": round(measured.usage.cpu_s, 1),
                          "wall_s": round(seconds, 1)})
            say(f"{job.cell} {job.corner.name}: {measured.usage.transients} transients, "
                f"{measured.usage.cpu_s:.1f} s of ngspice CPU, {seconds:.1f} s")
        else:
            raise CharError(f"{job.name}: no tables for a job of kind {job.kind}")
        parts[job.name] = part
        for line in _progress(job, part, seconds):
            say(line)

    run_jobs(jobs, setup, out / "runs", workers, done, binary, say)
    written = []
    for cell in cells:
        for corner in chosen:
            grid = setup.grids[corner.name]
            path = out / corner.name / f"{cell}.json"
            netlist = extracted / f"{cell}.spice"
            if tables:
                arcs_part = parts[f"{cell}-{corner.name}-arcs"]
                pins_part = parts[f"{cell}-{corner.name}-pins"]
                covers(grid, arcs_part["arcs"], f"{cell} {corner.name}")
                doc = document(cell, logics[cell], corner, grid, setup.options, netlist, arcs_part["arcs"],
                               pins_part["pins"], pins_part["leakage"], command)
            else:
                doc = _tables_of(path, netlist)
                if logics[cell].clock is None:
                    continue
            if constraint_part and logics[cell].clock is not None:
                doc.update(parts[f"{cell}-{corner.name}-flop"])
                doc["index_constraint_slew_ns"] = constraint_slews(grid)
                doc["push_out"] = constraints.PUSH_OUT
                doc["constraints_generator"] = f"Generated by gistcellsynth ({command}); do not edit."
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(doc, indent=1) + "\n")
            written.append(path)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.perf_counter() - start
    seconds = cpu.ru_utime + cpu.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime
    record = {"generator": f"Generated by gistcellsynth ({command}); do not edit.", "command": command,
              "cells": cells, "corners": [corner.name for corner in chosen], "workers": workers,
              "sessions": len(jobs), "wall_s": round(wall, 1), "ngspice_cpu_s": round(seconds, 1)}
    if costs:
        record["searches"] = sorted(costs, key=lambda cost: cost["session"])
    (out / ("run.json" if tables else "run-constraints.json")).write_text(json.dumps(record, indent=1) + "\n")
    say(f"gcs char: {len(written)} files in {out}, {wall:.0f} s wall, {seconds:.0f} s of ngspice CPU")
    return written


def _tables_of(path: Path, netlist: Path) -> dict:
    """The tables' file of a cell, which the constraints join; it must come from the same netlist."""
    doc = read_tables(path, "characterise the tables first (gcs char)")
    if doc.get("netlist_sha256") != hashlib.sha256(netlist.read_bytes()).hexdigest():
        raise CharError(f"{path} was measured on another {netlist}; characterise the tables again")
    return doc


def renamed(entry: dict, names: dict[str, str]) -> dict:
    """A cell-list entry with its pins renamed, for a kit cell characterised like one of ours."""
    pattern = re.compile(r"[A-Za-z_]\w*")

    def swap(value):
        if isinstance(value, str):
            return pattern.sub(lambda match: names.get(match.group(0), match.group(0)), value)
        if isinstance(value, list):
            return [swap(item) for item in value]
        if isinstance(value, dict):
            return {key: swap(item) for key, item in value.items()}
        return value

    for old in names:
        if old not in entry.get("inputs", []) + entry.get("outputs", []):
            raise CharError(f"cannot rename {old}: the cell has no such pin")
    return {key: swap(value) for key, value in entry.items() if key != "hd"}
