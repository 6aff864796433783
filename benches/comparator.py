import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.samples import last_of_each_step, trip_point  # noqa: E402
from analysis.waves import (falling_edges, logic_levels, next_after, print_figure,  # noqa: E402
                            read_wrdata, rising_edges, sample_at)

THRESHOLD_UA = 16.0
STEP_UA = 0.5


def main(folder):
    names = ["v(ph)", "@iinp[current]", "@iinn[current]", "v(hi)", "v(lo)"]
    time, columns = read_wrdata(folder / "comparator.dat", names)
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

    # The ramp rests at its first step while the stage settles. Only its last decision counts.
    keep = last_of_each_step(inputs, STEP_UA)
    upper, lower = keep & (inputs > 0), keep & (inputs < 0)
    trip_hi, band_hi = trip_point(inputs[upper], hi[upper])
    trip_lo, band_lo = trip_point(inputs[lower], lo[lower])
    # A statistic over samples takes one value a sample, so the lo comparator has a name of
    # its own.
    print_figure("offset_ua", trip_hi - THRESHOLD_UA)
    print_figure("offset_lo_ua", trip_lo + THRESHOLD_UA)
    print_figure("chatter_ua", max(band_hi, band_lo))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
