import math
import pathlib

from analysis.waves import MeasurementError

# Every matched group that the sha's layout must print, with its two halves
SHA_GROUPS = {
    "iv_pair", "vi_pair", "tails", "iv_cascodes", "vi_cascodes",
    "mirror_inputs", "mirror_outputs", "mirror_ratio_p", "mirror_ratio_n",
    "mirror_cascodes", "output_cascodes", "loads", "load_cascodes",
    "sense_pair", "reference_pair", "hold_capacitors", "match_halves",
}


def read_centroids(path):
    """Centroid lines of a layout script, as {group: ((tag, x, y), (tag, x, y))} in um.

    Each line reads 'centroid GROUP TAG X Y TAG X Y'. Other lines are not allowed.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    groups = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if fields[0] != "centroid" or len(fields) != 8:
            raise MeasurementError(f"{path}:{number}: not a centroid line: {line!r}")
        try:
            values = [float(fields[i]) for i in (3, 4, 6, 7)]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unparsed number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a coordinate is not finite")
        group = fields[1]
        if group in groups:
            raise MeasurementError(f"{path}:{number}: group {group} appears twice")
        groups[group] = ((fields[2], values[0], values[1]), (fields[5], values[2], values[3]))
    if not groups:
        raise MeasurementError(f"{path}: no centroid lines")
    return groups


def separation(halves):
    """Distance in um between the centroids of a group's two halves."""
    (_, x1, y1), (_, x2, y2) = halves
    return math.hypot(x2 - x1, y2 - y1)


def worst_separation(groups):
    """The group whose halves lie farthest apart, as (group, distance)."""
    if not groups:
        raise MeasurementError("no groups to pick the worst from")
    return max(((name, separation(halves)) for name, halves in groups.items()), key=lambda item: item[1])


def asymmetric_groups(groups, limit_um=0.5):
    """Names of the groups whose halves lie more than limit_um apart, worst first."""
    spread = [(separation(halves), name) for name, halves in groups.items()]
    return [name for distance, name in sorted(spread, reverse=True) if distance > limit_um]
