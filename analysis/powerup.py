import numpy as np

from analysis.pipeline import average
from analysis.waves import MeasurementError, rising_edges, sample_at


def supply_reached(time, supply, level, share=0.99):
    """First time the supply rises through share of its corner value."""
    if level <= 0:
        raise MeasurementError("the corner supply must be positive")
    crossings = rising_edges(time, np.asarray(supply, dtype=float), share * level)
    if crossings.size == 0:
        raise MeasurementError(f"the supply never reaches {share:.0%} of {level} V")
    return float(crossings[0])


def wake_error_pct(time, supply, current, level, delay, settled_window):
    """Error of a current a fixed delay after the supply is up, against its own settled value.

    The settled value is the mean over settled_window, given as (start, stop), which must lie
    after the instant read.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and current must be equal, ordered records")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("the current is not finite")
    instant = supply_reached(time, supply, level) + delay
    start, stop = settled_window
    if instant >= start:
        raise MeasurementError("the settled window must follow the instant read")
    settled = average(time, current, start, stop)
    if settled == 0:
        raise MeasurementError("the settled current is zero")
    return 100.0 * (float(sample_at(time, current, instant)[0]) / settled - 1.0)
