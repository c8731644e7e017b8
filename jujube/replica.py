"""Early replica measurements"""

import numpy as np

from jujube.measure import MeasurementError as ReplicaError
from jujube.measure import falling_edges, rising_edges


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level, linearly interpolated."""
    return (rising_edges if rising else falling_edges)(time, voltage, level)


def thermometer_code(levels, supply):
    """Count of TDC outputs above half supply; every output must be at a clear level."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ReplicaError("no TDC outputs")
    if not np.all(np.isfinite(levels)):
        raise ReplicaError("TDC output is not a number")
    if supply <= 0:
        raise ReplicaError("supply must be positive")

    # Refuse outputs caught between the rails
    undecided = (levels > 0.3 * supply) & (levels < 0.7 * supply)
    if np.any(undecided):
        stages = ", ".join(f"q{k}" for k in np.nonzero(undecided)[0])
        raise ReplicaError(f"TDC outputs not settled at sampling: {stages}")
    return int(np.count_nonzero(levels >= 0.5 * supply))


def capture_edges(time, data, clock, late, level):
    """Data edge, clock edge and Late edge of the first capture after data rises, in seconds.

    The clock edge is the last one before that Late edge. It can come a few ps before the data
    edge, because the flop samples a little after its clock edge.
    """
    data_edges = crossings(time, data, level)
    if data_edges.size == 0:
        raise ReplicaError("data never rises")
    data_edge = data_edges[0]

    # Skip Late edges from before the data edge
    late_edges = crossings(time, late, level)
    late_edges = late_edges[late_edges > data_edge]
    if late_edges.size == 0:
        raise ReplicaError("Late never rises after data")
    late_edge = late_edges[0]

    # Take the clock edge before Late
    clock_edges = crossings(time, clock, level)
    clock_edges = clock_edges[clock_edges < late_edge]
    if clock_edges.size == 0:
        raise ReplicaError("no clock edge before Late")
    return data_edge, clock_edges[-1], late_edge


def clear_of_aperture(delays, growth=0.1):
    """Mask of clock-to-Late delays within growth of the shortest, so the flop resolved at once."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise ReplicaError("no delays")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ReplicaError("delay is not a positive number")
    return delays <= (1 + growth) * delays.min()


def code_at_edge(offsets, codes, stages=32):
    """Code where the clock edge meets the data edge, from a line through unsaturated codes.

    Returns the code at zero offset and the fitted stage delay in the unit of offsets.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.ndim != 1 or offsets.shape != codes.shape:
        raise ReplicaError("offsets and codes must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise ReplicaError("offset or code is not a number")
    if np.any((codes < 0) | (codes > stages)):
        raise ReplicaError(f"code outside 0 to {stages}")

    # Keep codes the chain resolved
    inside = (codes > 0) & (codes < stages)
    if np.unique(offsets[inside]).size < 2:
        raise ReplicaError("fewer than two unsaturated codes at distinct offsets")
    slope, intercept = np.polyfit(offsets[inside], codes[inside], 1)
    if slope <= 0:
        raise ReplicaError("code does not grow as the clock edge moves later")
    return float(intercept), float(1.0 / slope)
