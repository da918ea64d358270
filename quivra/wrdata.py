"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np


class WrdataError(ValueError):
    pass


def read(path):
    """Return a dict of column name to numpy array; the first column is the scale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error}") from error

    if not header or not rows:
        raise WrdataError(f"{path}: no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise WrdataError(f"{path}: a row does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WrdataError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: non-finite value")

    return {name: data[:, index] for index, name in enumerate(header)}
