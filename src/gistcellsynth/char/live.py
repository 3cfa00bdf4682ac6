"""An ngspice session over a pipe, which takes commands one run at a time."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import kit
from .config import CharError

_TROUBLE = re.compile(r"^\s*error|failed|no such|too small|singular|aborted|interrupted|undefined|cannot|not found",
                      re.I)
_PROMPT = re.compile(r"^ngspice \d+ -> ")
# an operating point whose dynamic gmin stepping fails goes on to true gmin and source stepping,
# and is solved when one of them completes
_FALLBACK = re.compile(r"^\s*warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$", re.I)
_RECOVERED = re.compile(r"^\s*note: .*stepping completed", re.I)
_VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class Live:
    """One ngspice process in pipe mode on one thread, its circuit loaded once.

    Every command and reply goes to NAME.log in the run folder. A reply that reports trouble, or a
    process that stops, is refused with ngspice's own words."""

    def __init__(self, binary: str, folder: Path, name: str, netlist: str, label: str):
        self.label = label
        self.runs = 0
        self.cpu_s = 0.0
        self._marks = 0
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.spiceinit())
        (folder / f"{name}.sp").write_text(netlist)
        self._log = open(folder / f"{name}.log", "w")
        self._process = subprocess.Popen([binary, "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        self.send([f"source {name}.sp"])

    def send(self, commands: list[str]) -> list[str]:
        """Run the commands; the lines ngspice printed, without its prompts."""
        self._marks += 1
        mark = f"@@done{self._marks}"
        text = "\n".join(commands + [f"echo {mark}"]) + "\n"
        self._log.write(text)
        try:
            self._process.stdin.write(text)
            self._process.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"{self.label}: ngspice stopped: {self._tail()}") from None
        lines = []
        while True:
            line = self._process.stdout.readline()
            if not line:
                raise CharError(f"{self.label}: ngspice stopped: {self._tail(lines)}")
            self._log.write(line)
            line = line.rstrip("\n")
            if line == mark:
                break
            if not _PROMPT.match(line):
                lines.append(line)
        trouble = [line.strip() for index, line in enumerate(lines) if _TROUBLE.search(line)
                   and not (_FALLBACK.search(line) and any(_RECOVERED.search(later) for later in lines[index + 1:]))]
        if trouble:
            raise CharError(f"{self.label}: ngspice reported: {' | '.join(trouble[:3])}")
        return lines

    def values(self, commands: list[str], names: list[str]) -> dict[str, float]:
        """Run the commands and print the named vectors, each of which must be one number."""
        lines = self.send(commands + [f"print {name}" for name in names])
        found = {}
        for line in lines:
            match = _VALUE.match(line.strip())
            if match:
                try:
                    found[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise CharError(f"{self.label}: ngspice printed {line.strip()!r}, which is not a number") from None
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise CharError(f"{self.label}: ngspice printed no {', '.join(missing)}")
        return {name: found[name.lower()] for name in names}

    def tran(self, line: str) -> None:
        self.runs += 1
        self.send([line])

    def close(self) -> None:
        """Quit, and keep the process's own CPU time."""
        # a process that has stopped reading leaves the quit in the pipe's buffer, which closing
        # the pipe tries to write again
        try:
            if self._process.poll() is None:
                self._process.stdin.write("quit\n")
                self._process.stdin.flush()
            self._process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self._process.stdout.read()
        self._log.write(rest)
        self._process.stdout.close()
        # reaped here rather than by Popen, since wait4 gives this child's own CPU time while other
        # threads run sessions of their own
        if self._process.returncode is None:
            _, status, usage = os.wait4(self._process.pid, 0)
            self._process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu_s = usage.ru_utime + usage.ru_stime
        self._log.close()

    def kill(self) -> None:
        if self._process.poll() is None:
            self._process.kill()
        self.close()

    def _tail(self, lines: list[str] | None = None) -> str:
        text = [line.strip() for line in (lines or []) if line.strip()]
        return " | ".join(text[-3:]) or "no output"

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()
