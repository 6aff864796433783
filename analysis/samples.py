import numpy as np

from analysis.waves import MeasurementError, sample_at


def held_samples(time, source, held, samples, ends):
    """Input at each sampling instant and held output at the end of its hold.

    The input is stepped once a period and first sits at its starting value for a few
    periods, so only the last sample of each distinct input value is kept.
    """
    usable = np.isfinite(ends) & (ends <= time[-1]) & (samples >= time[0])
    samples, ends = np.asarray(samples)[usable], np.asarray(ends)[usable]
    if samples.size == 0:
        raise MeasurementError("no complete hold in the record")
    inputs = sample_at(time, source, samples)
    outputs = sample_at(time, held, ends)

    keep = last_of_each_step(inputs, 1e-9)
    return inputs[keep], outputs[keep]


def last_of_each_step(values, step):
    """Mask keeping the last of each run of values that stay within step/2 of each other."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return np.append(np.abs(np.diff(values)) > step / 2, True)


def trip_point(inputs, decisions):
    """Input at which a comparator's decision turns from 0 to 1.

    The threshold is placed where it misclassifies the fewest points, in the middle of the
    best range, so a decision that chatters near the threshold moves it to the centre of the
    chatter. Returns the trip point and the width of the band in which the decisions chatter.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2:
        raise MeasurementError("a trip point needs at least two inputs with a decision each")
    order = np.argsort(inputs)
    inputs, decisions = inputs[order], decisions[order]
    if not (decisions == 0).any() or not (decisions == 1).any():
        raise MeasurementError("the ramp does not cross the threshold")

    # Misclassified points for a threshold between point k - 1 and point k
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]
    best = best[(best > 0) & (best < inputs.size)]
    if best.size == 0:
        raise MeasurementError("the ramp does not cross the threshold")
    lower = (inputs[best[0] - 1] + inputs[best[0]]) / 2
    upper = (inputs[best[-1] - 1] + inputs[best[-1]]) / 2
    band = inputs[decisions == 0].max() - inputs[decisions == 1].min()
    return float((lower + upper) / 2), float(max(band, 0.0))


def crossing_gap(inputs, trip):
    """Distance between the nearest inputs read below and above a trip point."""
    inputs = np.asarray(inputs, dtype=float)
    below, above = inputs[inputs < trip], inputs[inputs > trip]
    if below.size == 0 or above.size == 0:
        raise MeasurementError("no input on one side of the trip point")
    return float(above.min() - below.max())


def errors_against_last(values, least=3):
    """Each value but the last, less the last, for a record that settles towards its end."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"a settling record needs at least {least} values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return values[:-1] - values[-1]
