# Angle wrapping

import numpy as np


def wrap_180(degrees):
    """Angle in [-180, 180)."""
    return np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0


def wrap_360(degrees):
    """Angle in [0, 360).

    np.mod can round a tiny negative angle up to exactly 360, which is
    folded back to 0.
    """
    wrapped = np.mod(np.asarray(degrees, dtype=float), 360.0)
    return np.where(wrapped >= 360.0, wrapped - 360.0, wrapped)
