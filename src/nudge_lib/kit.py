"""Kit paths and cell netlists for ASAP7.

Paths are read from the environment at call time: $PDK_ROOT for the netlist,
models and OSDI binary, $FLOW_HOME for the kit Liberty. Nothing here holds a
path of one machine.

The extracted netlist (asap7sc7p5t_28_R.sp) is parsed once per file version
and cached. `cell_netlist` returns the text ngspice reads with OSDI: the cell's
subcircuit and every subcircuit it instantiates (its PM_ parts), device lines
renamed to start with N, no W= on devices, no `$...` trailing tokens, and the
kit file's licence header at the top.
"""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping


class KitError(Exception):
    """A kit name, corner, cell, variable or file that the kit does not have."""


KITS = ("asap7",)
CORNERS = {"tt": "TT", "ff": "FF", "ss": "SS"}

NETLIST_NAME = "asap7sc7p5t_28_R.sp"
SEQ_LIB_NAME = "asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib"

# The flow's platform configuration names the Liberty files of each corner (design review D4).
PLATFORM_CONFIG = "config.mk"
PLATFORM_CORNERS = {"tt": "TC", "ff": "BC", "ss": "WC"}
PRIMARY_VT = "RVT"          # config.mk: VT_LIST defaults to RVT; the project is R-flavour only


# names


def check_kit(name: str) -> str:
    """Return `name` if it is a kit the project supports, else raise KitError."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; supported: {', '.join(KITS)}")
    return name


def check_corner(corner: str) -> str:
    """Return the model-file corner name (TT, FF, SS) for `corner` (tt, ff, ss)."""
    try:
        return CORNERS[corner]
    except (KeyError, TypeError):
        raise KitError(
            f"unknown corner {corner!r}; supported: {', '.join(CORNERS)}"
        ) from None


# paths


def _env_dir(var: str) -> Path:
    value = os.environ.get(var)
    if not value:
        raise KitError(f"environment variable {var} is not set")
    return Path(value)


def pdk_root() -> Path:
    """$PDK_ROOT."""
    return _env_dir("PDK_ROOT")


def flow_home() -> Path:
    """$FLOW_HOME."""
    return _env_dir("FLOW_HOME")


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def netlist_path() -> Path:
    """$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp."""
    return _existing(pdk_root() / "asap7" / "netlist" / NETLIST_NAME, "kit netlist")


def model_path(corner: str) -> Path:
    """$PDK_ROOT/asap7/models/ngspice/7nm_{TT,FF,SS}.pm."""
    name = f"7nm_{check_corner(corner)}.pm"
    return _existing(pdk_root() / "asap7" / "models" / "ngspice" / name, "model file")


def osdi_path() -> Path:
    """$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi."""
    return _existing(
        pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi", "OSDI binary"
    )


def seq_lib_path(corner: str) -> Path:
    """$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{TT,FF,SS}_nldm_220123.lib."""
    name = SEQ_LIB_NAME.format(corner=check_corner(corner))
    path = flow_home() / "platforms" / "asap7" / "lib" / "NLDM" / name
    return _existing(path, "kit Liberty")


def platform_dir() -> Path:
    """$FLOW_HOME/platforms/asap7 (the flow's PLATFORM_DIR)."""
    return flow_home() / "platforms" / "asap7"


_MAKE_ASSIGN = re.compile(r"^(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|\+=|=)\s*(.*)$")
_MAKE_REF = re.compile(r"\$\(([A-Za-z_][A-Za-z0-9_]*)\)")


def make_variables(text: str) -> dict[str, str]:
    """The variable assignments of a makefile, unexpanded, in file order.

    Backslash-newline joins lines; `#` starts a comment. `=` and `:=` set, `?=` sets an unset
    variable, `+=` appends. Conditionals are not evaluated: every assignment counts, as read.
    Lines that are not assignments ($(foreach ...), ifeq, endif) are skipped.
    """
    out: dict[str, str] = {}
    for line in re.sub(r"\\\n", " ", text).splitlines():
        line = line.split("#", 1)[0].strip()
        m = _MAKE_ASSIGN.match(line)
        if not m:
            continue
        name, op, value = m.group(1), m.group(2), " ".join(m.group(3).split())
        if op == "?=" and name in out:
            continue
        out[name] = f"{out[name]} {value}".strip() if op == "+=" and name in out else value
    return out


def make_expand(value: str, variables: Mapping[str, str], source: str, depth: int = 0) -> str:
    """Expand $(NAME) references; a reference to an unknown variable or a make function is an error."""
    if depth > 20:
        raise KitError(f"{source}: variable references nest too deep in {value!r}")

    def ref(m: re.Match) -> str:
        name = m.group(1)
        if name not in variables:
            raise KitError(f"{source}: variable {name} is not defined")
        return make_expand(variables[name], variables, source, depth + 1)

    text = _MAKE_REF.sub(ref, value)
    if "$(" in text:
        raise KitError(f"{source}: cannot expand {value!r} (a make function)")
    return text


def platform_lib_files(corner: str) -> list[Path]:
    """The NLDM Liberty files the flow's platform configuration names for a corner.

    Read from $FLOW_HOME/platforms/asap7/config.mk: the corner's `*_NLDM_LIB_FILES_T` and
    `*_NLDM_DFF_LIB_FILE_T` templates (tt = TC, ff = BC, ss = WC), PLACEHOLDER replaced by the
    primary VT tag as the makefile makes it (`$(patsubst %VT, %, RVT)`, that is `R`), $(LIB_DIR)
    expanded from the makefile with PLATFORM_DIR = $FLOW_HOME/platforms/asap7. Each file named
    once, in the makefile's order; a file that is not there is a KitError.
    """
    check_corner(corner)
    pdir = platform_dir()
    config = _existing(pdir / PLATFORM_CONFIG, "platform configuration")
    variables = make_variables(config.read_text(encoding="utf-8"))
    variables["PLATFORM_DIR"] = str(pdir)
    tag = PRIMARY_VT[: -len("VT")]
    prefix = PLATFORM_CORNERS[corner]
    out: list[Path] = []
    for name in (f"{prefix}_NLDM_LIB_FILES_T", f"{prefix}_NLDM_DFF_LIB_FILE_T"):
        if name not in variables:
            raise KitError(f"{config}: no variable {name}")
        for word in make_expand(variables[name], variables, str(config)).split():
            path = Path(word.replace("PLACEHOLDER", tag))
            if path not in out:
                out.append(_existing(path, f"kit Liberty named by {name} in {config}"))
    if not out:
        raise KitError(f"{config}: no Liberty file named for corner {corner}")
    return out


# netlist parsing


@dataclass(frozen=True)
class Subckt:
    """One .subckt of a netlist.

    `lines` are the body's logical lines in file order: `+` continuation lines
    joined to the line they continue, comment and blank lines dropped, text
    otherwise as read. `index` is the subcircuit's position in its file.
    """

    name: str
    ports: tuple[str, ...]
    lines: tuple[str, ...]
    index: int = 0


@dataclass(frozen=True)
class Netlist:
    """A parsed netlist: its leading comment block and its subcircuits."""

    header: tuple[str, ...]
    subckts: Mapping[str, Subckt]


def _leading_comments(lines: list[str]) -> tuple[str, ...]:
    """The comment lines at the top of a file, up to the first line that is not one.

    In the kit netlist this is the licence block: it ends at the first blank line.
    """
    out = []
    for line in lines:
        if not line.startswith("*"):
            break
        out.append(line)
    return tuple(out)


def _logical_lines(lines: list[str], source: str) -> Iterable[tuple[int, str]]:
    """Yield (first line number, logical line); `+` lines join the line before."""
    current: str | None = None
    start = 0
    for number, raw in enumerate(lines, 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise KitError(f"{source}:{number}: continuation line with nothing to continue")
            current = f"{current} {stripped[1:].strip()}"
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def parse_netlist(text: str, source: str = "<text>") -> Netlist:
    """Parse SPICE netlist text into its leading comment block and subcircuits.

    Subcircuit names are kept as written and looked up exactly. Lines outside
    any .subckt are ignored. A nested .subckt, a .ends with no .subckt, a
    .subckt with no .ends or a name defined twice is a KitError naming
    `source` and the line.
    """
    lines = text.splitlines()
    subckts: dict[str, Subckt] = {}
    name: str | None = None
    ports: tuple[str, ...] = ()
    body: list[str] = []
    opened = 0
    for number, line in _logical_lines(lines, source):
        head = line.split(None, 1)[0].lower()
        if head == ".subckt":
            if name is not None:
                raise KitError(f"{source}:{number}: .subckt inside .subckt {name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise KitError(f"{source}:{number}: .subckt without a name")
            name, ports, body, opened = tokens[1], tuple(tokens[2:]), [], number
        elif head == ".ends":
            if name is None:
                raise KitError(f"{source}:{number}: .ends without .subckt")
            if name in subckts:
                raise KitError(f"{source}:{opened}: subcircuit {name} defined twice")
            subckts[name] = Subckt(name, ports, tuple(body), len(subckts))
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise KitError(f"{source}:{opened}: .subckt {name} has no .ends")
    return Netlist(_leading_comments(lines), subckts)


@functools.lru_cache(maxsize=4)
def _read_cached(path: str, mtime_ns: int, size: int) -> Netlist:
    text = Path(path).read_text(encoding="utf-8", errors="strict")
    return parse_netlist(text, source=path)


def read_netlist(path: str | os.PathLike | None = None) -> Netlist:
    """Parse a netlist file (default: the kit netlist); cached per file version."""
    p = netlist_path() if path is None else _existing(Path(path), "netlist")
    st = p.stat()
    return _read_cached(str(p), st.st_mtime_ns, st.st_size)


def read_subckts(path: str | os.PathLike | None = None) -> dict[str, Subckt]:
    """Subcircuits of a netlist file by name (default: the kit netlist); parse cached."""
    return dict(read_netlist(path).subckts)


def licence_header(path: str | os.PathLike | None = None) -> tuple[str, ...]:
    """The comment lines that open a netlist file (in the kit netlist, its BSD licence)."""
    return read_netlist(path).header


# OSDI-ready cell text


_W_PARAM = re.compile(r"^w=", re.IGNORECASE)


def instance_subckt(line: str) -> str:
    """The subcircuit name of an X line: its last token that is not a parameter."""
    tokens = strip_trailing(line).split()
    names = [t for t in tokens[1:] if "=" not in t]
    if not names:
        raise KitError(f"instance line names no subcircuit: {line}")
    return names[-1]


def strip_trailing(line: str) -> str:
    """Drop the `$...` tokens (extraction coordinates and layers) and all after them."""
    tokens = line.split()
    for i, token in enumerate(tokens):
        if token.startswith("$"):
            tokens = tokens[:i]
            break
    return " ".join(tokens)


def osdi_line(line: str) -> str:
    """One body line made ready for ngspice with OSDI.

    M devices become N devices (M0 -> NM0); W= is dropped from N devices;
    `$...` trailing tokens are dropped from every line. An N line passes through
    with the same edits, so the function can be applied twice.
    """
    text = strip_trailing(line)
    tokens = text.split()
    if not tokens:
        return text
    first = tokens[0][0].lower()
    if first == "m":
        tokens[0] = "N" + tokens[0]
        first = "n"
    if first == "n":
        tokens = [tokens[0]] + [t for t in tokens[1:] if not _W_PARAM.match(t)]
    return " ".join(tokens)


def subckt_closure(subckts: Mapping[str, Subckt], cell: str) -> list[Subckt]:
    """The cell's subcircuit and every subcircuit it instantiates, in file order."""
    if cell not in subckts:
        raise KitError(f"unknown cell {cell!r}: no .subckt of that name in the netlist")
    seen: dict[str, Subckt] = {}
    todo = [cell]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        if name not in subckts:
            raise KitError(f"cell {cell}: subcircuit {name} is instantiated but not defined")
        sub = subckts[name]
        seen[name] = sub
        for line in sub.lines:
            if line[0] in "xX":
                todo.append(instance_subckt(line))
    return sorted(seen.values(), key=lambda s: s.index)


def subckt_text(sub: Subckt, body: Iterable[str] | None = None) -> list[str]:
    """A subcircuit as text lines: .subckt line, body, .ends."""
    lines = [" ".join([".subckt", sub.name, *sub.ports])]
    lines.extend(sub.lines if body is None else body)
    lines.append(".ends")
    return lines


def osdi_cell_lines(subckts: Mapping[str, Subckt], cell: str) -> list[str]:
    """OSDI-ready text lines of the cell and its parts, one blank line between subcircuits."""
    out: list[str] = []
    for sub in subckt_closure(subckts, cell):
        out.extend(subckt_text(sub, [osdi_line(l) for l in sub.lines]))
        out.append("")
    return out


def cell_netlist(cell: str, path: str | os.PathLike | None = None) -> str:
    """OSDI-ready netlist text of one cell from the kit netlist (or `path`).

    Licence header of the source file first, then a note of what was changed,
    then the PM_ subcircuits and the cell's own, in file order.
    """
    netlist = read_netlist(path)
    source = Path(path).name if path is not None else NETLIST_NAME
    body = osdi_cell_lines(netlist.subckts, cell)
    note = [
        f"* {cell} from {source}, ready for ngspice with OSDI (bsimcmg.osdi):",
        "* devices renamed M... -> NM..., W= dropped, $... extraction tokens dropped.",
    ]
    return "\n".join([*netlist.header, "", *note, "", *body])


def cell_ports(cell: str, path: str | os.PathLike | None = None) -> list[str]:
    """The cell's ports in .subckt order."""
    subckts = read_netlist(path).subckts
    if cell not in subckts:
        raise KitError(f"unknown cell {cell!r}: no .subckt of that name in the netlist")
    return list(subckts[cell].ports)
