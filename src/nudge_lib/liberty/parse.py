"""Liberty reader: one pass of a compiled regular-expression tokenizer, then a
recursive-descent parser over the token list.

Statements: ``name : value ;``, ``name (args) ;``, ``name (args) { ... }``,
``define (...) ;`` and ``/* comments */`` (kept as Comment children where they
stand between statements, dropped inside a statement). A backslash at the end
of a line is a line continuation, inside a quoted string as well; there the
backslash and the line end are taken out, as OpenSTA does, and the value
holds the string without them.
A semicolon may be left out only at a line end followed by another
statement or a '}', as OpenSTA allows and some kit files need. A bus range
in brackets (``pin (A[7:0])``) is one word. Every entry of index_1, index_2,
index_3 and values, in any group, must be a decimal number (``1e-3``, ``-.5``,
``5.``); anything else is a syntax error at that entry. Any syntax error raises
LibertySyntaxError with file, line and column (both 1-based); nothing is
returned.
"""

from __future__ import annotations

import os
import re
import zlib

from .model import Attr, Comment, Complex, Define, Group, Library

__all__ = ["LibertyError", "LibertyReadError", "LibertySyntaxError", "read", "parse_text"]


class LibertyError(Exception):
    """Base of the errors raised by nudge_lib.liberty."""


class LibertyReadError(LibertyError):
    """The file cannot be read as Liberty text; the message names the file."""

    def __init__(self, filename: str, message: str):
        super().__init__(f"{filename}: {message}")
        self.filename = filename
        self.reason = message


class LibertySyntaxError(LibertyReadError):
    """Syntax error at a place in the file; ``line`` and ``column`` count from 1."""

    def __init__(self, filename: str, line: int, column: int, message: str):
        LibertyError.__init__(self, f"{filename}:{line}:{column}: {message}")
        self.filename, self.line, self.column, self.reason = filename, line, column, message


# a table row as the kit and the writer spell it ("0.72, 1.44") is told apart from other
# strings while the text is tokenized, because matching every row again afterwards added about
# a tenth to the parse time
_PLAIN_NUMBER = r"-?+[0-9]++\.?+[0-9]*+(?:[eE][-+]?+[0-9]++)?+"

_TOKEN = re.compile(r"""
    (?P<ws>(?:\s+|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<numbers>"%s(?:,[ ]%s)*+")
  | (?P<str>"[^"\\\n]*(?:(?:\\\r\n|\\.)[^"\\\n]*)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/\[]+|\[[^\]\s"]*\]|\[|/(?!\*)|\\(?![ \t]*\r?\n))+)
  | (?P<bad>.)
""" % (_PLAIN_NUMBER, _PLAIN_NUMBER), re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\\r?\n")

# table lists hold decimal numbers only. OpenSTA warns on a leading '+' and takes nan and inf
# without a word, so all three are refused here. Rows the tokenizer took as numbers are not
# matched again.
_TABLE_LISTS = frozenset({"index_1", "index_2", "index_3", "values"})
_NUMBER = r"-?+(?:[0-9]++\.?+[0-9]*+|\.[0-9]++)(?:[eE][-+]?+[0-9]++)?+"
_GAP = r"(?:[\s,]|\\\r?\n)"
_NUMBER_LIST = re.compile(rf'"?{_GAP}*+(?:{_NUMBER}(?:{_GAP}++{_NUMBER})*+{_GAP}*+)?+"?')
_ONE_NUMBER = re.compile(_NUMBER)
_ENTRY = re.compile(r'(?:[^\s,"\\]|\\(?!\r?\n))+')

_EOF = ("eof", "", -1)


def _value(tok) -> str:
    """Text of a word or string token; a string loses its backslash-newline continuations."""
    text = tok[1]
    if tok[0] == "str" and "\\" in text:
        text = _CONTINUATION.sub("", text)
    return text


def _position(text: str, pos: int) -> tuple[int, int]:
    line = text.count("\n", 0, pos) + 1
    return line, pos - (text.rfind("\n", 0, pos) + 1) + 1


class _Parser:
    def __init__(self, text: str, filename: str):
        self.text, self.filename = text, filename
        self.toks = self._tokenize()
        self.i = 0

    def error(self, pos: int, message: str):
        line, col = _position(self.text, pos)
        return LibertySyntaxError(self.filename, line, col, message)

    def _tokenize(self) -> list[tuple[str, str, int]]:
        toks = []
        append = toks.append
        for m in _TOKEN.finditer(self.text):
            kind = m.lastgroup
            if kind == "ws":
                continue
            if kind == "bad":
                pos, ch = m.start(), m.group()
                if ch == '"':
                    raise self.error(pos, "unterminated string (a string ends on its line unless the line ends in '\\')")
                if self.text.startswith("/*", pos):
                    raise self.error(pos, "unterminated comment")
                raise self.error(pos, f"unexpected character {ch!r}")
            append((kind, m.group(), m.start()))
        append(_EOF[:2] + (len(self.text),))
        return toks

    def next(self) -> tuple[str, str, int]:
        """Next token, skipping comments (used inside a statement)."""
        toks = self.toks
        while toks[self.i][0] == "comment":
            self.i += 1
        tok = toks[self.i]
        if tok[0] != "eof":
            self.i += 1
        return tok

    def end_of(self, tok) -> int:
        return tok[2] + len(tok[1])

    @staticmethod
    def show(tok) -> str:
        return "end of file" if tok[0] == "eof" else repr(tok[1])

    def peek(self) -> int:
        """Index of the next token that is not a comment."""
        j, toks = self.i, self.toks
        while toks[j][0] == "comment":
            j += 1
        return j

    def end_statement(self, after) -> None:
        """Consume the ';' that ends a statement. Like OpenSTA, a line end may
        stand in for it when another statement follows (some kit files lack
        it after ``area``, the fakeram files before a '}'); at the end of file
        or with more on the same line it is required."""
        j = self.peek()
        kind, text, pos = self.toks[j]
        if kind == "punct" and text == ";":
            self.i = j + 1
            return
        end = self.end_of(after)
        if (kind == "word" or text == "}") and "\n" in self.text[end:pos]:
            return
        raise self.error(end, f"missing ';' after {after[1][:40]!r} (found {self.show(self.toks[j])})")

    def statements(self, group: Group, open_tok) -> None:
        """Statements up to the '}' that closes ``group``."""
        toks, children = self.toks, group.children
        while True:
            kind, text, pos = toks[self.i]
            if kind == "comment":
                children.append(Comment(text[2:-2]))
                self.i += 1
                continue
            if kind == "punct" and text == "}":
                self.i += 1
                return
            if kind == "eof":
                line, col = _position(self.text, open_tok[2])
                raise self.error(pos, f"unbalanced brace: '{{' of {group.label()} at line {line}, "
                                      f"column {col} is not closed before the end of file")
            children.append(self.statement())

    def statement(self):
        name_tok = self.next()
        kind, name, pos = name_tok
        if kind != "word":
            raise self.error(pos, f"expected an attribute or group name, found {self.show(name_tok)}")
        tok = self.next()
        if tok[1] == ":" and tok[0] == "punct":
            value = self.next()
            if value[0] not in ("word", "str", "numbers"):
                raise self.error(value[2] if value[0] != "eof" else self.end_of(tok),
                                 f"expected a value for {name}, found {self.show(value)}")
            self.end_statement(value)
            return Attr(name, _value(value))
        if tok[1] == "(" and tok[0] == "punct":
            args, close = self.args(tok, name)
            j = self.peek()
            if self.toks[j][:2] == ("punct", "{"):
                self.i = j + 1
                g = Group(name, args)
                self.statements(g, self.toks[j])
                return g
            self.end_statement(close)
            return Define(args) if name == "define" else Complex(name, args)
        raise self.error(tok[2] if tok[0] != "eof" else self.end_of(name_tok),
                         f"expected ':' or '(' after {name!r}, found {self.show(tok)}")

    def not_a_number(self, name: str, tok) -> LibertySyntaxError:
        """The error at the first entry of a table list token that is not a number."""
        for m in _ENTRY.finditer(tok[1]):
            if not _ONE_NUMBER.fullmatch(m.group()):
                return self.error(tok[2] + m.start(), f"{name} entry {m.group()!r} is not a number")
        return self.error(tok[2], f"{name} entry {tok[1][:40]!r} is not a list of numbers")

    def args(self, open_tok, name: str = "") -> tuple[list[str], tuple]:
        numbers = name in _TABLE_LISTS
        args: list[str] = []
        while True:
            tok = self.next()
            kind, text, pos = tok
            if kind == "numbers":
                args.append(text)
                continue
            if numbers and kind in ("str", "word") and not _NUMBER_LIST.fullmatch(text):
                raise self.not_a_number(name, tok)
            if kind == "str":
                args.append(_value(tok))
            elif kind == "word":
                args.append(text)
            elif kind == "punct" and text == ",":
                continue
            elif kind == "punct" and text == ")":
                return args, tok
            elif kind == "eof":
                raise self.error(open_tok[2], "unbalanced parenthesis: '(' is not closed before the end of file")
            else:
                raise self.error(pos, f"unexpected {text!r} in an argument list")

    def library(self) -> Library:
        toks = self.toks
        leading = []
        while toks[self.i][0] == "comment":
            leading.append(Comment(toks[self.i][1][2:-2]))
            self.i += 1
        if toks[self.i][0] == "eof":
            raise self.error(toks[self.i][2], "empty file: no library group")
        start = toks[self.i]
        top = self.statement()
        if not isinstance(top, Group) or top.type != "library":
            raise self.error(start[2], f"expected 'library (name) {{', found {start[1]!r}")
        lib = Library(top.type, top.args, top.children, leading)
        while toks[self.i][0] == "comment":
            lib.trailing.append(Comment(toks[self.i][1][2:-2]))
            self.i += 1
        if toks[self.i][0] != "eof":
            raise self.error(toks[self.i][2], f"unexpected {toks[self.i][1]!r} after the end of the library group")
        return lib


def parse_text(text: str, filename: str = "<string>") -> Library:
    """Parse Liberty text; raises LibertySyntaxError."""
    return _Parser(text, filename).library()


def _gunzip(data: bytes, filename: str) -> bytes:
    out, rest = [], data
    while rest:
        d = zlib.decompressobj(wbits=31)
        try:
            out.append(d.decompress(rest))
        except zlib.error as exc:
            raise LibertyReadError(filename, f"bad gzip data: {exc}") from None
        if not d.eof:
            text = b"".join(out).decode("utf-8", "surrogateescape")
            line, col = _position(text, len(text))
            raise LibertySyntaxError(filename, line, col,
                                     "truncated gzip file: compressed data ends before its end marker")
        rest = d.unused_data.lstrip(b"\0")
    return b"".join(out)


def read(path) -> Library:
    """Read a .lib or .lib.gz file (gzip is recognised by its magic bytes).

    A missing file raises FileNotFoundError naming the path; a truncated .gz
    and any syntax error raise LibertySyntaxError with file, line and column.
    """
    filename = os.fspath(path)
    with open(filename, "rb") as f:
        data = f.read()
    if data[:2] == b"\x1f\x8b":
        data = _gunzip(data, filename)
    return parse_text(data.decode("utf-8", "surrogateescape"), filename)
