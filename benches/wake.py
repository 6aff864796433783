import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.samples import errors_against_last  # noqa: E402
from analysis.waves import falling_edges, print_figure, read_wrdata, sample_at  # noqa: E402


def main(folder):
    time, columns = read_wrdata(folder / "wake.dat", ["v(clk)", "i(voutp)", "i(voutn)"])
    clock = columns["v(clk)"]

    # Stage 1 holds while clk is high. Its residue is read 3 ns before each fall.
    ends = falling_edges(time, clock, (clock.max() + clock.min()) / 2) - 3e-9
    residue = 1e6 * sample_at(time, columns["i(voutp)"] - columns["i(voutn)"], ends[ends > time[0]])
    for period, error in enumerate(errors_against_last(residue), start=1):
        print_figure(f"error_{period}_ua", error)


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
