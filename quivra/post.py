"""Common entry of the post scripts that signoff runs after a deck."""

import os
import sys


def main(bench, record, compute):
    """Print the figures that compute(path, environment) returns, or fail on a bad record.

    A missing or garbled record, or a missing corner variable, gives exit status 1, so the
    run gives no value rather than a wrong one.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = compute(os.path.join(folder, record), os.environ)
    except (OSError, KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
