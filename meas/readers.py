"""Simulator data readers."""

import os

import numpy as np

from .waveform import MeasureError


def _pair_columns(names, ncol):
    """Map header names to columns: list of (name, col, is_complex).

    ngspice 45 writes a complex vector as two columns (real, imaginary) and
    repeats its name over both; a header naming it once is accepted too. The
    scale (time or frequency) is always one real column.
    """
    # Join repeated names into pairs
    groups = []
    for name in names:
        if len(groups) > 0 and groups[-1][0] == name and groups[-1][1] == 1 and len(groups) > 1:
            groups[-1][1] = 2
        else:
            groups.append([name, 1])
    if sum(n for _, n in groups) == ncol:
        widths = [n for _, n in groups]
    elif 1 + 2 * (len(groups) - 1) == ncol:
        widths = [1] + [2] * (len(groups) - 1)
    else:
        raise MeasureError(
            f"{len(names)} names but {ncol} columns: not wrdata with "
            "wr_singlescale and wr_vecnames")
    out, col = [], 0
    for (name, _), w in zip(groups, widths):
        out.append((name, col, w == 2))
        col += w
    return out


def read_wrdata(path, min_rows=2):
    """Read an ngspice wrdata file into a dict name -> numpy array.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`:
    the first line holds the vector names, then one row a point, the scale
    first. Real vectors take one column; complex ones (.ac) take two, real
    then imaginary, and come back as complex arrays. Names keep their case.
    Raises MeasureError on a missing file, a non-numeric or ragged line, a
    repeated name, or fewer than min_rows rows.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file: {path}")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise MeasureError(f"empty data file: {path}")
    names, rows = lines[0], lines[1:]
    # Parse numeric rows
    ncol = len(rows[0]) if rows else 0
    data = np.empty((len(rows), ncol))
    for n, row in enumerate(rows):
        if len(row) != ncol:
            raise MeasureError(f"{path}:{n + 2}: {len(row)} columns, expected {ncol}")
        try:
            data[n] = [float(x) for x in row]
        except ValueError:
            raise MeasureError(f"{path}:{n + 2}: non-numeric line") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, need {min_rows}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    # Split into vectors
    out = {}
    for name, col, cplx in _pair_columns(names, ncol):
        if name in out:
            raise MeasureError(f"{path}: vector {name} named twice")
        out[name] = data[:, col] + 1j * data[:, col + 1] if cplx else data[:, col]
    return out


def columns(path, count, min_rows=2):
    """Read a wrdata file and return its first `count` vectors, in order."""
    vecs = read_wrdata(path, min_rows)
    if len(vecs) < count:
        raise MeasureError(f"{path}: {len(vecs)} vectors, need {count}")
    return list(vecs.values())[:count]


def read_figures(path):
    """Read `name = value` lines (as ngspice `print x > file` writes them).

    Returns a dict with lower-case names. Blank lines and lines starting
    with '*' or '#' are skipped; `name value` is accepted too. Raises
    MeasureError on a missing file or a line that is not one name and one
    number.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing figures file: {path}")
    out = {}
    with open(path, encoding="ascii", errors="replace") as fh:
        for n, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            parts = text.replace("=", " ").split()
            try:
                if len(parts) != 2:
                    raise ValueError
                out[parts[0].lower()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not `name = number`") from None
    return out


def read_table(path, min_rows=1):
    """Read a wrdata file as its header names and rows, no pairing of names.

    For a plot written whole (`wrdata FILE all`), where vectors of another
    length or a repeated scale make the names no guide to complex pairs.
    Returns (names, rows) with rows a 2-D array, one column a name. Raises
    MeasureError on a missing file, a ragged or non-numeric line, a header
    whose count differs from the columns, or fewer than min_rows rows.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file: {path}")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} data rows, need {min_rows}")
    names, rows = lines[0], lines[1:]
    data = np.empty((len(rows), len(names)))
    for n, row in enumerate(rows):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{n + 2}: {len(row)} columns, header names {len(names)}")
        try:
            data[n] = [float(x) for x in row]
        except ValueError:
            raise MeasureError(f"{path}:{n + 2}: non-numeric line") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return names, data
