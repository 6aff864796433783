import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from analysis.spectrum import sinad_db, spectrum_dbfs  # noqa: E402
from analysis.waves import MeasurementError  # noqa: E402

CYCLES = 7
SAMPLE_RATE = 10e6


def read_codes(path):
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] != 64:
        raise MeasurementError(f"{path}: expected 64 rows of input and code")
    return table[:, 1]


def main(folder, output):
    codes = read_codes(pathlib.Path(folder) / "dynamic_codes.csv")
    print("codes:", " ".join(str(int(code)) for code in codes))
    spectrum = spectrum_dbfs(codes, 128.0)
    frequency = np.arange(spectrum.size) * SAMPLE_RATE / codes.size

    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency[1:] / 1e6, spectrum[1:], basefmt=" ", bottom=-90)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-90, 5)
    axes.set_title(f"64 samples, {CYCLES} cycles, SINAD {sinad_db(codes, CYCLES):.1f} dB (extracted sha, tt)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"spectrum written to {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
