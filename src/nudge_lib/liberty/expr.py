"""Liberty Boolean expressions: parse, identifiers, evaluation and truth tables.

Precedence, high to low (as OpenSTA): ! and postfix ', then ^, then * & and a blank between
operands (AND), then + | (OR). Constants 0 and 1. A blank between operands is an AND, so "A B" is
A*B and "AB" is one identifier.
"""

from __future__ import annotations

import re

import numpy as np

__all__ = ["ExpressionError", "parse", "identifiers", "evaluate", "truth_table"]


class ExpressionError(ValueError):
    """An expression that does not parse, or lacks a value for one of its identifiers."""


_BTOKEN = re.compile(r"\s*(?:(?P<id>[A-Za-z_][\w.\[\]]*)|(?P<const>[01])(?![\w.])|(?P<op>[!'*&+|^()]))")


def _bool_tokens(text: str) -> list[tuple[str, str]]:
    toks, pos, text = [], 0, text.rstrip()
    while pos < len(text):
        m = _BTOKEN.match(text, pos)
        if not m:
            raise ExpressionError(f"bad Boolean expression {text!r} at {pos}")
        toks.append((m.lastgroup, m.group(m.lastgroup)))
        pos = m.end()
    return toks


class _BoolParser:
    def __init__(self, text: str):
        self.toks, self.i, self.text = _bool_tokens(text), 0, text

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else ("end", "")

    def fail(self):
        raise ExpressionError(f"bad Boolean expression {self.text!r}")

    def parse(self):
        e = self.or_()
        if self.i != len(self.toks):
            self.fail()
        return e

    def or_(self):
        e = self.and_()
        while self.peek()[1] in ("+", "|"):
            self.i += 1
            e = ("|", e, self.and_())
        return e

    def and_(self):
        e = self.xor_()
        while True:
            kind, t = self.peek()
            if t in ("*", "&"):
                self.i += 1
            elif not (kind in ("id", "const") or t in ("!", "(")):
                return e
            e = ("&", e, self.xor_())

    def xor_(self):
        e = self.unary()
        while self.peek()[1] == "^":
            self.i += 1
            e = ("^", e, self.unary())
        return e

    def unary(self):
        if self.peek()[1] == "!":
            self.i += 1
            return ("!", self.unary())
        kind, t = self.peek()
        self.i += 1
        if kind == "id":
            e = ("id", t)
        elif kind == "const":
            e = ("const", t == "1")
        elif t == "(":
            e = self.or_()
            if self.peek()[1] != ")":
                self.fail()
            self.i += 1
        else:
            self.fail()
        while self.peek()[1] == "'":
            self.i += 1
            e = ("!", e)
        return e


def _names(e, out: set) -> set:
    if e[0] == "id":
        out.add(e[1])
    elif e[0] != "const":
        for x in e[1:]:
            _names(x, out)
    return out


def _eval(e, env: dict, n: int) -> np.ndarray:
    op = e[0]
    if op == "id":
        return env[e[1]]
    if op == "const":
        return np.full(n, e[1])
    if op == "!":
        return ~_eval(e[1], env, n)
    a, b = _eval(e[1], env, n), _eval(e[2], env, n)
    return a & b if op == "&" else a | b if op == "|" else a ^ b


def _truth_table(e, names: tuple[str, ...]) -> np.ndarray:
    n = 1 << len(names)
    rows = np.arange(n)
    env = {v: ((rows >> k) & 1).astype(bool) for k, v in enumerate(names)}
    return _eval(e, env, n)




def parse(text: str):
    """The expression tree of a Liberty Boolean expression (surrounding quotes allowed)."""
    return _BoolParser(text.strip().strip('"')).parse()


def identifiers(text: str) -> list[str]:
    """Identifiers in order of first use."""
    seen: list[str] = []
    for kind, t in _bool_tokens(text.strip().strip('"')):
        if kind == "id" and t not in seen:
            seen.append(t)
    return seen


def evaluate(text: str, values: dict[str, int]) -> int:
    """The expression's value (0 or 1) for the given identifier values."""
    tree = parse(text)
    missing = _names(tree, set()) - set(values)
    if missing:
        raise ExpressionError(f"no value for {', '.join(sorted(missing))} in {text!r}")
    env = {k: np.array([bool(v)]) for k, v in values.items()}
    return int(_eval(tree, env, 1)[0])


def truth_table(tree, names: tuple[str, ...]) -> np.ndarray:
    return _truth_table(tree, names)
