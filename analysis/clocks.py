import numpy as np

from analysis.waves import MeasurementError, falling_edges, rising_edges

GRID = 1e-12


def _on(time, grid, phase, complement, threshold):
    """True where either device of a transmission gate driven by the pair conducts."""
    return (np.interp(grid, time, phase) > threshold) | (np.interp(grid, time, complement) < threshold)


def _runs(state):
    """Start and stop indices of each run of equal values."""
    change = np.nonzero(np.diff(state))[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [state.size]))
    return starts, stops


def non_overlap(time, p1, p1b, p2, p2b, supply):
    """Shortest time between one phase's switches going off and the other's coming on.

    A phase is on while its true line is above half the supply or its complement below it,
    which is when either device of its transmission gates conducts. An overlap counts as a
    negative gap. Every hand-over in the record is measured, in both directions.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs rising time points")
    threshold = supply / 2
    grid = np.arange(time[0], time[-1], GRID)
    first = _on(time, grid, p1, p1b, threshold)
    second = _on(time, grid, p2, p2b, threshold)
    if first.all() or second.all():
        raise MeasurementError("a phase never turns off")

    # 1: only p1 on, 2: only p2 on, 0: neither, 3: both
    state = first.astype(int) + 2 * second.astype(int)
    starts, stops = _runs(state)
    values = state[starts]
    gaps = {(1, 2): [], (2, 1): []}
    owner = None
    pending = 0.0
    for value, start, stop in zip(values, starts, stops):
        length = (stop - start) * GRID
        if value in (1, 2):
            if owner is not None and owner != value:
                gaps[(owner, value)].append(pending)
            owner, pending = value, 0.0
        elif value == 0:
            pending = length
        else:
            pending = -length
    if not gaps[(1, 2)] or not gaps[(2, 1)]:
        raise MeasurementError("the record holds no hand-over in one direction")
    return min(min(gaps[(1, 2)]), min(gaps[(2, 1)]))


def shortest_on(time, phase, complement, supply):
    """Shortest stretch in which both devices of the pair's transmission gates conduct.

    Stretches cut by the ends of the record are left out.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs rising time points")
    threshold = supply / 2
    grid = np.arange(time[0], time[-1], GRID)
    on = (np.interp(grid, time, phase) > threshold) & (np.interp(grid, time, complement) < threshold)
    starts, stops = _runs(on)
    whole = on[starts] & (starts > 0) & (stops < on.size)
    if not whole.any():
        raise MeasurementError("the record holds no whole stretch with the phase on")
    return float(((stops - starts)[whole]).min() * GRID)


def delays(time, source, output, source_supply, output_supply):
    """Delay from each edge of the source to the output's edge of the same sense, at half swing.

    Returns the rising and the falling delays. An output that misses an edge before the next
    edge of the source, or moves the wrong way, fails.
    """
    time = np.asarray(time, dtype=float)
    source_rises = rising_edges(time, source, source_supply / 2)
    source_falls = falling_edges(time, source, source_supply / 2)
    output_rises = rising_edges(time, output, output_supply / 2)
    output_falls = falling_edges(time, output, output_supply / 2)
    if source_rises.size == 0 or source_falls.size == 0:
        raise MeasurementError("the source does not both rise and fall")

    source_edges = np.sort(np.concatenate((source_rises, source_falls)))
    result = {}
    for name, starts, ends in (("rise", source_rises, output_rises), ("fall", source_falls, output_falls)):
        values = []
        for start in starts:
            later = source_edges[source_edges > start]
            limit = later[0] if later.size else time[-1]
            match = ends[(ends > start) & (ends <= limit)]
            if match.size == 0:
                raise MeasurementError(f"no output {name} follows the source's {name} at {start:.4g} s")
            values.append(match[0] - start)
        result[name] = np.array(values)
    return result["rise"], result["fall"]
