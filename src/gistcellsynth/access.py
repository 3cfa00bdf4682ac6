"""OpenROAD's own count of access points, on one placed row of cells."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .rules import Rules
from .views import lef

ORIENTATIONS = ("N", "FS")
# sites left empty before, between and after the cells of the row
GAP_SITES = 6
ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

_POINT = re.compile(r"^GCS AP (\S+) (\S+) (-?\d+) (-?\d+)$")
_NONE = re.compile(r"No access point for (\S+)/(\S+) \((\S+)\)")


class AccessError(RuntimeError):
    """A pin-access run that gave no count, with the reason."""


def tech_lef() -> Path:
    """The kit's technology LEF of the hd library, which holds the routing layers and vias."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AccessError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not path.is_file():
        raise AccessError(f"no technology LEF at {path}")
    return path


def row_def(macros: list[lef.Macro], orientation: str, rules: Rules, skip: set[tuple[str, str]] = frozenset()) -> str:
    """One row of the cells in one orientation, each signal pin on a net of its own.

    A pin in skip gets no net, so that OpenROAD leaves it out.
    """
    if orientation not in ORIENTATIONS:
        raise AccessError(f"orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
    dbu = 1000
    site = round(rules.site_width * dbu)
    height = round(rules.height * dbu)
    x = GAP_SITES * site
    components, nets = [], []
    for macro in macros:
        components.append(f"- u_{macro.name} {macro.name} + PLACED ( {x} 0 ) {orientation} ;")
        for pin in macro.order:
            if macro.directions.get(pin) in ("INPUT", "OUTPUT") and (macro.name, pin) not in skip:
                nets.append(f"- n_{macro.name}_{pin} ( u_{macro.name} {pin} ) ;")
        x += round(macro.width * dbu / site) * site + GAP_SITES * site
    sites = x // site
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN access_row ;",
        f"UNITS DISTANCE MICRONS {dbu} ;", f"DIEAREA ( 0 0 ) ( {x} {height} ) ;",
        f"ROW row_0 {rules.template['site']} 0 0 {orientation} DO {sites} BY 1 STEP {site} 0 ;",
        f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


def script(lefs: list[Path], def_path: Path, rules: Rules) -> str:
    """Tcl for openroad: read the row, make the tracks, run pin access and print every point.

    li1 and met1 take the template's tracks; met2 and above take the technology LEF's.
    """
    lines = [f"read_lef {{{path}}}" for path in lefs]
    lines.append(f"read_def {{{def_path}}}")
    lines.append(f"make_tracks li1 -x_offset {rules.li1_track_offset:g} -x_pitch {rules.site_width:g} "
                 f"-y_offset {rules.met1_track_offset:g} -y_pitch {rules.track_pitch:g}")
    lines.append(f"make_tracks met1 -x_offset {rules.met1_track_offset:g} -x_pitch {rules.track_pitch:g} "
                 f"-y_offset {rules.met1_track_offset:g} -y_pitch {rules.track_pitch:g}")
    lines += [f"make_tracks {layer}" for layer in ROUTING_LAYERS[2:]]
    lines += [
        f"set_routing_layers -signal {ROUTING_LAYERS[1]}-{ROUTING_LAYERS[-1]}",
        "if {[catch {pin_access} message]} { puts \"GCS FAILED $message\"; exit 1 }",
        "foreach point [[ord::get_db_block] getAccessPoints] {",
        "  set pin [$point getMPin]",
        "  set where [$point getPoint]",
        "  puts \"GCS AP [[$pin getMaster] getName] [[$pin getMTerm] getName] [lindex $where 0] [lindex $where 1]\"",
        "}",
        "puts \"GCS DONE\"",
        "",
    ]
    return "\n".join(lines)


def parse(text: str) -> dict[tuple[str, str], list[tuple[int, int]]]:
    """The access points that a finished run printed, by cell and pin, in database units."""
    lines = text.splitlines()
    if "GCS DONE" not in lines:
        raise AccessError("openroad stopped before it printed every access point")
    found: dict[tuple[str, str], list[tuple[int, int]]] = {}
    for line in lines:
        if line.startswith("GCS AP"):
            match = _POINT.match(line)
            if not match:
                raise AccessError(f"cannot read {line!r}")
            cell, pin, x, y = match.groups()
            found.setdefault((cell, pin), []).append((int(x), int(y)))
    return found


def points(lefs: list[Path], site_lef: Path, rules: Rules, orientation: str, run: Path,
           openroad: str = "openroad") -> dict[str, dict[str, list[tuple[int, int]]]]:
    """OpenROAD's access points of every signal pin of the cells in the LEF files, with the
    cells placed in one orientation; a pin that OpenROAD finds no point on has none.

    The points of the flipped orientation are given as OpenROAD gives them, in the placed
    cell's own frame.
    """
    binary = shutil.which(openroad)
    if binary is None:
        raise AccessError(f"{openroad} is not on PATH")
    macros = []
    for path in lefs:
        try:
            macros.append(lef.read(Path(path).read_text(), str(path)))
        except OSError as error:
            raise AccessError(f"cannot read {path}: {error.strerror}") from None
    pins = [(macro.name, pin) for macro in macros for pin in macro.order
            if macro.directions.get(pin) in ("INPUT", "OUTPUT")]
    run.mkdir(parents=True, exist_ok=True)
    reading = [tech_lef(), Path(site_lef).resolve(), *(Path(path).resolve() for path in lefs)]

    # OpenROAD stops at the first pin with no access point, so such pins lose their nets
    # and the row is run again, at most once for each pin
    skip: set[tuple[str, str]] = set()
    for attempt in range(len(pins) + 1):
        def_path = run / f"row_{orientation}.def"
        def_path.write_text(row_def(macros, orientation, rules, skip))
        tcl = run / f"access_{orientation}.tcl"
        tcl.write_text(script(reading, def_path.resolve(), rules))
        done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(tcl.resolve())], cwd=run,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
        output = done.stdout + "\n" + done.stderr
        (run / f"access_{orientation}_{attempt}.log").write_text(output)
        if "GCS FAILED" in output:
            lost = {(cell, pin) for _, pin, cell in _NONE.findall(output)} - skip
            if not lost:
                tail = " | ".join(output.strip().splitlines()[-3:])
                raise AccessError(f"pin access failed in {run}: {tail}")
            skip |= lost
            continue
        if done.returncode != 0:
            raise AccessError(f"openroad exited {done.returncode} in {run}")
        found = parse(output)
        result = {macro.name: {} for macro in macros}
        for cell, pin in pins:
            result[cell][pin] = sorted(set(found.get((cell, pin), [])))
        return result
    raise AccessError(f"pin access still failed after {len(pins) + 1} runs in {run}")


def counts(lefs: list[Path], site_lef: Path, rules: Rules, run: Path,
           openroad: str = "openroad") -> dict[str, dict[str, dict[str, int]]]:
    """The number of OpenROAD access points of every signal pin, by cell, pin and orientation;
    the orientations run side by side, each in a folder of its own."""
    with ThreadPoolExecutor(max_workers=len(ORIENTATIONS)) as pool:
        jobs = {o: pool.submit(points, lefs, site_lef, rules, o, run / o, openroad) for o in ORIENTATIONS}
        found = {o: job.result() for o, job in jobs.items()}
    return {cell: {pin: {o: len(found[o][cell][pin]) for o in ORIENTATIONS} for pin in pins}
            for cell, pins in found[ORIENTATIONS[0]].items()}


def fewest(by_orientation: dict[str, int]) -> int:
    """A pin's count in the orientation where it has the fewest points."""
    if not by_orientation:
        raise AccessError("no orientation was counted")
    return min(by_orientation.values())
