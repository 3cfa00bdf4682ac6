"""A reader of Liberty files: groups, simple and complex attributes, and numeric tables."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyReadError(ValueError):
    """A Liberty file that cannot be read, with the file and line."""


# a comment, a backslash that joins lines, a string (which may hold one), punctuation or a word
_LEXEME = re.compile(r'/\*.*?\*/|\\\r?\n|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


@dataclass
class Group:
    """A group such as cell ("gcs_inv_1") { ... }: its attributes in order and its subgroups."""
    kind: str
    args: list[str]
    line: int
    attributes: list[tuple[str, object]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def get(self, name: str, default=None):
        return next((value for key, value in self.attributes if key == name), default)

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind: str, name: str | None = None) -> "Group | None":
        return next((g for g in self.groups if g.kind == kind and (name is None or g.name == name)), None)


@dataclass
class Library:
    path: Path
    top: Group

    def cells(self) -> list[Group]:
        return self.top.all("cell")

    def cell(self, name: str) -> Group | None:
        return self.top.first("cell", name)

    def index(self, table: Group, number: int) -> list[float]:
        """index_NUMBER of a table: its own, else its template's."""
        own = table.get(f"index_{number}")
        if own is None:
            template = self._template(table)
            if template is None:
                raise LibertyReadError(f"{self.path}:{table.line}: {table.kind} names no template {table.name!r}")
            own = template.get(f"index_{number}")
            if own is None:
                raise LibertyReadError(f"{self.path}:{template.line}: template {table.name!r} has no index_{number}")
        where = f"{self.path}:{table.line}: index_{number} of {table.kind}"
        if isinstance(own, str):
            raise LibertyReadError(f"{where} is not a quoted list")
        return _row(own, where)

    def values(self, table: Group) -> list[list[float]]:
        """A table's values as rows, each row as long as index_2 and as many rows as index_1."""
        where = f"{self.path}:{table.line}: {table.kind}"
        raw = table.get("values")
        if raw is None:
            raise LibertyReadError(f"{where} has no values")
        if isinstance(raw, str):
            raise LibertyReadError(f"{where}: values is not a list of quoted rows")
        rows = [_row([text], where) for text in raw]
        first = self.index(table, 1)
        second = self.second_index(table)
        if second is None:
            rows = [sum(rows, [])]
            if len(rows[0]) != len(first):
                raise LibertyReadError(f"{where} has {len(rows[0])} values for {len(first)} index points")
            return rows
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            shape = ", ".join(str(len(row)) for row in rows)
            raise LibertyReadError(f"{where} has rows of {shape} values for a {len(first)} x {len(second)} index")
        return rows

    def second_index(self, table: Group) -> list[float] | None:
        """index_2 of a table or its template, or None for a table of one variable."""
        template = self._template(table)
        if table.get("index_2") is not None or (template is not None and template.get("index_2") is not None):
            return self.index(table, 2)
        return None

    def _template(self, table: Group) -> Group | None:
        return next((g for g in self.top.groups if g.kind.endswith("_template") and g.name == table.name), None)


def _row(parts, where: str) -> list[float]:
    numbers = []
    for part in parts:
        for text in str(part).split(","):
            try:
                value = float(text)
            except ValueError:
                raise LibertyReadError(f"{where}: {text.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise LibertyReadError(f"{where}: {text.strip()!r} is not a finite number")
            numbers.append(value)
    return numbers


def _tokens(text: str, path: Path):
    """Tokens with their line numbers; a backslash before a line end joins the lines."""
    line, counted, position = 1, 0, 0
    for match in _LEXEME.finditer(text):
        line += text.count("\n", counted, match.start())
        counted = match.start()
        gap = text[position:match.start()]
        if gap.strip():
            raise LibertyReadError(f"{path}:{line}: cannot read {gap.strip()[:20]!r}")
        position = match.end()
        token = match.group(0)
        if token.startswith("/*") and not token.endswith("*/"):
            raise LibertyReadError(f"{path}:{line}: a comment is not closed")
        if not token.startswith(("/*", "\\")):
            yield token, line
    if text[position:].strip():
        line += text.count("\n", counted, position)
        raise LibertyReadError(f"{path}:{line}: cannot read {text[position:].strip()[:20]!r}")


def _unquote(token: str) -> str:
    return re.sub(r"\\\r?\n", "", token[1:-1]) if token.startswith('"') else token


def parse(text: str, path: Path) -> Library:
    tokens = list(_tokens(text, path))
    at = 0

    def take(expected: str | None = None) -> tuple[str, int]:
        nonlocal at
        if at >= len(tokens):
            raise LibertyReadError(f"{path}: ends inside a group or statement")
        token, line = tokens[at]
        if expected is not None and token != expected:
            raise LibertyReadError(f"{path}:{line}: {expected!r} expected, found {token!r}")
        at += 1
        return token, line

    def peek() -> str | None:
        return tokens[at][0] if at < len(tokens) else None

    def statement(into: Group) -> None:
        name, line = take()
        if name in "(){}:;,":
            raise LibertyReadError(f"{path}:{line}: a name expected, found {name!r}")
        following, _ = take()
        if following == ":":
            value, _ = take()
            if value in "(){}:;,":
                raise LibertyReadError(f"{path}:{line}: {name} has no value")
            take(";")
            into.attributes.append((name, _unquote(value)))
            return
        if following != "(":
            raise LibertyReadError(f"{path}:{line}: ':' or '(' expected after {name}, found {following!r}")
        args = []
        while peek() != ")":
            value, where = take()
            if value in "(){}:;":
                raise LibertyReadError(f"{path}:{where}: {value!r} inside the arguments of {name}")
            if value != ",":
                args.append(_unquote(value))
        take(")")
        if peek() == "{":
            take("{")
            group = Group(name, args, line)
            while peek() != "}":
                if peek() is None:
                    raise LibertyReadError(f"{path}:{line}: group {name} is not closed")
                statement(group)
            take("}")
            into.groups.append(group)
        else:
            take(";")
            into.attributes.append((name, args))

    root = Group("", [], 0)
    statement(root)
    if at != len(tokens):
        raise LibertyReadError(f"{path}:{tokens[at][1]}: text after the library group")
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyReadError(f"{path}: not a library group")
    return Library(path, root.groups[0])


def read(path: Path) -> Library:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyReadError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, Path(path))
