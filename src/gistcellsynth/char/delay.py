"""Delays of an extracted cell in ngspice, each output loaded with four gcs_inv_1 inputs."""

from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import session
from .config import CharError

LOAD_CELL = "gcs_inv_1"
FANOUT = 4
EDGE_NS = 5.0
# the transient step, which with the stop time bounds the points of a run
STEP_NS = 0.1


class DelayError(RuntimeError):
    """A delay run that cannot give its figures, with the reason."""


@dataclass(frozen=True)
class Arc:
    """From the crossing of start at about at_ns to the next crossing of end."""

    name: str
    start: str
    at_ns: float
    end: str


def _ports(netlist: Path, cell: str) -> list[str]:
    try:
        return session.ports(netlist, cell)
    except CharError as error:
        raise DelayError(str(error)) from None


def _pwl(levels: list[tuple[float, int]], vdd: float) -> str:
    """Piecewise-linear source through each (time, level), with EDGE_NS ramps."""
    points = []
    level = levels[0][1]
    points.append((0.0, level))
    for time, new in levels[1:]:
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return "PWL(" + " ".join(f"{t:g}n {v * vdd:g}" for t, v in points) + ")"


def deck(cell: str, netlist: Path, load: Path, waves: dict[str, list[tuple[float, int]]],
         arcs: list[Arc], section: str, vdd: float, stop_ns: float, library: Path) -> str:
    ports = _ports(netlist, cell)
    supplies = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    inputs = set(waves)
    outputs = [p for p in ports if p not in supplies and p not in inputs]
    for arc in arcs:
        for pin in (arc.start, arc.end):
            if pin not in ports:
                raise DelayError(f"{cell} has no pin {pin}")
    lines = [
        f"* delays of {cell}, section {section}, {vdd:g} V",
        ".option scale=1e-6",
        f'.lib "{library}" {section}',
        f".include {netlist}",
    ]
    if load != netlist:
        lines.append(f".include {load}")
    lines += [f".temp {kit.TEMPERATURE:g}", f"Vdd vdd 0 {vdd:g}"]
    lines.append(f"Xdut {' '.join(supplies.get(p, p) for p in ports)} {cell}")
    for pin, levels in sorted(waves.items()):
        lines.append(f"V{pin} {pin} 0 {_pwl(levels, vdd)}")
    for out in outputs:
        for k in range(FANOUT):
            lines.append(f"Xload_{out}_{k} {out} 0 0 vdd vdd load_{out}_{k} {LOAD_CELL}")
    lines.append(f".tran {STEP_NS:g}n {stop_ns:g}n 0 {STEP_NS:g}n")
    half = vdd / 2
    for arc in arcs:
        start = max(arc.at_ns - 1.0, 0.0)
        lines.append(f".meas tran {arc.name} trig v({arc.start}) val={half:g} td={start:g}n cross=1 "
                     f"targ v({arc.end}) val={half:g} td={start:g}n cross=1")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text: str, arcs: list[Arc]) -> dict[str, float]:
    found = {}
    for arc in arcs:
        match = re.search(rf"^\s*{re.escape(arc.name.lower())}\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise DelayError(f"{arc.name}: ngspice printed no result")
        try:
            value = float(match.group(1))
        except ValueError:
            raise DelayError(f"{arc.name}: ngspice printed {match.group(1)!r}") from None
        if not value > 0:
            raise DelayError(f"{arc.name}: delay {value!r} s is not positive")
        found[arc.name] = value
    return found


def measure(cell: str, netlist: Path, load: Path, waves, arcs: list[Arc], section: str = "ss",
            vdd: float = 0.5, stop_ns: float = 4000.0) -> dict[str, float]:
    """Each arc's delay in seconds."""
    section = kit.check_section(section)
    for path in (netlist, load):
        if not Path(path).is_file():
            raise DelayError(f"{path}: no such netlist")
    binary = shutil.which("ngspice")
    if binary is None:
        raise DelayError("ngspice not found on PATH")
    text = deck(cell, Path(netlist).resolve(), Path(load).resolve(), waves, arcs, section, vdd, stop_ns,
                kit.library())
    with tempfile.TemporaryDirectory(prefix=f"delay-{cell}-") as run:
        returncode, output = kit.ngspice(binary, Path(run), "delay", text)
    if returncode != 0:
        raise DelayError(f"{cell}: ngspice exited {returncode}: {' | '.join(output.strip().splitlines()[-3:])}")
    return parse(output, arcs)


def stimulus(name: str, entry: dict, period_ns: float = 2000.0):
    """Waves and arcs for a one-input cell or a flop, from its library entry.

    A flop's data inputs all take one wave, and each output gets its own arcs. A flop that
    also captures at the falling edge (clocked_on_also) is measured at both edges.
    """
    inputs, outputs = list(entry.get("inputs", [])), list(entry.get("outputs", []))
    if not outputs:
        raise DelayError(f"{name}: no outputs to measure")
    if "clocked_on" in entry:
        clock = entry["clocked_on"]
        data = [pin for pin in inputs if pin != clock]
        if not data:
            raise DelayError(f"{name}: a flop needs a data input")
        p = period_ns
        if "clocked_on_also" in entry:
            # captures: 0 at 1p (rise) and 2p (fall), 1 at 3p (rise), 0 at 4p (fall), 0 at
            # 5p (rise), 1 at 6p (fall), 0 at 7p (rise): Q moves at both edges, both ways
            clock_wave = [(0, 0)] + [(k * p, k % 2) for k in range(1, 8)]
            data_wave = [(0, 0), (2.5 * p, 1), (3.5 * p, 0), (5.5 * p, 1), (6.5 * p, 0)]
            edges = [("ck_rise_q_rise", 3), ("ck_fall_q_fall", 4), ("ck_fall_q_rise", 6), ("ck_rise_q_fall", 7)]
            stop = 8 * p
        else:
            # D low through a first rising edge, then high through a second, then low through a third
            clock_wave = [(0, 0), (p, 1), (2 * p, 0), (3 * p, 1), (4 * p, 0), (5 * p, 1)]
            data_wave = [(0, 0), (2.5 * p, 1), (4.5 * p, 0)]
            edges = [("ck_q_rise", 3), ("ck_q_fall", 5)]
            stop = 6 * p
        waves = {clock: clock_wave}
        waves.update({pin: list(data_wave) for pin in data})
        arcs = [Arc(arc if len(outputs) == 1 else f"{arc}_{out.lower()}", clock, k * p, out)
                for out in outputs for arc, k in edges]
        return waves, arcs, stop
    if len(outputs) != 1:
        raise DelayError(f"{name}: combinational delays are measured for cells with one output, not {len(outputs)}")
    if len(inputs) != 1:
        raise DelayError(f"{name}: combinational delays are measured for one-input cells only")
    pin = inputs[0]
    out = outputs[0]
    waves = {pin: [(0, 0), (period_ns, 1), (2 * period_ns, 0)]}
    return waves, [Arc(f"{pin.lower()}_rise", pin, period_ns, out),
                   Arc(f"{pin.lower()}_fall", pin, 2 * period_ns, out)], 3 * period_ns
