"""Liberty Boolean expressions: identifiers and evaluation.

Operators: ! and ' (postfix) for NOT, ^ for XOR, * & and a blank between operands for AND, + | for
OR, parentheses, the constants 0 and 1. A blank between operands is an AND, so "A B" is A*B and
"AB" is one identifier.
"""
from __future__ import annotations

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(\S))")


class ExpressionError(ValueError):
    """An expression that does not parse."""


def _tokens(expr: str) -> list[tuple[str, str]]:
    out: list[tuple[str, str]] = []
    pos = 0
    text = expr.strip().strip('"')
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", m.group(2)))
        else:
            out.append(("op", m.group(3)))
    return out


class _Parser:
    def __init__(self, expr: str):
        self.expr = expr
        self.toks = _tokens(expr)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else ("end", "")

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        node = self.orx()
        if self.peek()[0] != "end":
            raise ExpressionError(f"unexpected {self.peek()[1]!r} in {self.expr!r}")
        return node

    def orx(self):
        node = self.andx()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            node = ("or", node, self.andx())
        return node

    def andx(self):
        node = self.xorx()
        while True:
            tok = self.peek()
            if tok in (("op", "*"), ("op", "&")):
                self.take()
                node = ("and", node, self.xorx())
            elif tok[0] in ("id", "const") or tok in (("op", "!"), ("op", "(")):
                node = ("and", node, self.xorx())     # a blank between operands
            else:
                return node

    def xorx(self):
        node = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        tok = self.take()
        if tok == ("op", "!"):
            node = ("not", self.unary())
        elif tok == ("op", "("):
            node = self.orx()
            if self.take() != ("op", ")"):
                raise ExpressionError(f"missing ')' in {self.expr!r}")
        elif tok[0] == "id":
            node = ("id", tok[1])
        elif tok[0] == "const":
            node = ("const", int(tok[1]))
        else:
            raise ExpressionError(f"unexpected {tok[1]!r} in {self.expr!r}")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def parse(expr: str):
    return _Parser(expr).parse()


def _eval(node, values) -> int:
    kind = node[0]
    if kind == "id":
        if node[1] not in values:
            raise ExpressionError(f"no value for {node[1]}")
        return 1 if values[node[1]] else 0
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - _eval(node[1], values)
    a, b = _eval(node[1], values), _eval(node[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def evaluate(expr: str, values: dict[str, int]) -> int:
    return _eval(parse(expr), values)


def identifiers(expr: str) -> list[str]:
    seen: list[str] = []
    for kind, text in _tokens(expr):
        if kind == "id" and text not in seen:
            seen.append(text)
    return seen
