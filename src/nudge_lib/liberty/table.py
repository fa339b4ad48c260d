"""NumPy view of a Liberty table group (cell_rise, cell_fall, rise_transition,
fall_transition, rise_constraint, fall_constraint, rise_power, ...).

Shapes: ``values`` is always 2-D, ``(len(index_1), len(index_2))``. A 1-D
table (a template with variable_1 only) has ``index_2 = None`` and values of
shape ``(n, 1)``; a scalar table has ``index_1 = index_2 = None`` and shape
``(1, 1)``. Rows follow index_1, columns index_2, as in the ``values`` rows of
the file. Tables with index_3 are not handled (ValueError).
"""

from __future__ import annotations

import numpy as np

from .model import Complex, Group, format_number, quote

__all__ = ["Table"]


def _numbers(c: Complex) -> list[str]:
    return [v for a in c.values() for v in a.replace(",", " ").split()]


def _index_text(index: np.ndarray) -> list[str]:
    return [quote(", ".join(format_number(x) for x in index))]


class Table:
    """Read and change one table group through NumPy arrays."""

    def __init__(self, group: Group, index_1, index_2, values, variable_1=None, variable_2=None,
                 template: Group | None = None):
        self.group = group
        self.index_1 = None if index_1 is None else np.asarray(index_1, dtype=float)
        self.index_2 = None if index_2 is None else np.asarray(index_2, dtype=float)
        self.values = np.asarray(values, dtype=float)
        self.variable_1, self.variable_2 = variable_1, variable_2
        self.template = template
        self._read_values = self.values.copy()
        self._read_text = None

    @classmethod
    def of(cls, group: Group, lib: Group | None = None) -> Table:
        """Table of ``group``; index_1/index_2 missing in the group come from the
        library's template named by the group's argument (lib is needed then)."""
        template = None
        if group.args and group.name != "scalar" and lib is not None:
            found = [g for g in lib.children if isinstance(g, Group)
                     and g.type.endswith("_template") and g.name == group.name]
            template = found[0] if len(found) == 1 else None
        if group.complex("index_3", None) or (template and template.complex("index_3", None)):
            raise ValueError(f"{group.label()}: tables with index_3 are not handled")

        def index(k):
            c = group.complex(f"index_{k}", None)
            if c is None and template is not None:
                c = template.complex(f"index_{k}", None)
            if c is None:
                if template is None and group.args and group.name != "scalar" and k == 1:
                    raise ValueError(f"{group.label()}: no index_1 in the group and no template "
                                     f"{group.name} in the library (or no library given)")
                return None
            return np.array(_numbers(c), dtype=float)

        i1, i2 = index(1), index(2)
        if i1 is None and i2 is not None:
            raise ValueError(f"{group.label()}: index_2 without index_1")
        text = np.array(_numbers(group.complex("values")), dtype=object)
        shape = (1 if i1 is None else len(i1), 1 if i2 is None else len(i2))
        if text.size != shape[0] * shape[1]:
            raise ValueError(f"{group.label()}: {text.size} values for a {shape[0]}x{shape[1]} table")
        text = text.reshape(shape)
        var = lambda k: template.attr(f"variable_{k}", None) if template is not None else None
        t = cls(group, i1, i2, text.astype(float), var(1), var(2), template)
        t._read_text = text
        return t

    @classmethod
    def new(cls, type: str, template_name: str, index_1, index_2, values) -> Table:
        """A new table group ``type (template_name) { index_1 ...; index_2 ...; values ...; }``,
        always carrying its own index_1 (and index_2 unless it is None). Returns
        the Table; put ``table.group`` into a timing or power group."""
        i1 = np.asarray(index_1, dtype=float)
        i2 = None if index_2 is None else np.asarray(index_2, dtype=float)
        v = np.asarray(values, dtype=float).reshape(len(i1), 1 if i2 is None else len(i2))
        g = Group(type, [template_name], [Complex("index_1", _index_text(i1))])
        if i2 is not None:
            g.children.append(Complex("index_2", _index_text(i2)))
        g.children.append(Complex("values", []))
        t = cls(g, i1, i2, v)
        t.write_back()
        return t

    @property
    def shape(self) -> tuple[int, int]:
        return self.values.shape

    def interp(self, x1, x2=None):
        """Bilinear interpolation at (x1, x2); see interp2."""
        return interp2(self.index_1, self.index_2, self.values, x1, x2)

    def write_back(self) -> None:
        """Put values back into the group, one quoted row per index_1 entry (one
        string for a 1-D table). Entries equal to what was read keep their text.
        index_1/index_2 are written into the group only where they differ from
        what the group (or its template) had."""
        g = self.group
        shape = (1 if self.index_1 is None else len(self.index_1),
                 1 if self.index_2 is None else len(self.index_2))
        if self.values.shape != shape:
            raise ValueError(f"{g.label()}: values shape {self.values.shape} does not fit the index "
                             f"lengths {shape}")
        for k, index in ((1, self.index_1), (2, self.index_2)):
            if index is None:
                continue
            c = g.complex(f"index_{k}", None)
            if c is None and self.template is not None:
                c = self.template.complex(f"index_{k}", None)
            old = None if c is None else np.array(_numbers(c), dtype=float)
            if old is None or old.shape != index.shape or not np.array_equal(old, index):
                g.set_complex(f"index_{k}", _index_text(index), before="values")
        text = np.empty(shape, dtype=object)
        same = (self._read_text is not None and self._read_values.shape == shape)
        for pos, x in np.ndenumerate(self.values):
            if same and (x == self._read_values[pos]):
                text[pos] = self._read_text[pos]
            else:
                text[pos] = format_number(x)
        rows = [", ".join(text.ravel())] if self.index_2 is None else [", ".join(r) for r in text]
        g.set_complex("values", [quote(r) for r in rows])
        self._read_values, self._read_text = self.values.copy(), text


def _axis(index, x):
    x = np.asarray(x, dtype=float)
    if index is None or len(index) == 1:
        return np.zeros(x.shape, dtype=int), np.zeros(x.shape)
    index = np.asarray(index, dtype=float)
    i = np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def interp2(index_1, index_2, values, x1, x2=None):
    """Bilinear interpolation of a table at (x1, x2); outside the grid the end interval extends
    linearly, as OpenSTA does. x2 is ignored for a 1-D table (index_2 None). Scalars give a float,
    arrays broadcast."""
    i, t = _axis(index_1, x1)
    j, u = _axis(index_2, 0.0 if x2 is None else x2)
    v = np.asarray(values, dtype=float)
    if v.ndim == 1:
        v = v[:, None]
    ni, nj = v.shape
    i1, j1 = np.minimum(i + 1, ni - 1), np.minimum(j + 1, nj - 1)
    r = ((1 - t) * (1 - u) * v[i, j] + t * (1 - u) * v[i1, j]
         + (1 - t) * u * v[i, j1] + t * u * v[i1, j1])
    return float(r) if np.ndim(r) == 0 else r
