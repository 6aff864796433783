import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.codes import stage_digits, static_figures  # noqa: E402
from analysis.converter import CODE_BITS, ConverterRecord  # noqa: E402
from analysis.samples import last_of_each_step  # noqa: E402
from analysis.settling import step_recovery  # noqa: E402
from analysis.waves import MeasurementError, print_figure, read_wrdata  # noqa: E402

POINTS = 16
OVER_UA = 80.0


def main(folder):
    raw = [f"v(raw{bit})" for bit in range(6, -1, -1)]
    time, columns = read_wrdata(folder / "static.dat",
                                ["v(clk)", "@ipd[current]", "v(valid)"] + CODE_BITS + raw)
    record = ConverterRecord(time, columns)

    # The first level is the low-end start and the last ones are over range, so neither is a
    # static point. A point that lasts more than one period is judged on its last sample.
    over = record.inputs_ua > OVER_UA
    if not over.any() or over[-1]:
        raise MeasurementError("the record does not step over range and back")
    first_over, last_over = np.nonzero(over)[0][[0, -1]]
    points = np.nonzero(last_of_each_step(record.inputs_ua[:first_over], 0.1))[0][1:]
    if points.size != POINTS:
        raise MeasurementError(f"found {points.size} static points, not {POINTS}")
    samples, inputs = record.samples[points], record.inputs_ua[points]
    codes = record.codes(samples)

    # The full-scale step's first code is judged against the code of the same input eight periods on.
    recovery = step_recovery(record.inputs_ua[points[0]:first_over],
                             record.codes(record.samples[points[0]:first_over]))

    # Over range, and every code after the return against the code of the same input before it
    reference = int(codes[-1])
    over_codes = record.codes(record.samples[over])
    returned = record.codes(record.samples[last_over + 1:])

    figures = static_figures(inputs, codes)
    print_figure("inl_lsb", figures["inl_lsb"])
    print_figure("offset_lsb", figures["offset_lsb"])
    print_figure("gain_error_pct", figures["gain_error_pct"])
    print_figure("step_recovery_codes", recovery)
    print_figure("overrange_code", over_codes.min())
    print_figure("recovery_error_codes", np.abs(returned - reference).max())

    # Decisions seen by the back end, read from the raw bits
    stage5 = stage_digits(record.bits(samples, 5, "v(raw6)"), record.bits(samples, 5, "v(raw5)"))
    stage6 = stage_digits(record.bits(samples, 6, "v(raw4)"), record.bits(samples, 6, "v(raw3)"))
    middle = record.bits(samples, 7, "v(raw1)")
    print_figure("stage5_decisions", len(np.unique(stage5)))
    print_figure("stage6_decisions", len(np.unique(stage6)))
    print_figure("flash_middle_sides", len(np.unique(middle)))

    with open(folder / "static_codes.csv", "w") as handle:
        handle.write("input_ua,code\n")
        for value, code in zip(inputs, codes):
            handle.write(f"{value:.3f},{code}\n")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
