import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.clocks import delays  # noqa: E402
from analysis.waves import print_figure, read_wrdata  # noqa: E402


def main(folder):
    time, columns = read_wrdata(folder / "lshift.dat", ["v(a)", "v(y)"])
    source, output = columns["v(a)"], columns["v(y)"]
    rise, fall = delays(time, source, output, float(source.max()), float(output.max()))
    print_figure("delay_rise_ns", 1e9 * rise.max())
    print_figure("delay_fall_ns", 1e9 * fall.max())
    print_figure("delay_ns", 1e9 * max(rise.max(), fall.max()))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
