import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.converter import CODE_BITS  # noqa: E402
from analysis.pipeline import PERIOD  # noqa: E402
from analysis.powerup import supply_reached  # noqa: E402
from analysis.settling import settled_code, settling_periods  # noqa: E402
from analysis.waves import (MeasurementError, codes_from_bits, falling_edges, logic_levels,  # noqa: E402
                            print_figure, read_wrdata, rising_edges, sample_at)

SUPPLY_SHARE = 0.99
SETTLED_COUNT = 4


def main(folder, vdd):
    time, columns = read_wrdata(folder / "startup.dat", ["v(clk)", "v(vdd)", "v(valid)"] + CODE_BITS)
    clock = columns["v(clk)"]
    core = float(clock.max())

    # vdd reaches its corner value
    powered = supply_reached(time, columns["v(vdd)"], vdd, SUPPLY_SHARE)

    # The codes are read at every falling edge of clk, half a period after they change. The
    # clock stop is the one gap of more than two periods between falling edges.
    falls = falling_edges(time, clock, core / 2)
    falls = falls[falls < time[-1] - 1e-9]
    gaps = np.nonzero(np.diff(falls) > 2 * PERIOD)[0]
    if gaps.size != 1:
        raise MeasurementError(f"found {gaps.size} clock stops, not one")
    last_before = falls[gaps[0]]
    restart = rising_edges(time, clock, core / 2)
    restart = restart[restart > last_before][0]

    valid = logic_levels(sample_at(time, columns["v(valid)"], falls), core)
    bits = [sample_at(time, columns[name], falls) for name in CODE_BITS]
    values = codes_from_bits(bits, core)
    codes = [int(code) if ok else None for code, ok in zip(values, valid)]

    before = (falls >= powered) & (falls <= last_before)
    after = falls > restart
    settled = [code for code, keep in zip(codes, before) if keep][-SETTLED_COUNT:]
    if any(code is None for code in settled):
        raise MeasurementError("the logic is not valid before the clock stops")
    reference = settled_code(settled, SETTLED_COUNT)

    print_figure("settled_code", reference)
    print_figure("startup_periods", settling_periods(
        falls[before], [code for code, keep in zip(codes, before) if keep], powered, reference, PERIOD))
    print_figure("restart_periods", settling_periods(
        falls[after], [code for code, keep in zip(codes, after) if keep], restart, reference, PERIOD))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
