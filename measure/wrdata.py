"""Reader for ngspice `wrdata` files."""

import numpy as np


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path, ncols=None, with_names=False):
    """Read an ngspice ``wrdata`` file into numpy arrays.

    ``wrdata`` writes, for every vector, its scale column followed by the
    vector's value: one column for a real vector (``ncols = 2`` columns per
    group) or a real and an imaginary column for a complex one (``ncols = 3``,
    as after ``ac``).  With ``set wr_vecnames`` the first line holds names.

    Parameters
    ----------
    path : file name.
    ncols : columns per vector group, 2 (real) or 3 (complex).  When None it
        is taken from the header if there is one, otherwise it is inferred
        from which choice makes every group's scale column repeat the first.
    with_names : also return the vector names from the header (or None).

    Returns
    -------
    x : 1-D float array, the scale (time, frequency, sweep).
    y : 2-D array of shape (number of vectors, number of points), float for
        real vectors, complex for ``ncols = 3``.
    names : list of str or None, only when ``with_names`` is true.

    Raises ValueError on an empty file, a line that does not parse as numbers,
    a row of the wrong length, or groups whose scale columns differ.
    """
    rows = []
    header = None
    with open(path, "r", encoding="ascii", errors="strict") as fh:
        for lineno, line in enumerate(fh, 1):
            toks = line.split()
            if not toks:
                continue  # wrdata separates sweeps of a nested analysis with blank lines
            if all(_is_number(t) for t in toks):
                rows.append([float(t) for t in toks])
                continue
            if header is None and not rows and not any(_is_number(t) for t in toks):
                header = toks
                continue
            raise ValueError(f"{path}:{lineno}: cannot parse line: {line.rstrip()!r}")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    width = len(rows[0])
    for i, r in enumerate(rows):
        if len(r) != width:
            raise ValueError(f"{path}: data row {i + 1} has {len(r)} columns, the first has {width}")
    data = np.array(rows, dtype=float)

    if header is not None and len(header) != width:
        raise ValueError(f"{path}: header has {len(header)} names for {width} columns")

    def groups_ok(n):
        if width % n:
            return False
        return all(np.array_equal(data[:, 0], data[:, k]) for k in range(n, width, n))

    if ncols is None:
        if header is not None:
            # a complex vector's name is written twice after its scale name
            ncols = 3 if width >= 3 and header[1] == header[2] else 2
        else:
            fits = [n for n in (2, 3) if groups_ok(n)]
            if len(fits) != 1:
                raise ValueError(f"{path}: {width} columns; cannot tell real from complex, pass ncols")
            ncols = fits[0]
    if ncols not in (2, 3):
        raise ValueError(f"ncols must be 2 (real) or 3 (complex), got {ncols}")
    if width % ncols:
        raise ValueError(f"{path}: {width} columns is not a multiple of ncols={ncols}")
    if not groups_ok(ncols):
        raise ValueError(f"{path}: the scale columns of the vector groups differ (wrong ncols?)")

    x = data[:, 0].copy()
    if ncols == 2:
        y = data[:, 1::2].T.copy()
    else:
        y = (data[:, 1::3] + 1j * data[:, 2::3]).T.copy()
    names = None
    if header is not None:
        names = [header[k] for k in range(1, width, ncols)]
    if with_names:
        return x, y, names
    return x, y
