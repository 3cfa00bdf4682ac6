"""Device on-currents measured from the SKY130 kit models with ngspice."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

SECTIONS = ("tt", "ff", "ss", "sf", "fs")

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
    "pfet_01v8_hvt": "p",
}

PREFIX = "sky130_fd_pr__"
TEMPERATURE = 25.0


class KitError(RuntimeError):
    pass


class NoBinError(KitError):
    def __init__(self, device: str, w: float, l: float, section: str):
        self.device = device
        self.w = w
        self.l = l
        self.section = section
        super().__init__(
            f"{PREFIX}{device} W={w:g} L={l:g}: the {section} models have no bin "
            f"for this size (ngspice: could not find a valid modelname)"
        )


@dataclass(frozen=True)
class Probe:
    device: str
    w: float = 0.42
    l: float = 0.15


# Kit lookup

def _tech(pdk: str | None) -> tuple[str, Path]:
    """The kit's name and its libs.tech folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    pdk = pdk or os.environ.get("PDK") or "sky130A"
    return pdk, Path(root) / pdk / "libs.tech"


def library(pdk: str | None = None) -> Path:
    pdk, tech = _tech(pdk)
    path = tech / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit {pdk!r} has no combined model library under PDK_ROOT ({path})")
    return path


def section_lines(section: str, pdk: str | None = None) -> list[str]:
    """The lines of one section of the combined library, each include made absolute.

    Reading one section's files takes well under a second; `.lib FILE SECTION` reads the whole
    library, about 8 s, and ngspice keeps what it read, so each later load in a session is slower."""
    path = library(pdk)
    check_section(section)
    lines, inside = [], False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
            continue
        if not inside:
            continue
        if words[:2] == [".endl", section]:
            return lines
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".include" and len(words) == 2:
            included = (path.parent / words[1].strip('"')).resolve()
            lines.append(f".include {included}")
        elif words[0] == ".param":
            lines.append(line.strip())
        else:
            raise KitError(f"{path}:{number}: section {section} holds {words[0]!r}, which is neither .include nor .param")
    raise KitError(f"{path}: no .lib {section} ... .endl {section}")


def spiceinit(pdk: str | None = None) -> str:
    """The kit's own ngspice start-up lines and one thread a run, for the .spiceinit of a run folder.

    The kit asks for HSPICE compatibility (ngbehavior=hsa), as signoff's runs have it. Without it
    an L 0.18 nfet_01v8_lvt at ss is slower: gcs_inv_1 fell in 1.52 us at 45 fF where signoff's
    runs gave 1.12 us, while L 0.15 gave the same either way."""
    path = _tech(pdk)[1] / "ngspice" / "spinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the kit's ngspice start-up file: {error.strerror}") from None
    if not re.search(r"^\s*set\s+ngbehavior\s*=", text, re.M):
        raise KitError(f"{path} sets no ngbehavior, which the kit's models need")
    return text.rstrip("\n") + "\nset num_threads=1\n"


def device_name(device: str) -> str:
    name = device.removeprefix(PREFIX)
    if name not in DEVICES:
        raise KitError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return name


def check_section(section: str) -> str:
    if section not in SECTIONS:
        raise KitError(f"unknown model section {section!r}; known: {', '.join(SECTIONS)}")
    return section


def check_probe(probe: Probe) -> Probe:
    name = device_name(probe.device)
    for label, value in (("W", probe.w), ("L", probe.l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise KitError(f"{name}: {label}={value!r} is not a positive size in um")
    return Probe(name, float(probe.w), float(probe.l))


# Deck

def deck(section: str, probes: list[Probe], lib: Path, vdd: float) -> str:
    # Sizes go in as um with scale=1e-6: the kit subcircuits compute delvto and
    # nrd from w and l in um, and plain meters find no model bin at all.
    lines = [
        f"* ion probe, section {section}",
        ".option scale=1e-6",
        f'.lib "{lib}" {section}',
        f".temp {TEMPERATURE:g}",
        f"Vsupply vdd 0 {vdd:g}",
    ]
    for k, probe in enumerate(probes):
        model = PREFIX + probe.device
        size = f"W={probe.w:g} L={probe.l:g}"
        if DEVICES[probe.device] == "n":
            lines.append(f"Vd{k} vdd d{k} 0")
            lines.append(f"X{k} d{k} vdd 0 0 {model} {size}")
        else:
            lines.append(f"Vd{k} d{k} 0 0")
            lines.append(f"X{k} d{k} 0 vdd vdd {model} {size}")
    sources = " ".join(f"i(vd{k})" for k in range(len(probes)))
    lines += [".control", "set num_threads=1", "op", f"print {sources}", ".endc", ".end", ""]
    return "\n".join(lines)


# Output parsing

CURRENT = re.compile(r"^\s*i\(vd(\d+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b|simulation interrupted|no simulations run|fatal", re.IGNORECASE)
NO_BIN = "could not find a valid modelname"
INSTANCE = re.compile(r"\bm\.x(\d+)\.", re.IGNORECASE)


def parse_output(text: str, probes: list[Probe], section: str = "?") -> list[float]:
    lines = text.splitlines()

    for n, line in enumerate(lines):
        if NO_BIN in line.lower():
            for before in reversed(lines[max(0, n - 3):n]):
                found = INSTANCE.search(before)
                if found and int(found.group(1)) < len(probes):
                    probe = probes[int(found.group(1))]
                    raise NoBinError(probe.device, probe.w, probe.l, section)
            if len(probes) == 1:
                raise NoBinError(probes[0].device, probes[0].w, probes[0].l, section)
            raise KitError(f"section {section}: no model bin for one of {probes}")

    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        raise KitError(f"section {section}: ngspice reported: {' | '.join(errors[:4])}")

    values: dict[int, float] = {}
    for line in lines:
        found = CURRENT.match(line)
        if not found:
            continue
        k = int(found.group(1))
        if k >= len(probes) or k in values:
            raise KitError(f"section {section}: unexpected current line {line.strip()!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise KitError(f"section {section}: unreadable current {line.strip()!r}") from None
        # A zero or reversed drain current means the bias or wiring is wrong,
        # so refuse it rather than hand back a figure.
        if not math.isfinite(value) or value <= 0:
            raise KitError(f"section {section}: drain current {value!r} for {probes[k]}")
        values[k] = value

    missing = [probes[k] for k in range(len(probes)) if k not in values]
    if missing:
        raise KitError(f"section {section}: no current printed for {missing}")
    return [values[k] for k in range(len(probes))]


# Simulation

def run_section(
    section: str,
    probes: list[Probe],
    vdd: float = 0.5,
    workdir: str | os.PathLike | None = None,
    ngspice: str = "ngspice",
) -> list[float]:
    section = check_section(section)
    probes = [check_probe(p) for p in probes]
    if not probes:
        raise KitError("no devices to measure")
    if not (math.isfinite(vdd) and vdd > 0):
        raise KitError(f"supply {vdd!r} V is not positive")
    lib = library()
    binary = shutil.which(ngspice)
    if binary is None:
        raise KitError(f"ngspice not found ({ngspice!r} is not on PATH)")

    if workdir is None:
        with tempfile.TemporaryDirectory(prefix=f"ion-{section}-") as run:
            return simulate(Path(run), section, probes, lib, vdd, binary)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    run = tempfile.mkdtemp(prefix=f"ion-{section}-", dir=workdir)
    return simulate(Path(run), section, probes, lib, vdd, binary)


def ngspice(binary: str, run: Path, name: str, text: str) -> tuple[int, str]:
    """Run one deck in batch on one thread in the folder run; its exit code and output, also in NAME.log.

    A run is as long as its deck's analysis, and ngspice in batch reads no input, so no clock
    limits it: a run that fails to converge stops with its own error and exit code.
    """
    returncode, output, _ = ngspice_timed(binary, run, name, text)
    return returncode, output


def ngspice_timed(binary: str, run: Path, name: str, text: str) -> tuple[int, str, float]:
    """As ngspice, with the CPU seconds of that one process, which the process-wide count of
    children mixes with the other runs of a pool."""
    (run / ".spiceinit").write_text(spiceinit())
    (run / f"{name}.sp").write_text(text)
    with open(run / f"{name}.stdout", "w+b") as out, open(run / f"{name}.stderr", "w+b") as err:
        process = subprocess.Popen([binary, "-b", f"{name}.sp"], cwd=run, stdin=subprocess.DEVNULL, stdout=out,
                                   stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        output = out.read().decode(errors="replace") + "\n" + err.read().decode(errors="replace")
    (run / f"{name}.stdout").unlink()
    (run / f"{name}.stderr").unlink()
    (run / f"{name}.log").write_text(output)
    return process.returncode, output, usage.ru_utime + usage.ru_stime


def simulate(
    run: Path,
    section: str,
    probes: list[Probe],
    lib: Path,
    vdd: float,
    binary: str,
) -> list[float]:
    returncode, text = ngspice(binary, run, "ion", deck(section, probes, lib, vdd))

    # Parse first even on a failed exit so a missing model bin is reported as such.
    if returncode != 0:
        parse_output(text, probes, section)
        tail = " | ".join(text.strip().splitlines()[-4:])
        raise KitError(f"section {section}: ngspice exited {returncode}: {tail}")
    return parse_output(text, probes, section)


def ion(
    device: str,
    section: str,
    w: float = 0.42,
    l: float = 0.15,
    vdd: float = 0.5,
    workdir: str | os.PathLike | None = None,
) -> float:
    return run_section(section, [Probe(device, w, l)], vdd, workdir)[0]


def ion_table(
    devices: list[str],
    sections: list[str],
    w: float = 0.42,
    l: float = 0.15,
    vdd: float = 0.5,
    workdir: str | os.PathLike | None = None,
) -> dict[tuple[str, str], float]:
    # One session per section, all devices in it: each model load takes seconds.
    probes = [check_probe(Probe(d, w, l)) for d in devices]
    sections = [check_section(s) for s in sections]

    with ThreadPoolExecutor(max_workers=max(1, len(sections))) as pool:
        jobs = {s: pool.submit(run_section, s, probes, vdd, workdir) for s in sections}
        results = {s: job.result() for s, job in jobs.items()}

    return {
        (device, s): results[s][k]
        for s in sections
        for k, device in enumerate(devices)
    }
