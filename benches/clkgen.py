import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.clocks import non_overlap, shortest_on  # noqa: E402
from analysis.waves import print_figure, read_wrdata  # noqa: E402

START = 100e-9


def main(folder):
    names = ["v(clk)", "v(p1)", "v(p1b)", "v(p2)", "v(p2b)"]
    time, columns = read_wrdata(folder / "clkgen.dat", names)

    # The first period is left out while the keepers settle.
    keep = time >= START
    time = time[keep]
    phases = [columns[name][keep] for name in names[1:]]
    supply = float(max(phase.max() for phase in phases))
    print_figure("non_overlap_ns", 1e9 * non_overlap(time, *phases, supply))
    on = min(shortest_on(time, phases[0], phases[1], supply), shortest_on(time, phases[2], phases[3], supply))
    print_figure("phase_on_ns", 1e9 * on)


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
