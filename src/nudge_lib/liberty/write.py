"""Liberty writer. Two spaces of indent a level, as in the ASAP7 kit files;
``values`` written one row a line with backslash continuations; every value
goes out with the text it holds (as read, or as set from Python).

``write`` goes through a temporary file in the target folder and a rename, so
a failure never leaves half a file and the old file stays as it was.
"""

from __future__ import annotations

import contextlib
import gzip
import os
import tempfile
from typing import Iterator

from .model import Attr, Comment, Complex, Define, Group, Library, format_number

__all__ = ["dumps", "write"]

INDENT = "  "


def _text(value) -> str:
    return value if isinstance(value, str) else format_number(value)


def _complex_text(c: Complex, ind: str) -> str:
    args = [_text(a) for a in c.args]
    if c.name == "values" and args:
        rows = f", \\\n{ind}{INDENT}".join(args)
        return f"{ind}values ( \\\n{ind}{INDENT}{rows} \\\n{ind});\n"
    return f"{ind}{c.name} ({', '.join(args)});\n"


def _group_lines(g: Group, level: int) -> Iterator[str]:
    ind = INDENT * level
    yield f"{ind}{g.type} ({', '.join(g.args)}) {{\n"
    inner = ind + INDENT
    for c in g.children:
        if isinstance(c, Attr):
            yield f"{inner}{c.name} : {_text(c.value)};\n"
        elif isinstance(c, Complex):
            yield _complex_text(c, inner)
        elif isinstance(c, Group):
            yield from _group_lines(c, level + 1)
        elif isinstance(c, Comment):
            yield f"{inner}/*{c.text}*/\n"
        elif isinstance(c, Define):
            yield f"{inner}define ({', '.join(c.args)});\n"
        else:
            raise TypeError(f"{g.label()}: cannot write child {c!r}")
    yield f"{ind}}}\n"


def _lines(lib: Group) -> Iterator[str]:
    for c in getattr(lib, "leading", ()):
        yield f"/*{c.text}*/\n\n"
    yield from _group_lines(lib, 0)
    for c in getattr(lib, "trailing", ()):
        yield f"/*{c.text}*/\n"


def dumps(lib: Library) -> str:
    """Liberty text of the library (or of any group, written at level 0)."""
    return "".join(_lines(lib))


@contextlib.contextmanager
def atomic_file(path):
    """A binary file that replaces path only once it is complete: it is written under a temporary
    name in the same folder and renamed over path; on any failure the temporary file is removed
    and an existing file at path is left untouched. An existing file's mode is kept. A folder
    that does not exist is a FileNotFoundError naming it."""
    path = os.fspath(path)
    folder = os.path.dirname(os.path.abspath(path))
    # checked here, because mkstemp's own error names the temporary file instead of the folder
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"cannot write {path}: no folder {folder}")
    try:
        mode = os.stat(path).st_mode & 0o7777
    except FileNotFoundError:
        umask = os.umask(0)
        os.umask(umask)
        mode = 0o666 & ~umask
    fd, tmp = tempfile.mkstemp(dir=folder, prefix="." + os.path.basename(path) + ".", suffix=".tmp")
    try:
        with open(fd, "wb") as raw:
            yield raw
            raw.flush()
            os.fsync(raw.fileno())
        os.chmod(tmp, mode)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise


def write(lib: Library, path) -> None:
    """Write the library to path (gzip-compressed when path ends in .gz), through atomic_file:
    a failure never leaves half a file, and an existing file at path stays as it was."""
    with atomic_file(path) as raw:
        if os.fspath(path).endswith(".gz"):
            with gzip.GzipFile(filename="", mode="wb", fileobj=raw, mtime=0) as z:
                for chunk in _lines(lib):
                    z.write(chunk.encode("utf-8", "surrogateescape"))
        else:
            for chunk in _lines(lib):
                raw.write(chunk.encode("utf-8", "surrogateescape"))
