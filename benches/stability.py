import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis.loop import phase_margin, tian_loop_gain  # noqa: E402
from analysis.waves import print_figure, read_complex_wrdata  # noqa: E402

LOOPS = {1: "sha", 2: "doubler, 140 uA inputs", 3: "doubler, 224 uA inputs"}
PHOTOCURRENTS = {1: ["0", "128u"], 2: ["0", "128u"], 3: ["64u"]}


def main(folder):
    rows = []
    for loop, name in LOOPS.items():
        for photo in PHOTOCURRENTS[loop]:
            # Each loop is measured with every block tracking, and with its own block holding.
            for held, state in (("0", "track"), (str(loop), "hold")):
                stem = folder / f"stability_{loop}_{photo}_{held}"
                forward, return_ = f"v(in_{loop})", f"v(out_{loop})"
                branch = f"i(vbreak{loop})"
                frequency, voltages = read_complex_wrdata(f"{stem}_v.dat", [forward, return_])
                _, currents = read_complex_wrdata(f"{stem}_i.dat", [branch])
                # The 0 V source runs from in to out, so the current that flows on into the
                # forward side is minus its branch current.
                loop_gain = tian_loop_gain(voltages[forward], voltages[return_], -currents[branch], 1.0)
                margin, unity = phase_margin(frequency, loop_gain)
                print_figure("phase_margin_deg", margin)
                rows.append((name, photo, state, margin, unity))

    with open(folder / "stability_margins.csv", "w") as handle:
        handle.write("loop,photocurrent,state,phase_margin_deg,unity_mhz\n")
        for name, photo, state, margin, unity in rows:
            handle.write(f"{name},{photo},{state},{margin:.2f},{unity / 1e6:.2f}\n")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
