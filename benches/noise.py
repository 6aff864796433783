import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.noise import held_current, input_referred, printed_values, split_held_node  # noqa: E402
from analysis.waves import MeasurementError, print_figure  # noqa: E402

BOLTZMANN = 1.380649e-23
SHA_SWITCHES = {"holdp": ["XMswnp", "XMswpp"], "holdn": ["XMswnn", "XMswpn"]}
DOUBLER_SWITCHES = {"gp": ["Xswn_p", "Xswp_p"], "gn": ["Xswn_n", "Xswp_n"]}

# Each phase holds every other block. The blocks that track are the ones whose held charge is
# estimated in that phase, and each holding block keeps its gates at its input through a noiseless
# 1 uS path, so that the operating point exists.
PHASES = {
    "p1": {"tracking": ["sha", "stage2"], "holding": ["stage1", "stage3"]},
    "p2": {"tracking": ["stage1", "stage3"], "holding": ["sha", "stage2"]},
}
HELD = {"sha": ("xsha", "holdp", "holdn", "xmvip", "xmvin"),
        "stage1": ("xstage1.xdoubler", "gp", "gn", "xiv_p", "xiv_n"),
        "stage2": ("xstage2.xdoubler", "gp", "gn", "xiv_p", "xiv_n"),
        "stage3": ("xstage3.xdoubler", "gp", "gn", "xiv_p", "xiv_n")}
INPUTS = {"sha": ("inp", "inn"), "stage1": ("s0p", "s0n"), "stage2": ("s1p", "s1n"), "stage3": ("s2p", "s2n")}


def probed_netlist(text):
    for node, switches in SHA_SWITCHES.items():
        text = split_held_node(text, "sha", switches, node)
    for node, switches in DOUBLER_SWITCHES.items():
        text = split_held_node(text, "doubler", switches, node)
    return text


def phase_levels(block, phase):
    return ("{vdd}", "0") if block in PHASES[phase]["tracking"] else ("0", "{vdd}")


def deck(phase, header, netlist):
    lines = [f"keipipe noise: held charge in phase {phase}",
             f".include {header}",
             # KLU breaks .noise
             ".option sparse",
             f".include {netlist}",
             f".include {ROOT}/cells/stage.spice",
             f".include {ROOT}/benches/photodiode.spice",
             f".include {ROOT}/benches/next_input.spice",
             "vdd vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             "iref vbench iref 20u",
             "rref vbench iref 100meg",
             "xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10"
             " bc11 bc12 bc13 bc14 bc15 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12"
             " thr13 thr14 bdac bias",
             "ipd vbench inp dc 64u ac 1"]
    for block in ("sha", "stage1", "stage2", "stage3"):
        on, off = phase_levels(block, phase)
        lines += [f"vph_{block} ph_{block} 0 {on}", f"vphb_{block} phb_{block} 0 {off}"]
    lines += ["xsha vdd 0 inp inn s0p s0n ph_sha phb_sha bsha shaloop shaloop sha",
              "xstage1 vdd 0 s0p s0n s1p s1n ph_stage1 phb_stage1 bd1 bdac bc1 bc2 thr1 thr2 hi1 lo1 stage"
              " sink_units=2",
              "xstage2 vdd 0 s1p s1n s2p s2n ph_stage2 phb_stage2 bd2 bdac bc3 bc4 thr3 thr4 hi2 lo2 stage",
              "xstage3 vdd 0 s2p s2n s3p s3n ph_stage3 phb_stage3 bd3 bdac bc5 bc6 thr5 thr6 hi3 lo3 stage",
              "xnext s3p s3n 0 next_input"]
    for block in PHASES[phase]["holding"]:
        instance, held_p, held_n = HELD[block][:3]
        input_p, input_n = INPUTS[block]
        lines += [f"gkeep_{block}_p {instance}.{held_p} {input_p} {instance}.{held_p} {input_p} 1u",
                  f"gkeep_{block}_n {instance}.{held_n} {input_n} {instance}.{held_n} {input_n} 1u"]

    lines += [".control", "set num_threads=1", "op"]
    for block in PHASES[phase]["tracking"]:
        instance, held_p, held_n, device_p, device_n = HELD[block]
        lines += [f"let gm_{block} = (@n.{instance}.{device_p}.nsg13_hv_nmos[gm]"
                  f" + @n.{instance}.{device_n}.nsg13_hv_nmos[gm])/2",
                  f"print gm_{block}"]
    # The held capacitance is the charge per volt that the switches carry at 1 MHz while tracking.
    lines.append("ac lin 1 1meg 1meg")
    for block in PHASES[phase]["tracking"]:
        instance, held_p = HELD[block][:2]
        lines += [f"let cheld_{block} = mag(i(v.{instance}.vprobe_{held_p}))"
                  f"/(2*pi*1e6*mag(v({instance}.{held_p})))",
                  f"print cheld_{block}"]
    for block in PHASES[phase]["tracking"]:
        instance, held_p, held_n = HELD[block][:3]
        lines += [f"noise v({instance}.charge_{held_p}, {instance}.charge_{held_n}) ipd dec 20 1k 20g",
                  f"let charge_{block} = onoise_total",
                  f"print charge_{block}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_phase(folder, phase, header, netlist):
    path = folder / f"noise_{phase}.sp"
    path.write_text(deck(phase, header, netlist))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / f"noise_{phase}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped in phase {phase} (exit {result.returncode})")
    names = []
    for block in PHASES[phase]["tracking"]:
        names += [f"gm_{block}", f"cheld_{block}", f"charge_{block}"]
    return printed_values(log, names)


def main(folder):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = folder / "cells_probed.spice"
    netlist.write_text(probed_netlist(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)

    values = {}
    for phase in PHASES:
        values.update(run_phase(folder, phase, header, netlist))

    held = {block: held_current(values[f"charge_{block}"], values[f"cheld_{block}"], values[f"gm_{block}"])
            for block in HELD}
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    hand_sha = values["gm_sha"] * math.sqrt(2 * BOLTZMANN * temperature / values["cheld_sha"])

    # Stage k samples at a gain of 2^(k-1) from the input. Stages 4 to 6 sample a stage of the
    # same kind as stage 3 does, so they take its figure at their own gain.
    later = [(held["stage3"], 4), (held["stage3"], 8), (held["stage3"], 16), (held["stage3"], 32)]
    for block in HELD:
        print_figure(f"gm_{block}_ms", 1e3 * values[f"gm_{block}"])
        print_figure(f"cheld_{block}_pf", 1e12 * values[f"cheld_{block}"])
    print_figure("sha_ktc_hand_ua", 1e6 * hand_sha)
    print_figure("sha_ua", 1e6 * held["sha"])
    print_figure("stage1_ua", 1e6 * held["stage1"])
    print_figure("stage2_ua", 1e6 * held["stage2"] / 2)
    print_figure("later_ua", 1e6 * input_referred(later))
    print_figure("total_ua", 1e6 * input_referred([(held["sha"], 1), (held["stage1"], 1),
                                                   (held["stage2"], 2)] + later))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
