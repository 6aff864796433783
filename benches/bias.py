import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.lines import worst  # noqa: E402
from analysis.pipeline import average  # noqa: E402
from analysis.powerup import wake_error_pct  # noqa: E402
from analysis.waves import print_figure, read_wrdata  # noqa: E402

BLOCKS = ["sha"] + [f"doubler{k}" for k in range(1, 7)] + ["fanout"] + [f"ccmp{k}" for k in range(1, 16)]
THRESHOLDS = {f"thr{k}": 4e-6 for k in range(1, 13)} | {"thr13": 8e-6, "thr14": 8e-6}
LINE = 10e-6
DAC_UNIT = 32e-6
READ = (2.9e-6, 3.0e-6)
SETTLED = (3.9e-6, 4.0e-6)
WAKE_DELAY = 500e-9


def main(folder, vdd):
    names = [f"i(v{name})" for name in BLOCKS + list(THRESHOLDS) + ["dacread"]]
    time, columns = read_wrdata(folder / "bias.dat", ["v(vdd)"] + names)

    # Currents are read over 100 ns, 1.8 us after the supply ramp ends.
    def current(name):
        return average(time, columns[f"i(v{name})"], *READ)

    lines = np.array([100 * (current(name) / LINE - 1) for name in BLOCKS])
    thresholds = np.array([100 * (current(name) / nominal - 1) for name, nominal in THRESHOLDS.items()])
    print_figure("line_error_pct", worst(lines))
    print_figure("threshold_error_pct", worst(thresholds))
    print_figure("dac_error_pct", 100 * (current("dacread") / DAC_UNIT - 1))

    # DAC unit five periods after vdd is up, against its own settled current
    print_figure("dac_wake_error_pct", wake_error_pct(
        time, columns["v(vdd)"], columns["i(vdacread)"], vdd, WAKE_DELAY, SETTLED))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
