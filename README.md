# keipipe

keipipe is an 8-bit current-mode pipelined ADC macro on IHP SG13G2. It digitizes the current of a laser's monitor photodiode directly, without a TIA, for the automatic power control of a burst-mode laser driver in a PON optical network unit. A photocurrent of 0 to 128 uA is taken against a 64 uA mid-scale current, so full scale is ±64 uA differential and one LSB is 0.5 uA. It converts at 10 MS/s on a 2.7 to 3.6 V analog supply (sg13_hv devices) with its correction logic on the 1.2 V core supply.

```
 inp (photodiode, 10 pF) ─┐      ┌────────┐   ┌────────┐         ┌────────┐   ┌───────┐
                          ├─────►│  sha   ├──►│stage 1 ├──► ... ─►│stage 6 ├──►│ flash │
 inn (64 uA mid-scale) ───┘      └────────┘   └───┬────┘         └───┬────┘   └───┬───┘
                                                  │ 2 bits           │ 2 bits     │ 3 bits
 clk (vddd) ─► clkgen ─► p1/p2                     ▼                  ▼            ▼
 iref (20 uA) ─► bias ─► every block            lshift (15 bits, vdd to vddd) ─► keipipe_correct ─► code[7:0]
```

The sample-and-hold (sha) is the differential type that cancels clock feedthrough: an I-V diode pair always connected to the input drives, through transmission gates with half-size dummies, a V-I pair on a matched tail whose gate capacitance holds the sample. Both pairs are cascoded alike, and a cap_cmim on inn matches the photodiode's 10 pF. Each of the six 1.5-bit stages uses the same technique with a V-I pair of twice the size, so it holds twice its input, and a two-unit current DAC subtracts the stage's decision. The block interfaces, the timing and the code formula are in doc/design.md.

## Results

The S/H rows come from the drawn sha: the netlist that Magic extracts from its layout (capacitance only), simulated in ngspice by `signoff run signoff/sha.toml`. Every other figure comes from the schematic (hand-written SPICE of every block, kit models, estimated wire loads), with the correction logic co-simulated in Icarus. None comes from the model, which does not exist yet. The run is named in each row: `signoff sim signoff/keipipe.toml BENCH --corner CORNER`, or `signoff run signoff/keipipe.toml` for the whole table.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| S/H line error over full scale, extracted | at most 0.25 uA | 0.0140 uA | fast |
| S/H gain error, extracted | within ±1% | −0.074% | slow |
| S/H offset, extracted | within ±1 uA | −0.061 uA | tt |
| S/H line error at 2.7 V and 3.6 V (typical process) | at most 0.25 uA | not yet run on the settled sha | tt |
| Stage-1 residue gain, each segment | 1.99 to 2.01 | 1.9982 | slow |
| Stage-1 residue gain within 0.2% (stretch) | 1.996 to 2.004 | 1.9982 | slow |
| Stage-1 residue gain at 2.7 V and 3.6 V (typical process) | 1.99 to 2.01 | 1.9982 | tt, 2.7 V |
| Comparator offset sigma (+16 uA threshold) | at most 3 uA | 2.58 uA | tt, 40 mismatch samples |
| Comparator offset sigma (−16 uA threshold) | at most 3 uA | 2.50 uA | tt, 40 mismatch samples |
| Phase margin of every common-mode loop | at least 60° | 62.1° | slow, stage 1's doubler in hold |
| INL, sixteen static points | at most 1 LSB | 1 LSB (code 230's centre read 229 one period after its step) | fast (0 at tt and slow) |
| Untrimmed offset / gain error | ±4 LSB / ±2% | 0 LSB / 0% | tt, slow, fast |
| Decisions of stages 5 and 6, sides of the flash's middle threshold, over the static points | at least 3, 3, 2 | 3, 3, 2 | tt, slow, fast |
| Code one period after a full-scale step, against the code eight periods later | within 1 code | 0 | tt, slow, fast |
| Code at 160 uA / error after its return | 255 / within 1 code | 255 / 1 | fast (0 at tt and slow) |
| SINAD near 1 MHz on transistors | at least 45 dB | 49.04 dB | tt |
| Power while converting | at most 37 mW | 32.76 mW | tt, 3.3 V |
| Periods from power-up until the codes stay within one code | at most 10 | @SU@ | @SU_WHERE@ |
| Periods from a clock restart after 5 us until the codes stay within one code | at most 10 | @RS@ | @RS_WHERE@ |
| Non-overlap of the phases | at least 2 ns | 4.03 ns | fast |
| Shortest stretch with a phase's switches on | at least 40 ns | 42.6 ns | slow |
| Level-shifter delay | at most 5 ns | 2.16 ns | slow |
| Block bias lines against 10 uA | within ±1% | +0.32% | fast |
| Threshold lines against 4 and 8 uA | within ±1% | +0.51% | fast |

The three extracted S/H rows come from `signoff run signoff/sha.toml -j 2` on the settled sha (SIGNOFF PASS: zero DRC errors, LVS match, the planted layout fault caught), whose table is build/signoff/sha/spec/table.md. At tt, slow and fast the line error is 0.0104, 0.0105 and 0.0140 uA, the gain error −0.011, −0.074 and +0.035%, and the offset −0.061, −0.045 and −0.060 uA. The offset is that of corners without mismatch, so symmetry makes it small. No mismatch run of the extracted sha has been made; the settled schematic's DC mismatch run gives an offset sigma of 0.85 uA (doc/design_notes.md). On the first-cut sha, extracted, the supply-end runs in keipipe.toml gave 0.0071 uA at 2.7 V and 0.0044 uA at 3.6 V; they have not been run on the settled sha. All other figures come from the CI run of `signoff run signoff/keipipe.toml` on a clean clone (2026-12-21, the commit that added `.option noopalter`), on the schematic; its full table is build/signoff/keipipe/spec/table.md. keipipe.toml now simulates the extracted sha in every bench, and those benches have not been run on it yet. The model, logic-bench and flow rows are not measured yet and stand in signoff/pending.

![Layout of the sha](doc/sha_layout.png)

The sha's layout (221 by 441 um) is drawn by layout/sha.tcl, and the picture is made from build/gds/sha.gds by layout/plot.py (`make layout-plot`). doc/design.md describes it.

![Spectrum of the dynamic run](doc/spectrum.png)

The spectrum comes from `make sim` (the dynamic bench at tt, schematic): 64 samples of a 1.09375 MHz sine at −0.5 dBFS, SINAD 49.0 dB.

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and its Icarus co-simulation (ivlng), Icarus Verilog, Yosys with read_slang, Magic 8.3, KLayout (run as `klayout -zz`), GNU make and Python 3 with venv. The IHP SG13G2 PDK must be under `$PDK_ROOT/ihp-sg13g2`. NumPy and Matplotlib come from PyPI into build/venv.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

On a fresh machine two commands do all the set-up:

- `make sim` runs the main job: the whole converter on transistors at typical converts 64 samples of a 1.09 MHz sine at −0.5 dBFS. It prints SINAD and power, writes the codes to build/signoff/keipipe.sim.dynamic/spec/dynamic/tt/dynamic_codes.csv and plots the spectrum into build/plots/spectrum.png.
- `make test` builds the logic for co-simulation and runs the tests of the measurement code.

`signoff sim signoff/keipipe.toml BENCH --corner tt` runs one bench at one corner. `.ci/run` is the CI job: it installs its packages, builds everything, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## CI times

The first cut's CI run took 2868 s of wall time on 8 cores (`.ci/run`, which prints it), and its longest single run, the dynamic bench at tt, 1716 s of CPU. signoff starts the runs in the order of the rows, eight at a time. CPU time of one run of each bench, from ngspice's rusage (analysis time) in the runs behind the table above, on this 8-core machine while it carried two or three other simulations:

| Bench | Runs in CI | CPU time a run | Circuit and record |
|---|---|---|---|
@CPU_ROWS@

Together that is about @TOTAL@ s of CPU in keipipe.toml, about @WALL@ s of wall time on 8 cores before the fault runs, the drawn sha's configuration and `make test`. The dynamic run, the longest, stays above the 20 minutes aimed at (doc/design_notes.md).

signoff/sha.toml adds DRC, LVS, the layout fault and sha_line at three corners on the extracted sha: `/usr/bin/time -v signoff run signoff/sha.toml -j 2` on the settled sha took 5266 s of user CPU time and 58 minutes of wall time, beside other jobs. Magic extracts one transistor a finger (969 in the settled sha, against 46 MOS instances in its schematic), so its sha_line runs take longer than the schematic's, and the converter's benches, which now hold the extracted sha, will take longer than the times above. Their new times are not measured yet.

## Repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block. Leaves: sha, doubler, fanout, ccmp, clkgen, bias, lshift. Hierarchy: stage, flash, keipipe. |
| layout/ | The sha's layout script for Magic, the step that adds EXTBlock to its GDS, and the plot script |
| rtl/keipipe_correct.sv | Correction logic |
| benches/ | ngspice decks, one per bench, with the post scripts that turn their records into figures, and the loads shared by the decks (stage_load, clock_load, bias_load) |
| analysis/ | Measurement code: lines, code statistics, SINAD, loop gain, waveform reading |
| tests/ | Tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | The sign-off configurations (keipipe.toml for the converter, sha.toml for the drawn sha), their locked limits and the pending list |
| doc/ | Design notes, design review and block interfaces; spectrum.png is generated by benches/spectrum_plot.py from the `make sim` run, sha_layout.png by layout/plot.py |
