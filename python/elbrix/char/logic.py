"""Liberty functions: parse, evaluate, and find the timing arcs with their side-input states.

Grammar (Liberty): ! and postfix ' invert; ^ is xor; & * and a plain space are and; | + are or;
0 and 1 are constants. Precedence from high to low: invert, xor, and, or.
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

# An expression is a nested tuple: ("var", name) ("const", 0|1) ("not", e) ("and"|"or"|"xor", a, b).
Expr = tuple
# A side-input state: ((pin, level), ...) in the cell's input order.
State = tuple[tuple[str, int], ...]

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])\b|(.))")


class ExpressionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    out = []
    for match in _TOKEN.finditer(text):
        name, const, op = match.groups()
        if name or const:
            out.append(name or const)
        elif op and not op.isspace():
            if op not in "!'^&*|+()":
                raise ExpressionError(f"unknown character {op!r} in {text!r}")
            out.append(op)
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.pos = 0

    def peek(self) -> str | None:
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise ExpressionError(f"unexpected end of {self.text!r}")
        self.pos += 1
        return token

    def parse(self) -> Expr:
        if not self.tokens:
            raise ExpressionError("empty function")
        expr = self.or_expr()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.peek()!r} in {self.text!r}")
        return expr

    def or_expr(self) -> Expr:
        expr = self.and_expr()
        while self.peek() in ("|", "+"):
            self.take()
            expr = ("or", expr, self.and_expr())
        return expr

    def and_expr(self) -> Expr:
        expr = self.xor_expr()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return expr
            # anything else starts another operand: juxtaposition is and
            expr = ("and", expr, self.xor_expr())

    def xor_expr(self) -> Expr:
        expr = self.unary()
        while self.peek() == "^":
            self.take()
            expr = ("xor", expr, self.unary())
        return expr

    def unary(self) -> Expr:
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        expr = self.primary()
        while self.peek() == "'":
            self.take()
            expr = ("not", expr)
        return expr

    def primary(self) -> Expr:
        token = self.take()
        if token == "(":
            expr = self.or_expr()
            if self.take() != ")":
                raise ExpressionError(f"missing ')' in {self.text!r}")
            return expr
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", token):
            return ("var", token)
        raise ExpressionError(f"unexpected {token!r} in {self.text!r}")


def parse(text: str) -> Expr:
    return _Parser(text).parse()


def evaluate(expr: Expr, levels: dict[str, int]) -> int:
    op = expr[0]
    if op == "var":
        return levels[expr[1]]
    if op == "const":
        return expr[1]
    if op == "not":
        return 1 - evaluate(expr[1], levels)
    a, b = evaluate(expr[1], levels), evaluate(expr[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def variables(expr: Expr) -> set[str]:
    if expr[0] == "var":
        return {expr[1]}
    if expr[0] == "const":
        return set()
    return set().union(*(variables(e) for e in expr[1:]))


def to_verilog(expr: Expr) -> str:
    op = expr[0]
    if op == "var":
        return expr[1]
    if op == "const":
        return f"1'b{expr[1]}"
    if op == "not":
        return f"~{to_verilog(expr[1])}"  # a binary operand comes in parentheses already
    symbol = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({to_verilog(expr[1])} {symbol} {to_verilog(expr[2])})"


def condition(levels: State) -> str:
    """Liberty `when` text of one state, e.g. 'A&!B'; '1' for the empty state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels) or "1"


@dataclass(frozen=True)
class ArcGroup:
    """One Liberty timing group: related input to output with one sense, over its side states."""

    related: str
    output: str
    sense: str  # "positive_unate" or "negative_unate"
    states: tuple[State, ...]  # side-input states, each sensitising the arc with this sense
    when: str | None  # set where the input is binate for this output (the group covers a part)

    @property
    def name(self) -> str:
        suffix = "" if self.when is None else "_" + self.sense.split("_")[0]
        return f"{self.related}_{self.output}{suffix}"

    def input_edge(self, output_edge: str) -> str:
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


def arc_groups(inputs: tuple[str, ...], output: str, expr: Expr) -> list[ArcGroup]:
    """Timing groups of one output: for each input of its function, the side states that make
    the output follow it, grouped by sense. Inputs outside the function are held low."""
    support = variables(expr)
    groups = []
    for related in inputs:
        if related not in support:
            continue
        side = [p for p in inputs if p != related and p in support]
        by_sense: dict[str, list[State]] = {"positive_unate": [], "negative_unate": []}
        for values in itertools.product((0, 1), repeat=len(side)):
            state = tuple(zip(side, values))
            levels = dict(state)
            low = evaluate(expr, {**levels, related: 0})
            high = evaluate(expr, {**levels, related: 1})
            if low != high:
                by_sense["positive_unate" if high else "negative_unate"].append(state)
        senses = [s for s in by_sense if by_sense[s]]
        for sense in senses:
            states = tuple(by_sense[sense])
            when = None
            if len(senses) > 1:
                when = "|".join(f"({condition(s)})" if len(states) > 1 else condition(s) for s in states)
            groups.append(ArcGroup(related, output, sense, states, when))
    return groups


def full_vector(inputs: tuple[str, ...], state: State, related: str | None = None,
                level: int = 0) -> dict[str, int]:
    """Levels of every input: the state's side inputs, the related input at `level`, others low."""
    levels = {pin: 0 for pin in inputs}
    levels.update(dict(state))
    if related is not None:
        levels[related] = level
    return levels
