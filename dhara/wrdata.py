import pathlib

import numpy as np


def read_columns(path, error, columns=None, min_rows=2):
    """Numbers of the file as an array of rows. Every fault in the file raises `error`, the
    caller's exception class."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as e:
        raise error(f"cannot read {path}: {e.strerror}")
    rows = []
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise error(f"{path}:{n}: garbled line: {line.strip()[:60]!r}")
        if columns is not None and len(vals) != columns:
            raise error(f"{path}:{n}: expected {columns} columns, found {len(vals)}")
        if rows and len(vals) != len(rows[0]):
            raise error(f"{path}:{n}: {len(vals)} columns where the first row has {len(rows[0])}")
        rows.append(vals)
    if len(rows) < min_rows:
        raise error(f"{path}: too few points ({len(rows)})")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise error(f"{path}: nan or inf in the data")
    return a
