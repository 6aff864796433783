import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.offset import drifts, sample_figures  # noqa: E402
from analysis.waves import print_figure  # noqa: E402

FIGURE = "offset_ua"


def main(nominal, cold, hot):
    reference = sample_figures(nominal, "offset", FIGURE)
    cold_drift = drifts(reference, sample_figures(cold, "offset", FIGURE))
    hot_drift = drifts(reference, sample_figures(hot, "offset", FIGURE))

    print("| Sample | Offset at 27 °C (uA) | Drift to −40 °C (uA) | Drift to 85 °C (uA) |")
    print("|---|---|---|---|")
    for sample in sorted(reference):
        print(f"| {sample} | {reference[sample]:+.3f} | {cold_drift[sample]:+.3f} | {hot_drift[sample]:+.3f} |")
    # Standard deviations over the samples, with one degree of freedom removed
    print_figure("drift_cold_sigma_ua", float(np.std(list(cold_drift.values()), ddof=1)))
    print_figure("drift_hot_sigma_ua", float(np.std(list(hot_drift.values()), ddof=1)))
    print_figure("drift_cold_mean_ua", float(np.mean(list(cold_drift.values()))))
    print_figure("drift_hot_mean_ua", float(np.mean(list(hot_drift.values()))))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: drift.py NOMINAL_RUN COLD_RUN HOT_RUN")
    main(*sys.argv[1:])
