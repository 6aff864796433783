import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.samples import crossing_gap, last_of_each_step, trip_point  # noqa: E402
from analysis.waves import (MeasurementError, falling_edges, logic_levels,  # noqa: E402
                            next_after, print_figure, read_wrdata, rising_edges, sample_at)

THRESHOLD_UA = 16.0
STEP_UA = 0.5
PASSES = ("comparator_coarse.dat", "comparator_fine.dat")


def decisions(path):
    names = ["v(ph)", "@iinp[current]", "@iinn[current]", "v(hi)", "v(lo)"]
    time, columns = read_wrdata(path, names)
    phase = columns["v(ph)"]
    supply = float(phase.max())

    # The comparators latch at each fall of ph. The input is read 5 ns before it and the
    # decision at the rise of ph after it.
    latches = falling_edges(time, phase, supply / 2)
    reads = next_after(rising_edges(time, phase, supply / 2), latches)
    usable = (latches - 5e-9 > time[0]) & np.isfinite(reads)
    latches, reads = latches[usable], reads[usable]
    difference = 1e6 * (columns["@iinp[current]"] - columns["@iinn[current]"])
    inputs = sample_at(time, difference, latches - 5e-9)
    hi = logic_levels(sample_at(time, columns["v(hi)"], reads), supply)
    lo = logic_levels(sample_at(time, columns["v(lo)"], reads), supply)

    # Each pass rests at its first step while the stage settles. Only its last decision counts.
    keep = last_of_each_step(inputs, STEP_UA)
    return inputs[keep], hi[keep], lo[keep]


def main(folder):
    passes = [decisions(folder / name) for name in PASSES]
    inputs, hi, lo = (np.concatenate(parts) for parts in zip(*passes))

    upper, lower = inputs > 0, inputs < 0
    trip_hi, band_hi = trip_point(inputs[upper], hi[upper])
    trip_lo, band_lo = trip_point(inputs[lower], lo[lower])

    # The fine pass must have read the crossing that the coarse pass found.
    for trip, side in ((trip_hi, upper), (trip_lo, lower)):
        if crossing_gap(inputs[side], trip) > STEP_UA * 1.1:
            raise MeasurementError(f"the trip point at {trip:+.2f} uA is not read in {STEP_UA} uA steps")

    # A statistic over samples takes one value a sample, so the lo comparator has a name of
    # its own.
    print_figure("offset_ua", trip_hi - THRESHOLD_UA)
    print_figure("offset_lo_ua", trip_lo + THRESHOLD_UA)
    print_figure("chatter_ua", max(band_hi, band_lo))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
