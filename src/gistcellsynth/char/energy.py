"""Energy per cycle, slowest delay and leakage of one cell at tt 0.5 V, for the channel-length study."""

from __future__ import annotations

import math
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..netlist import NetlistError, logical_lines
from . import program, session
from .config import CharError, option_value

SECTION = "tt"
VDD = 0.5
FREQUENCIES_HZ = (1e3, 1e4, 1e5)
DELAY_HZ = 1e4
LEAKAGE_HZ = 1e3
RATIO_PERIOD_S = 40e-6
RAMP_S = 0.1e-6
FANOUT = 4
LOAD_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
CELL_SUPPLIES = {"VPWR": "vcell", "VPB": "vcell", "VGND": "0", "VNB": "0"}
LOAD_SUPPLIES = {"VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0"}

# The first cycle holds the operating point and the second takes the first edge from it; the
# last two, one of each output direction, are measured.
CYCLES = 4
FIRST_MEASURED = 2
# time points: the largest step is this share of the period, the first this share of a ramp
STEPS_PER_CYCLE = 200
STEPS_PER_RAMP = 20

# an output must be past these shares of the supply at the end of each cycle
LOW, HIGH = 0.1, 0.9

_VALUE = re.compile(r"^\s*(gcs_\w+)\s*=\s*(\S+)", re.M)
_TROUBLE = re.compile(r"error|failed|too small|singular|aborted|interrupted|no such vector", re.I)
MARKER = "gcs-energy-values"
_MARKER = re.compile(rf"^{MARKER}\s*$", re.M)


class EnergyError(RuntimeError):
    """A bench that cannot give its figures, with the reason."""


# stimulus

@dataclass(frozen=True)
class Check:
    name: str
    at: float
    output: str
    level: int


@dataclass(frozen=True)
class Move:
    name: str
    at: float
    pin: str
    pin_edge: str
    output: str
    edge: str


@dataclass(frozen=True)
class Hold:
    name: str
    state: str
    start: float
    end: float

    @property
    def halves(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """The two quarters that make up the hold's last half."""
        quarter = (self.end - self.start) / 4
        return (self.end - 2 * quarter, self.end - quarter), (self.end - quarter, self.end)


@dataclass(frozen=True)
class Plan:
    period: float
    initial: dict
    events: tuple               # (time, pin, level), in time order
    checks: tuple
    moves: tuple
    holds: tuple

    @property
    def window(self) -> tuple[float, float]:
        return FIRST_MEASURED * self.period, CYCLES * self.period

    @property
    def stop(self) -> float:
        # a little past the last cycle, so that its end can be read
        return (CYCLES + 0.01) * self.period


def logic_of(cell: str, entry: dict) -> program.Logic:
    try:
        logic = program.Logic(cell, entry)
    except CharError as error:
        raise EnergyError(str(error)) from None
    if logic.clock is None and len(logic.inputs) != 1:
        raise EnergyError(f"{cell}: the energy bench takes flops and one-input gates, not {len(logic.inputs)} inputs")
    return logic


def plan(cell: str, entry: dict, period: float) -> Plan:
    """The input events of CYCLES periods and what the cell must do in them.

    A flop starts with CK high, and each later cycle opens with a rising CK edge; CK falls at half
    the period, and every data input toggles at three quarters, so Q toggles at each rising edge.
    A gate's input moves at the start of each cycle from the second on.
    """
    logic = logic_of(cell, entry)
    if not RAMP_S < period / 8:
        raise EnergyError(f"{cell}: a period of {period:g} s is too short for {RAMP_S:g} s ramps")
    if logic.clock is not None:
        initial = {pin: 0 for pin in logic.inputs} | {logic.clock: 1}
        events = []
        for k in range(CYCLES):
            if k:
                events.append((k * period, logic.clock, 1))
            events.append(((k + 0.5) * period, logic.clock, 0))
            events += [((k + 0.75) * period, pin, (k + 1) % 2) for pin in logic.data]
    else:
        initial = {logic.inputs[0]: 0}
        events = [(k * period, logic.inputs[0], k % 2) for k in range(1, CYCLES)]

    # levels, stored state and outputs after each event
    levels, state = dict(initial), {name: None for name in logic.next_state}
    after = [(dict(levels), dict(state), logic.outputs_of(levels, state))]
    for _, pin, level in events:
        before = dict(levels)
        levels[pin] = level
        state = logic.after(before, levels, state)
        after.append((dict(levels), dict(state), logic.outputs_of(levels, state)))

    checks = []
    for k in range(CYCLES):
        at = (k + 1) * period
        outputs = after[sum(1 for time, _, _ in events if time < at)][2]
        checks += [Check(f"gcs_c{k}_{out.lower()}", at, out, level)
                   for out, level in outputs.items() if level is not None]

    moves, spans = [], {}
    first = FIRST_MEASURED * period
    for index, (time, pin, level) in enumerate(events):
        if time < first * (1 - 1e-9):
            continue
        old, (levels, state, outputs) = after[index][2], after[index + 1]
        for out in logic.outputs:
            if None not in (old[out], outputs[out]) and old[out] != outputs[out]:
                moves.append(Move(f"gcs_d{index}_{out.lower()}", time, pin, "rise" if level else "fall", out,
                                  "rise" if outputs[out] else "fall"))
        # a flop's state counts only while its data equals what it holds
        held = all(state[name] is not None and logic.evaluate(code, levels, state) == state[name]
                   for name, code in logic.updates.items())
        end = events[index + 1][0] if index + 1 < len(events) else CYCLES * period
        if held and None not in outputs.values() and end - time > 2 * RAMP_S:
            shown = {logic.clock: levels[logic.clock]} | outputs if logic.clock else levels
            label = " ".join(f"{name}={value}" for name, value in shown.items())
            if label not in spans or end - time - RAMP_S > spans[label][1] - spans[label][0]:
                spans[label] = (time + RAMP_S, end)
    holds = tuple(Hold(f"gcs_l{number}", label, start, end)
                  for number, (label, (start, end)) in enumerate(sorted(spans.items())))
    return Plan(period, initial, tuple(events), tuple(checks), tuple(moves), holds)


def pwl(pin: str, plan: Plan) -> str:
    level = plan.initial[pin]
    points = [(0.0, level)]
    for time, moved, new in plan.events:
        if moved == pin and new != level:
            points += [(time, level), (time + RAMP_S, new)]
            level = new
    return "PWL(" + " ".join(f"{time:.12g} {value * VDD:g}" for time, value in points) + ")"


# deck

def _ports(netlist: Path, cell: str) -> list[str]:
    try:
        return session.ports(netlist, cell)
    except CharError as error:
        raise EnergyError(str(error)) from None


def deck(cell: str, netlist: Path, load: Path, load_cell: str, options: str, plan: Plan, logic: program.Logic,
         title: str, leakage: bool = True, models: list[str] | None = None) -> str:
    cell_ports = _ports(netlist, cell)
    for pin in logic.inputs + logic.outputs:
        if pin not in cell_ports:
            raise EnergyError(f"{netlist}: {cell} has no port {pin}")
    unknown = [p for p in cell_ports if p not in CELL_SUPPLIES and p not in logic.inputs + logic.outputs]
    if unknown:
        raise EnergyError(f"{netlist}: {cell} port {unknown[0]} is neither a supply nor a listed pin")
    load_ports = _ports(load, load_cell)
    if sorted(load_ports) != sorted(LOAD_PORTS):
        raise EnergyError(f"{load}: {load_cell} has ports {' '.join(load_ports)}, not {' '.join(LOAD_PORTS)}")
    if models is None:
        try:
            models = kit.section_lines(SECTION)
        except kit.KitError as error:
            raise EnergyError(str(error)) from None

    # no scale option here: the section's models_global.spice sets it to 1 um
    lines = [f"* {title}", f".option {options}", *models, f".temp {kit.TEMPERATURE:g}",
             f".include {netlist.resolve()}"]
    if load.resolve() != netlist.resolve():
        lines.append(f".include {load.resolve()}")
    lines += [f"Vcell vcell 0 {VDD:g}", f"Vload vload 0 {VDD:g}",
              f"Xdut {' '.join(CELL_SUPPLIES.get(p, p) for p in cell_ports)} {cell}"]
    lines += [f"V{pin} {pin} 0 {pwl(pin, plan)}" for pin in logic.inputs]
    for out in logic.outputs:
        for k in range(FANOUT):
            nets = LOAD_SUPPLIES | {"A": out, "Y": f"load_{out}_{k}"}
            lines.append(f"Xload_{out}_{k} {' '.join(nets[p] for p in load_ports)} {load_cell}")

    lines += [".control", "set num_threads=1",
              f"tran {RAMP_S / STEPS_PER_RAMP:.6g} {plan.stop:.12g} 0 {plan.period / STEPS_PER_CYCLE:.6g}"]
    names = [check.name for check in plan.checks]
    lines += [f"meas tran {check.name} find v({check.output}) at={check.at:.12g}" for check in plan.checks]
    start, end = plan.window
    lines.append(f"meas tran gcs_charge integ i(vcell) from={start:.12g} to={end:.12g}")
    names.append("gcs_charge")
    half = VDD / 2
    for move in plan.moves:
        lines.append(f"meas tran {move.name} trig v({move.pin}) val={half:g} {move.pin_edge}=1 td={move.at:.12g} "
                     f"targ v({move.output}) val={half:g} {move.edge}=1 td={move.at:.12g}")
        names.append(move.name)
    if leakage:
        for hold in plan.holds:
            for part, (begin, finish) in zip(("early", "late"), hold.halves):
                lines.append(f"meas tran {hold.name}_{part} avg i(vcell) from={begin:.12g} to={finish:.12g}")
                names.append(f"{hold.name}_{part}")
    lines.append(f"echo {MARKER}")
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# reading

@dataclass
class Run:
    """One batch run at one clock frequency, in fJ, ns and pW.

    energy_fj is None where the cell did not follow, and failure says why."""

    cell: str
    frequency_hz: float
    energy_fj: float | None
    failure: str | None
    delays_ns: dict             # output: {rise: ns, fall: ns}, the slowest of each
    leakage_pw: dict            # state: pW
    cpu_s: float = 0.0


def values(text: str) -> dict[str, float]:
    marks = list(_MARKER.finditer(text))
    if not marks:
        raise EnergyError(f"ngspice stopped before its measurements: {session.trouble(text, None, _TROUBLE)}")
    found = {}
    for match in _VALUE.finditer(text[marks[-1].end():]):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise EnergyError(f"ngspice printed {match.group(0).strip()!r}, which is not a number") from None
    return found


def read(text: str, returncode: int, plan: Plan, cell: str, abstol: float, leakage: bool = True) -> Run:
    """The figures of one run; a cell that did not follow gives a failing run, a run that
    cannot be read an EnergyError."""
    frequency = 1 / plan.period
    label = f"{cell} at {frequency:g} Hz"
    if returncode != 0:
        raise EnergyError(f"{label}: ngspice exited {returncode}: {session.trouble(text, None, _TROUBLE)}")
    try:
        found = values(text)
    except EnergyError as error:
        raise EnergyError(f"{label}: {error}") from None

    def get(name: str) -> float:
        return session.printed(found, name, name, label, text, EnergyError, _TROUBLE)

    run = Run(cell, frequency, None, None, {}, {})
    misses = []
    for check in plan.checks:
        reading = get(check.name)
        if (reading > HIGH * VDD) if check.level else (reading < LOW * VDD):
            continue
        bound = f"above {HIGH * VDD:g}" if check.level else f"below {LOW * VDD:g}"
        misses.append(f"{check.output} reads {reading:.3g} V at {check.at * 1e6:g} us, not {bound} V")
    if misses:
        run.failure = f"does not follow at {frequency:g} Hz: " + "; ".join(misses[:2])
        return run

    charge = -get("gcs_charge")
    if not charge > 0:
        raise EnergyError(f"{label}: the cell's supply took {charge:.3g} C over the measured cycles")
    run.energy_fj = charge * VDD / (CYCLES - FIRST_MEASURED) * 1e15

    for move in plan.moves:
        delay = get(move.name)
        if not delay > 0:
            raise EnergyError(f"{label}: {move.pin} to {move.output} {move.edge} at {move.at:g} s is {delay:g} s")
        edges = run.delays_ns.setdefault(move.output, {})
        edges[move.edge] = max(edges.get(move.edge, 0.0), delay * 1e9)

    if leakage:
        for hold in plan.holds:
            early, late = -get(f"{hold.name}_early"), -get(f"{hold.name}_late")
            if late < 0:
                raise EnergyError(f"{label}: at {hold.state} the cell gives {-late:.3g} A back to its supply")
            if abs(early - late) > max(session.LEAK_DRIFT * late, session.LEAK_FLOOR * abstol):
                raise EnergyError(f"{label}: leakage at {hold.state} moved from {early:.4g} A to {late:.4g} A "
                                  f"over the end of its {(hold.end - hold.start) * 1e6:.4g} us hold, so it has not "
                                  f"settled; a lower leakage frequency holds it longer")
            run.leakage_pw[hold.state] = (early + late) / 2 * VDD * 1e12
    return run


def slowest(delays_ns: dict) -> tuple[str, str, float]:
    """(output, edge, ns) of the largest delay."""
    found = [(ns, out, edge) for out, edges in delays_ns.items() for edge, ns in edges.items()]
    if not found:
        raise EnergyError("no delays to pick the slowest from")
    ns, out, edge = max(found)
    return out, edge, ns


def largest(leakage_pw: dict) -> tuple[str, float]:
    """(state, pW) of the largest leakage."""
    if not leakage_pw:
        raise EnergyError("no leakage states to pick the largest from")
    state = max(leakage_pw, key=leakage_pw.get)
    return state, leakage_pw[state]


# runs

def simulate(cell: str, netlist: Path, load: Path, load_cell: str, options: str, entry: dict, frequency_hz: float,
             leakage: bool, folder: Path | None = None, binary: str = "ngspice") -> Run:
    """One batch run at one frequency, in its own folder under folder or in a temporary one."""
    netlist, load = Path(netlist), Path(load)
    for path in (netlist, load):
        if not path.is_file():
            raise EnergyError(f"{path}: no such netlist")
    executable = shutil.which(binary)
    if executable is None:
        raise EnergyError(f"ngspice not found ({binary!r} is not on PATH)")
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise EnergyError(f"{cell}: {frequency_hz!r} Hz is no clock frequency")
    logic = logic_of(cell, entry)
    steps = plan(cell, entry, 1 / frequency_hz)
    text = deck(cell, netlist, load, load_cell, options, steps, logic,
                f"energy of {cell} at {frequency_hz:g} Hz, {SECTION} {VDD:g} V", leakage)
    abstol = option_value(options, "abstol") or session.DEFAULT_ABSTOL

    def execute(run: Path) -> Run:
        returncode, output, cpu_s = kit.ngspice_timed(executable, run, "energy", text)
        result = read(output, returncode, steps, cell, abstol, leakage)
        result.cpu_s = cpu_s
        return result

    if folder is None:
        with tempfile.TemporaryDirectory(prefix=f"energy-{cell}-") as run:
            return execute(Path(run))
    Path(folder).mkdir(parents=True, exist_ok=True)
    return execute(Path(tempfile.mkdtemp(prefix=f"energy-{cell}-{frequency_hz:g}-", dir=folder)))


@dataclass
class Figures:
    """A cell's runs by frequency, with the delays of one and the leakage of another."""

    cell: str
    runs: dict
    delay_hz: float
    leakage_hz: float

    @property
    def energy_fj(self) -> dict:
        return {frequency: run.energy_fj for frequency, run in self.runs.items()}

    @property
    def failures(self) -> dict:
        return {frequency: run.failure for frequency, run in self.runs.items() if run.failure}

    @property
    def delays_ns(self) -> dict | None:
        return self.runs[self.delay_hz].delays_ns if self.runs[self.delay_hz].failure is None else None

    @property
    def slowest_ns(self) -> tuple[str, str, float] | None:
        return slowest(self.delays_ns) if self.delays_ns is not None else None

    @property
    def leakage_pw(self) -> dict | None:
        run = self.runs[self.leakage_hz]
        return run.leakage_pw if run.failure is None else None

    @property
    def leakage_mean_pw(self) -> float | None:
        states = self.leakage_pw
        return sum(states.values()) / len(states) if states else None

    @property
    def leakage_largest(self) -> tuple[str, float] | None:
        return largest(self.leakage_pw) if self.leakage_pw else None

    @property
    def cpu_s(self) -> float:
        return sum(run.cpu_s for run in self.runs.values())


def measure(cell: str, netlist: Path, load: Path, load_cell: str, options: str, entry: dict,
            frequencies: tuple = FREQUENCIES_HZ, delay_hz: float = DELAY_HZ, leakage_hz: float = LEAKAGE_HZ,
            folder: Path | None = None, binary: str = "ngspice") -> Figures:
    """Energy per cycle at each frequency, one batch run apiece; the delays of the delay_hz run
    and the leakage states of the leakage_hz run."""
    for wanted in (delay_hz, leakage_hz):
        if wanted not in frequencies:
            raise EnergyError(f"{cell}: {wanted:g} Hz is not among the frequencies run")
    runs = {frequency: simulate(cell, netlist, load, load_cell, options, entry, frequency,
                                frequency == leakage_hz, folder, binary)
            for frequency in frequencies}
    return Figures(cell, runs, delay_hz, leakage_hz)


# schematic bench

def schematic(cdl_path: Path, cell: str, length: float) -> str:
    """A cell's CDL as a subcircuit of kit devices with every L at length (um).

    The section's models set scale to 1 um, so W and L go in as um, as in the extracted netlists."""
    if not (isinstance(length, (int, float)) and math.isfinite(length) and length > 0):
        raise EnergyError(f"L={length!r} is not a positive length in um")
    cdl_path = Path(cdl_path)
    try:
        text = cdl_path.read_text()
    except OSError as error:
        raise EnergyError(f"{cdl_path}: cannot read: {error.strerror}") from None
    try:
        lines = list(logical_lines(text))
    except NetlistError as error:
        raise EnergyError(f"{cdl_path}:{error.line}: {str(error).split(': ', 1)[-1]}") from None

    out, inside, done = [], False, False
    for number, line in lines:
        words = line.split()
        head = words[0].upper()
        where = f"{cdl_path}:{number}"
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            inside = True
            out += [f"* {cell} from {cdl_path.name}, every L at {length:g} um", f".subckt {' '.join(words[1:])}"]
        elif not inside or head.startswith("*"):
            continue
        elif head == ".ENDS":
            out.append(f".ends {cell}")
            done = True
            break
        elif head.startswith("M"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 5:
                raise EnergyError(f"{where}: {words[0]} needs drain, gate, source, body and a model")
            try:
                model = kit.device_name(nets[4])
            except kit.KitError as error:
                raise EnergyError(f"{where}: {error}") from None
            if set(params) != {"w", "l"}:
                raise EnergyError(f"{where}: {words[0]} has parameters {sorted(params)}; only W and L are read")
            try:
                width = float(params["w"].removesuffix("u"))
            except ValueError:
                raise EnergyError(f"{where}: cannot read W={params['w']}") from None
            out.append(f"X{words[0]} {' '.join(nets[:4])} {kit.PREFIX}{model} w={width:g} l={length:g}")
        else:
            raise EnergyError(f"{where}: {words[0]} is no MOS device")
    if not done:
        raise EnergyError(f"{cdl_path}: no complete .subckt {cell}")
    return "\n".join(out) + "\n"


@dataclass
class Ratio:
    """CK to Q in ns, the slowest over the outputs at each Q edge; leakage in pW; and the energy
    in fJ that the flop's own supply gives a cycle while Q toggles, its loads' inputs included."""

    cell: str
    ck_to_q_ns: dict            # rise, fall
    leakage_pw: dict            # (CK, Q) state: pW
    energy_fj: float
    cpu_s: float

    @property
    def ck_to_q_mean_ns(self) -> float:
        return (self.ck_to_q_ns["rise"] + self.ck_to_q_ns["fall"]) / 2

    @property
    def ck_to_q_slowest_ns(self) -> float:
        return max(self.ck_to_q_ns.values())

    @property
    def leakage_mean_pw(self) -> float:
        return sum(self.leakage_pw.values()) / len(self.leakage_pw)

    @property
    def leakage_mean_pa(self) -> float:
        return self.leakage_mean_pw / VDD


def flop_ratio_bench(netlist: Path, cell: str, load: Path, load_cell: str, options: str, entry: dict,
                     leakage_hz: float = LEAKAGE_HZ, folder: Path | None = None, binary: str = "ngspice") -> Ratio:
    """CK to Q and energy from a run with a RATIO_PERIOD_S clock, and leakage from a leakage_hz run.

    The leakage comes from a run of its own because with a 40 us period the CK-low holds are
    10 us long, over which a flop at L 0.18 um still drifts by more than 5%."""
    if "clocked_on" not in entry:
        raise EnergyError(f"{cell}: the ratio bench takes a flop")
    timing = simulate(cell, netlist, load, load_cell, options, entry, 1 / RATIO_PERIOD_S, False, folder, binary)
    holds = simulate(cell, netlist, load, load_cell, options, entry, leakage_hz, True, folder, binary)
    for run in (timing, holds):
        if run.failure:
            raise EnergyError(f"{cell}: {run.failure}")
    if len(holds.leakage_pw) != 4:
        raise EnergyError(f"{cell}: the run gave {len(holds.leakage_pw)} leakage states, not the four of CK and Q")
    edges = {}
    for edge in ("rise", "fall"):
        found = [by_edge[edge] for by_edge in timing.delays_ns.values() if edge in by_edge]
        if not found:
            raise EnergyError(f"{cell}: no CK to Q delay with Q {edge}")
        edges[edge] = max(found)
    return Ratio(cell, edges, holds.leakage_pw, timing.energy_fj, timing.cpu_s + holds.cpu_s)
