import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.records import column, sample_records, spread  # noqa: E402
from analysis.waves import print_figure  # noqa: E402

# Columns of each bench: heading, figure, which of its printed values, ideal value
COLUMNS = {
    "sha_line": [("Line error (uA)", "line_error_ua", 0, 0.0),
                 ("Gain error (%)", "gain_error_pct", 0, 0.0),
                 ("Offset (uA)", "offset_ua", 0, 0.0)],
    # residue.py prints the gain of the segments of digit -1, 0 and +1 in that order
    "residue": [("Gain, digit −1", "gain", 0, 2.0),
                ("Gain, digit 0", "gain", 1, 2.0),
                ("Gain, digit +1", "gain", 2, 2.0)],
    "static": [("INL (LSB)", "inl_lsb", 0, 0.0),
               ("Offset (LSB)", "offset_lsb", 0, 0.0),
               ("Gain error (%)", "gain_error_pct", 0, 0.0)],
}
SHORT = {"Gain, digit −1": "gain_low", "Gain, digit 0": "gain_middle", "Gain, digit +1": "gain_high"}


def main(bench, run, count):
    columns = COLUMNS[bench]
    records = sample_records(run, bench, count, sorted({figure for _, figure, _, _ in columns}))
    values = [column(records, figure, index) for _, figure, index, _ in columns]

    print("| Sample | " + " | ".join(heading for heading, _, _, _ in columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for sample, figures in records.items():
        if isinstance(figures, str):
            print(f"| {sample} | failed: {figures} |" + " |" * (len(columns) - 1))
        else:
            print(f"| {sample} | " + " | ".join(f"{value[sample]:+.5g}" for value in values) + " |")

    failed = [sample for sample, figures in records.items() if isinstance(figures, str)]
    print_figure("samples_finished", count - len(failed))
    print_figure("samples_failed", len(failed))
    for (heading, figure, index, ideal), value in zip(columns, values):
        name = SHORT.get(heading, figure)
        figures = spread(list(value.values()), ideal)
        print_figure(f"{name}_mean", figures["mean"])
        print_figure(f"{name}_sigma", figures["sigma"])
        print_figure(f"{name}_worst", figures["worst"])


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in COLUMNS or not sys.argv[3].isdigit():
        sys.exit(f"usage: mismatch.py {{{','.join(COLUMNS)}}} RUN SAMPLES")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
