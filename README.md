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

Every figure below is from ngspice on the kit's models with the correction logic co-simulated in Icarus. The sha is its drawn layout in every bench, including the rows that signoff labels as schematic: the netlist that Magic extracts from it (capacitance only, parallel fingers merged), build/pex/sha.spice. Every other block is its hand-written schematic with estimated wire loads. No figure comes from the model, which is not built yet. The figures come from the CI run of `.ci/run` on a clean clone of commit 9778b0d (2026-12-22), whose full tables are build/signoff/keipipe/spec/table.md and build/signoff/sha/spec/table.md. keipipe ended SIGNOFF OPEN, with every miss in signoff/pending, and sha SIGNOFF PASS. One bench at one corner is run with `signoff sim signoff/keipipe.toml BENCH --corner CORNER`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| S/H line error over full scale | at most 0.25 uA | 0.0227 uA | fast |
| S/H gain error | within ±1% | −0.066% | slow |
| S/H offset, at corners without mismatch | within ±1 uA | −0.079 uA | fast |
| S/H line error at 2.7 V and 3.6 V (typical process) | at most 0.25 uA | 0.0163 uA | tt, 2.7 V |
| Stage-1 residue gain, each segment | 1.99 to 2.01 | 1.9986 | slow |
| Stage-1 residue gain within 0.2% (stretch) | 1.996 to 2.004 | 1.9986 | slow |
| Stage-1 residue gain at 2.7 V and 3.6 V (typical process) | 1.99 to 2.01 | 1.9986 | tt, 2.7 V |
| Comparator offset sigma (+16 uA threshold), read in 0.5 uA steps | at most 3 uA | 1.49 uA | tt, 40 mismatch samples |
| Comparator offset sigma (−16 uA threshold), read in 0.5 uA steps | at most 3 uA | 1.69 uA | tt, 40 mismatch samples |
| Phase margin of every common-mode loop | at least 60° | 66.5° | fast (67.2° at tt, 67.6° at slow) |
| INL, sixteen static points | at most 1 LSB | 1 LSB | tt, slow, fast |
| Untrimmed offset / gain error, at corners without mismatch | ±4 LSB / ±2% | 0 LSB / 0% | tt, slow, fast |
| Decisions of stages 5 and 6, sides of the flash's middle threshold, over the static points | at least 3, 3, 2 | 3, 3, 2 | tt, slow, fast |
| Code one period after a full-scale step, against the code eight periods later | within 1 code | 1 | tt, slow, fast |
| Code at 160 uA / error after its return | 255 / within 1 code | 255 / 0 | tt, slow, fast |
| SINAD near 1 MHz on transistors, noiseless transient | at least 45 dB | 49.56 dB (46.4 dB with the front end's estimated noise added in power) | tt |
| Power while converting | at most 37 mW | 35.30 mW | tt, 3.3 V |
| Periods from power-up until the codes stay within one code (1 us ramp of vdd and vddd, counted from vdd at 99%, input at mid-scale) | at most 10 | 8.58 | slow (6.57 at tt and fast) |
| Periods from a clock restart after 5 us until the codes stay within one code | at most 10 | 0.5 | tt, slow, fast |
| Input-referred offset sigma of the sha and stages 1 and 2 | at most 2 uA (aim 1.5 uA) | 1.41 uA | tt, 20 mismatch samples |
| DAC step error sigma at stage 1's +16 and −16 uA transitions | at most 0.1 uA | **0.106, missed**, and 0.084 uA | tt, 20 mismatch samples |
| Non-overlap of the phases | at least 2 ns | 4.03 ns | fast |
| Shortest stretch with a phase's switches on | at least 40 ns | 42.6 ns | slow |
| Level-shifter delay | at most 5 ns | 2.16 ns | slow |
| Block bias lines against 10 uA | within ±1% | +0.32% | fast |
| Threshold lines against 4 and 8 uA | within ±1% | +0.51% | fast |
| DAC unit 500 ns after vdd is up, against its settled current | within ±0.5% | +0.20% | fast |

Until the converter has woken, its codes read near mid-scale whatever the input, so with the input at the low end of the range, or after a faster supply ramp, the codes take longer than 10 periods. The specification sets no start-up time, and the start-up rows are the project's own. The start-up row read 10.58 periods at slow in the CI runs before the sha's common-mode reference was made faster (doc/design_notes.md, Start-up at slow). The INL at tt now reads 1 LSB, where those runs read 0.

The S/H offset rows, like the locked offset and gain rows of the converter, run at corners without mismatch, where the symmetry of the circuit alone keeps them near zero (the static offset and gain error read exactly 0). Over mismatch the offset bench (sha and stages 1 and 2, 20 samples at tt, in CI) gives an input-referred offset sigma of 1.41 uA in this run. The sha, the DAC line and the doubler gained devices since the earlier records, so these 20 samples draw other mismatch values than the records in doc/design_notes.md, where the same bench gave 1.88 uA and sha_line alone an offset sigma of 1.38 uA (`make mismatch`, `make drift`). The DAC step sigma at +16 uA is 0.106 uA, over its limit. The DAC units match as sized, and most of the step comes from the gain of stage 1's output mirror and of stage 2's V-I pair. Stage 1's mirror at 3 um brought the step within its limit but made the return from over range two codes off at fast, so it was taken back (doc/design_notes.md, DAC step sigma). signoff/sha.toml checks the drawn sha alone: zero DRC errors, an LVS match, the planted layout fault caught by LVS, and the three S/H rows on its extracted netlist (SIGNOFF PASS in the same CI run). The rows not met, and the parts not built yet, are listed in signoff/pending, which CI prints: the DAC step sigma, the CI time, the static rows at the ss, 85 °C, 2.7 V crossing (outside CI), and, from the mismatch records, the untrimmed offset, the S/H offset and the stage-1 gain of a few samples (doc/design_notes.md).

![Layout of the sha](doc/sha_layout.png)

The sha's layout (232 by 457 um) is drawn by layout/sha.tcl, and the picture is made from build/gds/sha.gds by layout/plot.py (`make layout-plot`). doc/design.md describes it.

![Spectrum of the dynamic run](doc/spectrum.png)

The spectrum comes from the dynamic bench at tt in the CI run above (extracted sha, the other blocks schematic), plotted by benches/spectrum_plot.py as `make sim` does: 64 samples of a 1.09375 MHz sine at −0.5 dBFS, SINAD 49.6 dB. ngspice's devices are silent in transient, so this SINAD holds quantization and distortion but no device noise. The codes of the same deck in the clean-clone CI run of 08beabb, which read the same SINAD (49.5588 dB), hold a tone of 60.29 uA peak and 0.142 uA rms of noise and distortion, about the 0.144 uA of quantization alone. The front end's noise is an estimate from .noise, 0.146 uA rms at tt (`make noise`, schematic sha, doc/design_notes.md, Noise estimate). Added in power to the same run, it puts SINAD at 46.4 dB, 1.4 dB above the 45 dB at typical. That figure is arithmetic on those codes, not a simulation.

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

`.ci/run` took 2362 s of wall time on 8 cores on the clean clone of 9778b0d, below the first cut's 2868 s and above the 30 minutes aimed at. The clean clone of the next commit, c73eb7a, which changed only the docs, took 2762 s for the same figures, with every run taking 15 to 30% more CPU time (dynamic 1483 s, static 939 to 975 s). Earlier clean-clone runs took 2620, 3073 and 2644 s. The converter's configuration runs with every core and the drawn sha's with one worker beside it. The table gives each run's wall time from its start to its end within the CI run of 9778b0d and its CPU time from ngspice's rusage (the post scripts take under a second):

| Bench | Runs in CI | Wall time a run (s) | CPU time a run (s) |
|---|---|---|---|
| dynamic | 1 | 1142 | 1139 |
| startup | 3 | 814 to 858 | 811 to 855 |
| static | 3 | 723 to 757 | 719 to 754 |
| residue | 5 | 381 to 432 | 379 to 431 |
| sha_line (keipipe.toml) | 5 | 191 to 238 | 191 to 237 |
| sha_line (sha.toml) | 3 | 219 to 511 | 218 to 240 |
| offset | 20 | 223 to 292 | 222 to 290 |
| comparator (two passes a sample) | 40 | 49 to 70 | 49 to 70 |
| stability | 3 | 159 to 259 | not printed (AC analyses, no rusage line) |
| clkgen, lshift, bias | 3 each | 2 to 30 | not printed (no rusage line) |
| planted clock fault (clkgen at three corners) | 1 | 63 | not printed |
| planted layout fault (sha's LVS) | 1 | 12 | not printed |

The runs add up to about 18,200 s, against about 20,600 s in the CI run of e4d4b16. Since that run the comparator reads its trip points in a 2 uA pass and a 0.5 uA pass around each crossing, sha_line and residue take their truncation tolerance as reltol 1e-3 and trtol 2, and sha_line, residue and static take their pseudo-transient in 2 ns steps. Every run that CI makes of those benches was repeated before the change was kept: the comparator's 40 samples read the same trip points, static read the same codes at every corner, and no figure of sha_line or residue moved by more than 0.0004 uA, 0.0006% or 0.00004 (doc/design_notes.md). Their Newton iterations, which compare better between runs than CPU times:

| Bench | Newton iterations a run, CI run of 7678cc6 | Newton iterations a run, after the change |
|---|---|---|
| comparator (40 samples) | 40,420 to 41,661 | 26,713 to 27,303 |
| sha_line (5 runs) | 84,779 to 92,266 | 77,846 to 84,726 |
| residue (5 runs) | 90,623 to 98,203 | 83,520 to 90,269 |
| static (3 runs) | 53,488 to 55,331 | 49,961 to 51,992 |

The longest single run is the dynamic bench at tt, 1139 s of CPU in this run, under 20 minutes, but 1483 s in the run of c73eb7a and 1240, 1474 and 1350 s in the three CI runs before on the same deck, so its time depends on the machine's load and the CI time stays in signoff/pending. Its time goes to the 15 ns after each clock edge, where every rejected time point is rejected for its truncation error at the edges of the phases (doc/design_notes.md, entry on the rejected time points of the dynamic run).

## Repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block. Leaves: sha, doubler, fanout, ccmp, clkgen, bias, lshift. Hierarchy: stage, flash, keipipe. |
| layout/ | The sha's layout script for Magic, the step that adds EXTBlock to its GDS, and the plot script |
| rtl/keipipe_correct.sv | Correction logic |
| benches/ | ngspice decks, one per bench, with the post scripts that turn their records into figures, and the loads shared by the decks (stage_load, clock_load, bias_load) |
| analysis/ | Measurement code: lines, code statistics, SINAD, loop gain, waveform reading |
| tests/ | Tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| records/ | Configurations of the recorded runs outside CI: noise (`make noise`), mismatch and drift (`make mismatch`, `make drift`), the crossings (`make crossings`) and the DAC step budget (`signoff sim records/step_budget.toml step_budget --samples 30 -j 1`), whose figures are in doc/design_notes.md |
| signoff/ | The sign-off configurations (keipipe.toml for the converter, sha.toml for the drawn sha), their locked limits and the pending list |
| doc/ | Design notes, design review and block interfaces; spectrum.png is generated by benches/spectrum_plot.py from the `make sim` run, sha_layout.png by layout/plot.py |
