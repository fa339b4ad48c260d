"""The project header of a corner, read from that corner's kit SEQ file, and the kit interface of
each cell, read from the one file of the flow's platform configuration that holds it (design
review D4).

Nothing here is restated: units, thresholds, slew derate, operating conditions, nom_*, voltage_map,
the lu_table_templates, the normalized_driver_waveforms and the licence comment all come from the
kit file at run time. Every cell the project writes at a corner is written against this header.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from nudge_lib import kit
from nudge_lib.liberty import parse
from nudge_lib.liberty.model import Group

UNIT_RE = re.compile(r"^\s*\"?\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*\"?\s*$")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class HeaderError(ValueError):
    """A header attribute the project needs is missing or unreadable."""


def unit_scale(text: str, base: str) -> float:
    """'1ps' with base 's' gives 1e-12; '1kohm' with base 'ohm' gives 1e3."""
    m = UNIT_RE.match(text)
    if not m or not m.group(2).lower().endswith(base):
        raise HeaderError(f"unit '{text}' is not a multiple of {base}")
    num = float(m.group(1) or 1)
    prefix = m.group(2)[: -len(base)]
    if prefix not in PREFIX and prefix.lower() not in PREFIX:
        raise HeaderError(f"unit '{text}' has an unknown prefix")
    return num * PREFIX.get(prefix, PREFIX.get(prefix.lower(), 1.0))


@dataclass
class Header:
    corner: str
    library: Group                         # the kit's library group, cells removed
    vdd: float
    temp: float
    time_unit: float                       # seconds
    cap_unit: float                        # farads
    thresholds: dict[str, float]           # the *_pct_* attributes, in percent
    slew_derate: float
    waveforms: dict[str | None, np.ndarray] = field(default_factory=dict)
    waveform_index: np.ndarray | None = None      # slews of the waveform rows, time units
    waveform_levels: np.ndarray | None = None     # normalized voltages

    def driver_times(self, name: str | None, slew: float) -> tuple[np.ndarray, np.ndarray]:
        """Times (time units, from the start of the edge) at the normalized voltages, for a slew.

        Rows of the normalized_driver_waveform are interpolated linearly in slew; a slew outside
        the table's rows is an error.
        """
        if name not in self.waveforms:
            raise HeaderError(f"no normalized_driver_waveform named {name!r}")
        table = self.waveforms[name]
        idx = self.waveform_index
        if not (idx[0] <= slew <= idx[-1]):
            raise HeaderError(f"slew {slew} is outside the driver waveform rows {idx[0]}..{idx[-1]}")
        times = np.array([np.interp(slew, idx, table[:, k]) for k in range(table.shape[1])])
        return times, self.waveform_levels

    def template(self, name: str) -> Group:
        return self.library.group("lu_table_template", name)


def _num(group: Group, name: str) -> float:
    value = group.attr(name, None)
    if value is None:
        raise HeaderError(f"header attribute {name} is missing")
    try:
        return float(value)
    except ValueError as e:
        raise HeaderError(f"header attribute {name} = {value!r} is not a number") from e


def _floats(text: str) -> np.ndarray:
    return np.array([float(v) for v in text.replace('"', "").replace("\\", "").split(",") if v.strip()])


THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
]


def header_from_library(lib: Group, corner: str) -> Header:
    head = lib.copy()
    for cell in list(head.groups("cell")):
        head.remove(cell)
    cond_name = head.attr("default_operating_conditions", None)
    if cond_name is None:
        raise HeaderError("header has no default_operating_conditions")
    cond = head.group("operating_conditions", cond_name)
    cap = head.complex("capacitive_load_unit", None)
    if cap is None:
        raise HeaderError("header attribute capacitive_load_unit is missing")
    cap_unit = float(cap.args[0]) * unit_scale(cap.args[1], "f")
    waveforms: dict[str | None, np.ndarray] = {}
    index = levels = None
    for g in head.groups("normalized_driver_waveform"):
        name = g.attr("driver_waveform_name", None)
        i1 = _floats(g.complex("index_1").args[0])
        i2 = _floats(g.complex("index_2").args[0])
        vals = np.array([_floats(row) for row in g.complex("values").args])
        if vals.shape != (len(i1), len(i2)):
            raise HeaderError(f"normalized_driver_waveform {name!r} has values of shape {vals.shape}")
        if index is not None and (not np.array_equal(index, i1) or not np.array_equal(levels, i2)):
            raise HeaderError("normalized_driver_waveforms differ in their indices")
        index, levels = i1, i2
        waveforms[name] = vals
    if not waveforms:
        raise HeaderError("header has no normalized_driver_waveform")
    return Header(
        corner=corner,
        library=head,
        vdd=_num(cond, "voltage"),
        temp=_num(cond, "temperature"),
        time_unit=unit_scale(head.attr("time_unit"), "s"),
        cap_unit=cap_unit,
        thresholds={t: _num(head, t) for t in THRESHOLDS},
        slew_derate=_num(head, "slew_derate_from_library"),
        waveforms=waveforms,
        waveform_index=index,
        waveform_levels=levels,
    )


@lru_cache(maxsize=None)
def _read_cached(path: str, mtime_ns: int, size: int) -> Group:
    return parse.read(path)


def kit_library(path: Path) -> Group:
    """A kit Liberty file (.lib or .lib.gz), parsed once per file version."""
    st = Path(path).stat()
    return _read_cached(str(path), st.st_mtime_ns, st.st_size)


@lru_cache(maxsize=None)
def seq_library(corner: str) -> Group:
    kit.check_corner(corner)
    return kit_library(kit.seq_lib_path(corner))


def project_header(corner: str) -> Header:
    return header_from_library(seq_library(corner), corner)


def cell_library(corner: str, cell: str) -> tuple[Path, Group]:
    """The one kit file of the platform configuration that holds the cell, and its library group.

    Every file kit.platform_lib_files names for the corner is searched. No file or more than one
    is a KitError naming the cell and the files.
    """
    files = kit.platform_lib_files(corner)
    found = [(p, lib) for p in files for lib in [kit_library(p)] if lib.groups("cell", cell)]
    if len(found) != 1:
        held = ", ".join(p.name for p, _ in found) if found else "none of them"
        raise kit.KitError(f"cell {cell} must be in exactly one of the platform's {corner} Liberty files "
                           f"({', '.join(p.name for p in files)}); it is in {held}")
    return found[0]


def cell_interface(corner: str, cell: str) -> Group:
    """The cell's kit group (the interface is read from it; its numbers are never written)."""
    path, lib = cell_library(corner, cell)
    found = lib.groups("cell", cell)
    if len(found) != 1:
        raise kit.KitError(f"cell {cell} is defined {len(found)} times in {path.name}")
    return found[0]
