import numpy as np

from analysis.waves import MeasurementError


def settled_code(codes, count):
    """The code of the last samples of a run, which must agree within one code."""
    codes = np.asarray(codes, dtype=int)
    if codes.size < count or count < 1:
        raise MeasurementError(f"fewer than {count} codes to settle on")
    last = codes[-count:]
    if last.max() - last.min() > 1:
        raise MeasurementError(f"the last {count} codes still move ({last.min()} to {last.max()})")
    return int(np.round(np.median(last)))


def settling_periods(instants, codes, start, reference, period, tolerance=1):
    """Periods from start to the first sample after which every code stays within tolerance.

    A sample whose code is None (read while the logic was not valid) counts as wrong.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size != len(codes) or instants.size == 0:
        raise MeasurementError("every sample needs one code")
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("the sample instants are not in order")
    after = instants >= start
    if not after.any():
        raise MeasurementError("no sample after the start")
    right = np.array([code is not None and abs(int(code) - reference) <= tolerance for code in codes])
    right = right[after]
    if not right[-1]:
        raise MeasurementError("the last code is not within tolerance of the reference")
    wrong = np.nonzero(~right)[0]
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    return float((instants[after][first] - start) / period)


def step_recovery(inputs, codes, settle=8, tolerance=0.1):
    """Code error of the first sample after the largest input step.

    The reference is the code of the same input settle samples later, so the input must stay
    at its new value for settle + 1 samples.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if inputs.size != codes.size or inputs.size < settle + 2:
        raise MeasurementError("too few samples for a step and its settled code")
    steps = np.abs(np.diff(inputs))
    first = int(np.argmax(steps)) + 1
    held = inputs[first:first + settle + 1]
    if held.size < settle + 1 or np.any(np.abs(held - inputs[first]) > tolerance):
        raise MeasurementError(f"the input after the step does not hold for {settle + 1} samples")
    return abs(int(codes[first]) - int(codes[first + settle]))
