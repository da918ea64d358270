"""Start-up time of the modulator from its supply ramp."""

import numpy as np


class StartupError(ValueError):
    pass


def startup_time(edges, bits, common_modes, target, tolerance, ramp_start):
    """Time from the ramp until every common mode holds and the bits toggle.

    edges are the decision instants, bits the decisions there, and
    common_modes a list of arrays sampled at the same instants. A common mode
    holds from the first edge after which it stays within tolerance of target.
    """
    edges = np.asarray(edges, dtype=float)
    bits = np.asarray(bits)
    if edges.size < 3 or bits.shape != edges.shape:
        raise StartupError("edges and bits must be equal arrays of three or more")

    held = edges[0]
    for common_mode in common_modes:
        common_mode = np.asarray(common_mode, dtype=float)
        if common_mode.shape != edges.shape:
            raise StartupError("a common mode is not sampled at the edges")
        outside = np.nonzero(np.abs(common_mode - target) > tolerance)[0]
        if outside.size:
            if outside[-1] == edges.size - 1:
                raise StartupError("a common mode is still outside its band at the end")
            held = max(held, edges[outside[-1] + 1])

    changes = np.nonzero(np.diff(bits) != 0)[0]
    changes = changes[edges[changes + 1] >= held]
    if changes.size == 0:
        raise StartupError("the bitstream never toggles once the common modes hold")
    toggled = edges[changes[0] + 1]

    return float(toggled - ramp_start)
