import pathlib
import re

import numpy as np

from analysis.waves import MeasurementError

STAGE1_WEIGHT_UA = 32.0
STAGE2_WEIGHT_UA = 16.0


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise MeasurementError("the columns must be one-dimensional and of equal length")
    if arrays[0].size == 0:
        raise MeasurementError("no samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a sample is not finite")
    return arrays


def two_stage_reading(d1, d2, residue2_ua):
    """Input in uA as stages 1 and 2 read it, with an ideal back end after stage 2.

    Stage 2's held residue is four times the input left over after both decisions.
    """
    d1, d2, residue2_ua = _arrays(d1, d2, residue2_ua)
    if np.any(np.abs(d1) > 1) or np.any(np.abs(d2) > 1):
        raise MeasurementError("a stage digit lies outside -1 to +1")
    return STAGE1_WEIGHT_UA * d1 + STAGE2_WEIGHT_UA * d2 + residue2_ua / 4.0


def zero_input_error(inputs_ua, readings_ua, references_ua=None, tolerance_ua=0.5):
    """Mean of reading minus reference over the samples taken at zero input.

    The reference is the input itself unless another is given, such as the current that
    an earlier block held for the same sample.
    """
    if references_ua is None:
        references_ua = inputs_ua
    inputs_ua, readings_ua, references_ua = _arrays(inputs_ua, readings_ua, references_ua)
    zero = np.abs(inputs_ua) < tolerance_ua
    if not zero.any():
        raise MeasurementError("no sample at zero input")
    return float(np.mean(readings_ua[zero] - references_ua[zero]))


def common_slope(inputs, errors, segments):
    """Least-squares slope of error against input, with an intercept for each segment.

    Segments with a single point add nothing. Without two points in some segment the
    slope is unknown.
    """
    inputs, errors, segments = _arrays(inputs, errors, segments)
    numerator = denominator = 0.0
    for segment in np.unique(segments):
        chosen = segments == segment
        if np.count_nonzero(chosen) < 2:
            continue
        x = inputs[chosen] - inputs[chosen].mean()
        numerator += float(np.sum(x * (errors[chosen] - errors[chosen].mean())))
        denominator += float(np.sum(x * x))
    if denominator == 0:
        raise MeasurementError("no segment holds two distinct inputs, so the slope is unknown")
    return numerator / denominator


def step_at_transition(inputs, errors, digits, lower, slope):
    """Jump of the error where the digit goes from lower to lower + 1 as the input rises.

    Adjacent samples in input order that straddle the transition each give a jump, less the
    slope times their input spacing. A jump the other way (chatter) counts with its sign
    reversed, and the jumps are averaged.
    """
    inputs, errors, digits = _arrays(inputs, errors, digits)
    order = np.argsort(inputs, kind="stable")
    inputs, errors, digits = inputs[order], errors[order], digits[order]
    jumps = []
    for index in range(inputs.size - 1):
        pair = (digits[index], digits[index + 1])
        if pair == (lower, lower + 1):
            sign = 1.0
        elif pair == (lower + 1, lower):
            sign = -1.0
        else:
            continue
        jump = errors[index + 1] - errors[index] - slope * (inputs[index + 1] - inputs[index])
        jumps.append(sign * jump)
    if not jumps:
        raise MeasurementError(f"the digit never moves between {lower:+d} and {lower + 1:+d}")
    return float(np.mean(jumps))


def transition_pairs(inputs, digits, lower):
    """Index pairs of samples next to each other in input order whose digits are lower and
    lower + 1, in either order."""
    inputs, digits = _arrays(inputs, digits)
    order = np.argsort(inputs, kind="stable")
    pairs = [(int(first), int(second)) for first, second in zip(order[:-1], order[1:])
             if {digits[first], digits[second]} == {lower, lower + 1}]
    if not pairs:
        raise MeasurementError(f"the digit never moves between {lower:+d} and {lower + 1:+d}")
    return pairs


def moving_unit(inputs, residue, digits, first, second, slope):
    """Mean DAC unit that a gain-2 stage moved between two samples, in uA at its input.

    The residue less twice the input drops by the DAC's change, which is twice the moving
    unit for each step of the digit. slope corrects a gain other than 2.
    """
    change = digits[second] - digits[first]
    if change == 0:
        raise MeasurementError("the stage took the same digit for both samples")
    step = (residue[second] - 2.0 * inputs[second]) - (residue[first] - 2.0 * inputs[first])
    dac = -(step - slope * (inputs[second] - inputs[first]))
    return float(dac / (2.0 * change))


def gain_error(inputs, residues, digits):
    """Relative gain error of a gain-2 stage from its residues, fitted within each digit.

    A gain error of stage 2 makes a step of 32 uA times itself at each of stage 1's
    transitions, because stage 1's DAC jump reaches the reading through it.
    """
    inputs, residues, digits = _arrays(inputs, residues, digits)
    return common_slope(inputs, residues - 2.0 * inputs, digits) / 2.0


def dac_units_at_transition(held, residue1, residue2, d1, d2, lower):
    """Units that stages 1 and 2 move where stage 1's digit goes from lower to lower + 1.

    Stage 2 swings across its own range there, so its units are measured at the same
    samples. Both stages take their units from one DAC line, so their difference is stage
    1's step error against the other stages.
    """
    held, residue1, residue2, d1, d2 = _arrays(held, residue1, residue2, d1, d2)
    slope1 = common_slope(held, residue1 - 2.0 * held, d1)
    slope2 = common_slope(residue1, residue2 - 2.0 * residue1, d2)
    units = [(moving_unit(held, residue1, d1, first, second, slope1),
              moving_unit(residue1, residue2, d2, first, second, slope2))
             for first, second in transition_pairs(held, d1, lower)]
    stage1, stage2 = np.mean(units, axis=0)
    return float(stage1), float(stage2)


def printed_figure(text, name):
    """The value of one figure that a post script printed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{name} is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError as error:
        raise MeasurementError(f"{name} = {values[0]} is not a number") from error
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def drifts(reference, other):
    """Per-sample change of a figure between two runs of the same mismatch samples."""
    if not reference or set(reference) != set(other):
        raise MeasurementError("the two runs do not hold the same samples")
    return {sample: other[sample] - reference[sample] for sample in sorted(reference)}


def sample_figures(run, bench, name):
    """One figure of every mismatch sample in a run folder of signoff sim, by sample number."""
    logs = sorted(pathlib.Path(run).glob(f"spec/{bench}/*sample_*/post.log"))
    if not logs:
        raise MeasurementError(f"{run}: no sample of the {bench} bench")
    figures = {}
    for log in logs:
        number = re.search(r"sample_(\d+)$", log.parent.name)
        if number is None:
            raise MeasurementError(f"{log.parent}: no sample number")
        figures[int(number.group(1))] = printed_figure(log.read_text(), name)
    return figures
