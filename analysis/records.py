import math
import pathlib
import re

from analysis.waves import MeasurementError

STOP_PATTERNS = ("error", "timestep too small", "aborted", "traceback", "killed")


def printed_values(text, name):
    """Every value that a post script printed as 'name = number', in order."""
    values = []
    for raw in re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.MULTILINE):
        try:
            value = float(raw.strip())
        except ValueError as error:
            raise MeasurementError(f"{name} = {raw.strip()} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        values.append(value)
    return values


def stop_cause(folder):
    """The first line of a sample's logs that says why its run stopped."""
    for log in ("post.log", "run.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if any(pattern in line.lower() for pattern in STOP_PATTERNS):
                return f"{log}: {line.strip()}"
    if not (folder / "run.log").exists():
        return "no simulator log"
    if not (folder / "post.log").exists():
        return "no post script output"
    return "figure not printed"


def sample_records(run, bench, count, names):
    """Figures of samples 1 to count of one bench in a signoff sim run folder.

    Returns a dict from sample number to a dict of figure name to its list of printed values,
    or to a string that gives the cause for a sample whose run stopped or never started.
    """
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run of the {bench} bench")
    folders = {}
    for path in folder.glob("*sample_*"):
        number = re.search(r"sample_(\d+)$", path.name)
        if number is None:
            raise MeasurementError(f"{path}: no sample number")
        if int(number.group(1)) in folders:
            raise MeasurementError(f"{folder}: sample {number.group(1)} appears twice")
        folders[int(number.group(1))] = path
    if not folders:
        raise MeasurementError(f"{folder}: no sample of the {bench} bench")
    extra = sorted(set(folders) - set(range(1, count + 1)))
    if extra:
        raise MeasurementError(f"{folder}: samples {extra} beyond the {count} expected")

    records = {}
    for sample in range(1, count + 1):
        path = folders.get(sample)
        if path is None:
            records[sample] = "not started"
            continue
        post = path / "post.log"
        figures = {name: printed_values(post.read_text(), name) if post.exists() else [] for name in names}
        if all(figures.values()):
            records[sample] = figures
        else:
            records[sample] = stop_cause(path)
    return records


def spread(values, ideal=None):
    """Count, mean, standard deviation (one degree of freedom removed) and the value farthest
    from the ideal, or from the mean where no ideal is given."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasurementError("a spread needs at least two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    centre = mean if ideal is None else ideal
    worst = max(values, key=lambda value: abs(value - centre))
    return {"count": len(values), "mean": mean, "sigma": sigma, "worst": worst}


def column(records, name, index=0):
    """One printed value of a figure from every sample that finished, by sample number."""
    picked = {}
    for sample, figures in records.items():
        if isinstance(figures, str):
            continue
        if index >= len(figures[name]):
            raise MeasurementError(f"sample {sample} prints {name} {len(figures[name])} times, not {index + 1}")
        picked[sample] = figures[name][index]
    return picked


def temperature_drifts(nominal, cold, hot):
    """Per-sample drift of a figure from the nominal temperature to each end, and its span.

    Each argument maps sample numbers to the figure at one temperature. Only samples with a
    figure at all three temperatures get a drift, and the others are returned apart.
    """
    complete = sorted(set(nominal) & set(cold) & set(hot))
    if not complete:
        raise MeasurementError("no sample has a figure at all three temperatures")
    drifts = {}
    for sample in complete:
        values = (cold[sample], nominal[sample], hot[sample])
        drifts[sample] = {"cold": cold[sample] - nominal[sample], "hot": hot[sample] - nominal[sample],
                          "span": max(values) - min(values)}
    incomplete = sorted((set(nominal) | set(cold) | set(hot)) - set(complete))
    return drifts, incomplete
