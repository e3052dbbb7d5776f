"""A small Liberty reader: groups, simple attributes (name : value;) and complex ones (name (...);).

Enough for our own Liberty (the Verilog generator and the tests read it back); not a validator.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharError

_PUNCTUATION = {"(", ")", "{", "}", ":", ";", ","}
_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: dict[str, object] = field(default_factory=dict)  # last value of each name
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise CharError(f"Liberty: {len(found)} groups {kind} {name or ''} in {self.kind} {self.args}")
        return found[0]


def _unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def _tokens(text: str, where: str) -> list[str]:
    tokens, pos = [], 0
    while pos < len(text):
        match = _TOKEN.match(text, pos)
        if not match:
            raise CharError(f"{where}: cannot read Liberty at character {pos}")
        token = match.group(0)
        pos = match.end()
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            tokens.append(token)
    return tokens


def parse(text: str, where: str = "Liberty") -> Group:
    tokens = _tokens(text, where)
    pos = 0

    def expect(token: str) -> None:
        nonlocal pos
        if pos >= len(tokens) or tokens[pos] != token:
            found = tokens[pos] if pos < len(tokens) else "end of file"
            raise CharError(f"{where}: expected {token!r}, found {found!r}")
        pos += 1

    def statement(parent: Group) -> None:
        nonlocal pos
        name = tokens[pos]
        pos += 1
        if pos < len(tokens) and tokens[pos] == ":":
            pos += 1
            value = tokens[pos]
            if value in _PUNCTUATION:
                raise CharError(f"{where}: expected a value for {name}, found {value!r}")
            pos += 1
            expect(";")
            parent.attributes[name] = _unquote(value)
            return
        expect("(")
        args = []
        while tokens[pos] != ")":
            if args:
                expect(",")
            if tokens[pos] in _PUNCTUATION:
                raise CharError(f"{where}: expected a value in {name} (...), found {tokens[pos]!r}")
            args.append(_unquote(tokens[pos]))
            pos += 1
        pos += 1
        if pos < len(tokens) and tokens[pos] == "{":
            pos += 1
            group = Group(name, args)
            while tokens[pos] != "}":
                statement(group)
            pos += 1
            parent.groups.append(group)
        else:
            if pos < len(tokens) and tokens[pos] == ";":
                pos += 1
            parent.attributes[name] = args

    top = Group("", [])
    try:
        while pos < len(tokens):
            statement(top)
    except IndexError:
        raise CharError(f"{where}: Liberty ends inside a statement") from None
    return top.one("library")


def read(path: Path) -> Group:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no such Liberty (python -m elbrix.char liberty)") from None
    return parse(text, str(path))


def numbers(text: str) -> list[float]:
    return [float(v) for v in text.replace(",", " ").split()]


def table(group: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and the rows of values of one table group."""
    return (numbers(group.attributes["index_1"][0]), numbers(group.attributes["index_2"][0]),
            [numbers(row) for row in group.attributes["values"]])
