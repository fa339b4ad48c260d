"""Liberty object model: groups, simple and complex attributes, defines, comments.

Values keep the text they were read with, quotes included, so a value nobody
changed is written out exactly as read. Helpers that return a value
(``Group.attr``, ``Group.name``) give it unquoted.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Iterator

__all__ = [
    "Attr", "Comment", "Complex", "Define", "Group", "Library",
    "format_number", "quote", "unquote",
]

_MISSING = object()
_PLAIN_WORD = re.compile(r"[A-Za-z0-9_.+\-]+\Z")


def unquote(text: str) -> str:
    """Strip one pair of surrounding double quotes, if there is one."""
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def quote(text: str) -> str:
    """Put double quotes around text (no escaping: Liberty has none)."""
    return '"' + text + '"'


def format_number(x: float) -> str:
    """Shortest text that reads back as the same float ("61", "60.68", "1e-05")."""
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"Liberty has no text for the number {x!r}")
    if x == int(x) and abs(x) < 1e16:
        return str(int(x))
    return repr(x)


def _value_text(value, old: str | None = None) -> str:
    """Text for a value set from Python: numbers as shortest round-trip digits;
    strings as given, quoted when the old value was quoted or when needed."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if not isinstance(value, str):
        return format_number(value)
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value
    if (old is not None and old.startswith('"')) or not _PLAIN_WORD.match(value):
        return quote(value)
    return value


@dataclass(slots=True)
class Attr:
    """Simple attribute ``name : value ;``; value is the text as read."""
    name: str
    value: str

    @property
    def text(self) -> str:
        return unquote(self.value if isinstance(self.value, str) else format_number(self.value))

    def number(self) -> float:
        return float(self.text)


@dataclass(slots=True)
class Complex:
    """Complex attribute ``name (arg, arg) ;``; args are the texts as read."""
    name: str
    args: list[str]

    def values(self) -> list[str]:
        return [unquote(a) for a in self.args]

    def numbers(self) -> list[float]:
        """All numbers in the args, row after row ("1, 2", "3, 4" -> 1 2 3 4)."""
        return [float(v) for a in self.args for v in unquote(a).replace(",", " ").split()]


@dataclass(slots=True)
class Define:
    """``define (attribute_name, group_name, type) ;``"""
    args: list[str]


@dataclass(slots=True)
class Comment:
    """``/* text */``; text is what stands between the delimiters."""
    text: str


@dataclass(slots=True, eq=False, repr=False)
class Group:
    """``type (args) { children }``; children keep their order."""
    type: str
    args: list[str] = field(default_factory=list)
    children: list = field(default_factory=list)

    def __repr__(self) -> str:
        return f"{type(self).__name__}({self.type!r}, {self.args!r}, <{len(self.children)} children>)"

    @property
    def name(self) -> str:
        """First argument, unquoted; "" for an unnamed group such as ``timing ()``."""
        return unquote(self.args[0]) if self.args else ""

    def label(self) -> str:
        return f"{self.type}({','.join(unquote(a) for a in self.args)})"

    def groups(self, type: str | None = None, name: str | None = None) -> list[Group]:
        """Direct child groups, filtered by type and name when given."""
        return [c for c in self.children if isinstance(c, Group)
                and (type is None or c.type == type) and (name is None or c.name == name)]

    def group(self, type: str, name: str | None = None) -> Group:
        """The one direct child group of that type (and name); KeyError if none or several."""
        found = self.groups(type, name)
        if len(found) != 1:
            what = f"{type}({name})" if name is not None else type
            raise KeyError(f"{self.label()}: {len(found)} {what} groups, expected exactly one")
        return found[0]

    def walk(self) -> Iterator[Group]:
        """This group and all groups below it, depth first, in file order."""
        stack = [self]
        while stack:
            g = stack.pop()
            yield g
            stack.extend(reversed([c for c in g.children if isinstance(c, Group)]))

    def _find(self, kind, name):
        for c in self.children:
            if isinstance(c, kind) and c.name == name:
                return c
        return None

    def attr(self, name: str, default=_MISSING) -> str:
        """Value of the simple attribute, unquoted; KeyError naming it when missing and no default."""
        a = self._find(Attr, name)
        if a is None:
            if default is _MISSING:
                raise KeyError(f"{self.label()}: no attribute {name}")
            return default
        return a.text

    def set_attr(self, name: str, value) -> Attr:
        """Replace the value of the simple attribute in place, or add it before the first child group."""
        a = self._find(Attr, name)
        if a is not None:
            a.value = _value_text(value, a.value)
            return a
        a = Attr(name, _value_text(value))
        self._insert(a)
        return a

    def complex(self, name: str, default=_MISSING) -> Complex:
        """The first complex attribute of that name; KeyError naming it when missing and no default."""
        c = self._find(Complex, name)
        if c is None:
            if default is _MISSING:
                raise KeyError(f"{self.label()}: no complex attribute {name}")
            return default
        return c

    def set_complex(self, name: str, args: list[str], before: str | None = None) -> Complex:
        """Replace the args of the complex attribute, or add it (before the complex
        attribute named ``before`` if there is one, else before the first child group)."""
        c = self._find(Complex, name)
        if c is not None:
            c.args = list(args)
            return c
        c = Complex(name, list(args))
        ref = self._find(Complex, before) if before else None
        if ref is not None:
            self.children.insert(self._index(ref), c)
        else:
            self._insert(c)
        return c

    def _index(self, child) -> int:
        for i, c in enumerate(self.children):
            if c is child:
                return i
        raise ValueError(f"{self.label()}: {child!r} is not a child")

    def _insert(self, child) -> None:
        for i, c in enumerate(self.children):
            if isinstance(c, Group):
                self.children.insert(i, child)
                return
        self.children.append(child)

    def remove(self, child) -> None:
        """Remove this very child object (by identity, not by equality)."""
        del self.children[self._index(child)]

    def copy(self) -> Group:
        """Deep copy."""
        new = type(self).__new__(type(self))
        new.type, new.args = self.type, list(self.args)
        new.children = [_copy_child(c) for c in self.children]
        if isinstance(self, Library):
            new.leading = [Comment(c.text) for c in self.leading]
            new.trailing = [Comment(c.text) for c in self.trailing]
        return new


def _copy_child(c):
    if isinstance(c, Group):
        return c.copy()
    if isinstance(c, Attr):
        return Attr(c.name, c.value)
    if isinstance(c, Complex):
        return Complex(c.name, list(c.args))
    if isinstance(c, Define):
        return Define(list(c.args))
    return Comment(c.text)


@dataclass(slots=True, eq=False, repr=False)
class Library(Group):
    """The root group (type "library"). ``leading`` holds the comments before
    ``library (...)`` (the licence text), ``trailing`` those after its ``}``."""
    leading: list[Comment] = field(default_factory=list)
    trailing: list[Comment] = field(default_factory=list)

    def cells(self) -> list[Group]:
        return self.groups("cell")

    def cell(self, name: str) -> Group:
        return self.group("cell", name)

    def template(self, name: str) -> Group:
        """The table template (lu_table_template, power_lut_template, ...) of that name."""
        found = [g for g in self.children if isinstance(g, Group)
                 and g.type.endswith("_template") and g.name == name]
        if len(found) != 1:
            raise KeyError(f"{self.label()}: {len(found)} table templates named {name}, expected exactly one")
        return found[0]
