import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.records import column, sample_records, spread, temperature_drifts  # noqa: E402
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
    "offset": [("Offset (uA)", "offset_ua", 0, 0.0),
               ("Sha offset (uA)", "sha_offset_ua", 0, 0.0),
               ("Stage offset (uA)", "stage_offset_ua", 0, 0.0),
               ("Step at +16 uA (uA)", "dac_step_ua", 0, 0.0),
               ("Step at −16 uA (uA)", "dac_step_lo_ua", 0, 0.0)],
    "static": [("INL (LSB)", "inl_lsb", 0, 0.0),
               ("Offset (LSB)", "offset_lsb", 0, 0.0),
               ("Gain error (%)", "gain_error_pct", 0, 0.0)],
}
LSB_UA = 0.5
SHORT = {"Gain, digit −1": "gain_low", "Gain, digit 0": "gain_middle", "Gain, digit +1": "gain_high"}


def main(bench, run, count):
    columns = COLUMNS[bench]
    records = sample_records(run, bench, count, sorted({figure for _, figure, _, _ in columns}))
    values = [column(records, figure, index) for _, figure, index, _ in columns]

    print("| Sample | " + " | ".join(heading for heading, _, _, _ in columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for sample, figures in records.items():
        if isinstance(figures, str):
            print(f"| {sample} | no figure: {figures} |" + " |" * (len(columns) - 1))
        else:
            print(f"| {sample} | " + " | ".join(f"{value[sample]:+.5g}" for value in values) + " |")

    failed = [sample for sample, figures in records.items() if isinstance(figures, str)]
    print_figure("samples_finished", count - len(failed))
    print_figure("samples_without_figure", len(failed))
    for (heading, figure, index, ideal), value in zip(columns, values):
        name = SHORT.get(heading, figure)
        figures = spread(list(value.values()), ideal)
        print_figure(f"{name}_mean", figures["mean"])
        print_figure(f"{name}_sigma", figures["sigma"])
        print_figure(f"{name}_worst", figures["worst"])
    if failed:
        sys.exit(f"{len(failed)} of {count} samples gave no figure")


def drift(nominal, cold, hot, count):
    runs = {name: sample_records(run, "offset", count, ["offset_ua"])
            for name, run in (("nominal", nominal), ("cold", cold), ("hot", hot))}
    offsets = {name: column(records, "offset_ua") for name, records in runs.items()}
    drifts, _ = temperature_drifts(offsets["nominal"], offsets["cold"], offsets["hot"])

    print("| Sample | Offset at 27 °C (uA) | Drift to −40 °C (uA) | Drift to 85 °C (uA) | Span (LSB) |")
    print("|---|---|---|---|---|")
    for sample in range(1, count + 1):
        if sample in drifts:
            row = drifts[sample]
            print(f"| {sample} | {offsets['nominal'][sample]:+.3f} | {row['cold']:+.3f} | {row['hot']:+.3f}"
                  f" | {row['span'] / LSB_UA:.3f} |")
        else:
            causes = "; ".join(f"{name}: {records[sample]}" for name, records in runs.items()
                               if isinstance(records[sample], str))
            print(f"| {sample} | no figure: {causes} | | | |")

    print_figure("samples_with_drift", len(drifts))
    print_figure("samples_without_drift", count - len(drifts))
    for end in ("cold", "hot"):
        figures = spread([row[end] for row in drifts.values()], 0.0)
        print_figure(f"drift_{end}_mean_ua", figures["mean"])
        print_figure(f"drift_{end}_sigma_ua", figures["sigma"])
        print_figure(f"drift_{end}_worst_ua", figures["worst"])
    worst = max(drifts, key=lambda sample: drifts[sample]["span"])
    print_figure("span_worst_sample", worst)
    print_figure("span_worst_ua", drifts[worst]["span"])
    print_figure("span_worst_lsb", drifts[worst]["span"] / LSB_UA)


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "drift" and sys.argv[5].isdigit():
        drift(*sys.argv[2:5], int(sys.argv[5]))
    elif len(sys.argv) == 4 and sys.argv[1] in COLUMNS and sys.argv[3].isdigit():
        main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
    else:
        sys.exit(f"usage: mismatch.py {{{','.join(COLUMNS)}}} RUN SAMPLES\n"
                 "       mismatch.py drift NOMINAL COLD HOT SAMPLES")
