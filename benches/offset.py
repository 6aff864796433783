import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.codes import stage_digits  # noqa: E402
from analysis.offset import (common_slope, dac_units_at_transition, gain_error,  # noqa: E402
                             step_at_transition, two_stage_reading, zero_input_error)
from analysis.waves import (MeasurementError, falling_edges, logic_levels, next_after,  # noqa: E402
                            print_figure, read_wrdata, rising_edges, sample_at)

MID_SCALE = 64e-6
WAKE_SAMPLES = 3  # samples at mid-scale while the blocks wake, not read
UNIT_UA = 32.0


def main(folder):
    names = ["v(clk)", "@ipd[current]", "i(vheldp)", "i(vheldn)", "i(vres1p)", "i(vres1n)",
             "i(vres2p)", "i(vres2n)", "v(hi1)", "v(lo1)", "v(hi2)", "v(lo2)"]
    time, columns = read_wrdata(folder / "offset.dat", names)
    clock = columns["v(clk)"]
    threshold = (clock.max() + clock.min()) / 2

    # The sha samples at a fall of clk and holds until the rise. Stage 1 holds its residue
    # until the next fall and stage 2 until the rise after that. Each is read 3 ns before
    # the end of its hold, and the decisions with them.
    samples = falling_edges(time, clock, threshold)
    rises, falls = rising_edges(time, clock, threshold), falling_edges(time, clock, threshold)
    held_ends = next_after(rises, samples) - 3e-9
    stage1_ends = next_after(falls, samples) - 3e-9
    stage2_ends = next_after(rises, stage1_ends) - 3e-9
    usable = np.isfinite(stage2_ends) & (stage2_ends <= time[-1])
    if np.count_nonzero(usable) <= WAKE_SAMPLES:
        raise MeasurementError("the record ends before the first sample after the wake")
    usable[:WAKE_SAMPLES] = False
    samples, held_ends = samples[usable], held_ends[usable]
    stage1_ends, stage2_ends = stage1_ends[usable], stage2_ends[usable]

    def current(name_p, name_n, instants):
        return 1e6 * sample_at(time, columns[name_p] - columns[name_n], instants)

    def digits(hi, lo, instants):
        supply = float(columns[hi].max())
        return stage_digits(logic_levels(sample_at(time, columns[hi], instants), supply),
                            logic_levels(sample_at(time, columns[lo], instants), supply))

    inputs = 1e6 * (sample_at(time, columns["@ipd[current]"], samples) - MID_SCALE)
    held = current("i(vheldp)", "i(vheldn)", held_ends)
    residue1 = current("i(vres1p)", "i(vres1n)", stage1_ends)
    residue2 = current("i(vres2p)", "i(vres2n)", stage2_ends)
    d1 = digits("v(hi1)", "v(lo1)", stage1_ends)
    d2 = digits("v(hi2)", "v(lo2)", stage2_ends)
    reading = two_stage_reading(d1, d2, residue2)

    # OFFSET AT ZERO INPUT
    # The stages' share is referred to the input through the sha's held current.
    print_figure("offset_ua", zero_input_error(inputs, reading))
    print_figure("sha_offset_ua", zero_input_error(inputs, held))
    print_figure("stage_offset_ua", zero_input_error(inputs, reading, held))

    # STEPS AT STAGE 1'S TRANSITIONS
    # The step that the reading makes where stage 1's decision changes is the converter's
    # error there, with an ideal back end after stage 2. An error of the shared DAC line
    # drops out of it, because stage 2's units share it. The unit that stage 1 moves is also
    # printed against stage 2's units and against 32 uA. The first holds the two stages'
    # output mirror ratios and stage 2's gain over a 54 uA swing, and the second the shared
    # line's error, a gain error common to every stage.
    error = reading - held
    slope = common_slope(held, error, 3 * d1 + d2)
    for lower, suffix in ((0, ""), (-1, "_lo")):
        print_figure(f"dac_step{suffix}_ua", step_at_transition(held, error, d1, lower, slope))
        stage1, stage2 = dac_units_at_transition(held, residue1, residue2, d1, d2, lower)
        print_figure(f"unit_step{suffix}_ua", stage2 - stage1)
        print_figure(f"dac_unit{suffix}_ua", stage1 - UNIT_UA)

    # Stage 2's gain error reaches both steps as 32 uA times itself, with the opposite sign
    print_figure("stage2_gain_error_pct", 100 * gain_error(residue1, residue2, d2))

if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
