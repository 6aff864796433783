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

Every figure below is from ngspice on the kit's models with the correction logic co-simulated in Icarus. The sha is its drawn layout in every bench, including the rows that signoff labels as schematic: the netlist that Magic extracts from it (capacitance only, parallel fingers merged), build/pex/sha.spice. Every other block is its hand-written schematic with estimated wire loads. No figure comes from the model, which is not built yet. Unless a row says otherwise, the figures come from the CI run of `.ci/run` on a clean clone of the commit that added this table (2026-12-21), whose full tables are build/signoff/keipipe/spec/table.md and build/signoff/sha/spec/table.md. One bench at one corner is run with `signoff sim signoff/keipipe.toml BENCH --corner CORNER`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| S/H line error over full scale | at most 0.25 uA | 0.0145 uA | fast |
| S/H gain error | within ±1% | −0.076% | slow |
| S/H offset, at corners without mismatch | within ±1 uA | −0.063 uA | tt |
| S/H line error at 2.7 V and 3.6 V (typical process) | at most 0.25 uA | 0.0110 uA | tt, 2.7 V |
| Stage-1 residue gain, each segment | 1.99 to 2.01 | 1.9986 | slow |
| Stage-1 residue gain within 0.2% (stretch) | 1.996 to 2.004 | 1.9986 | slow |
| Stage-1 residue gain at 2.7 V and 3.6 V (typical process) | 1.99 to 2.01 | 1.9986 | tt, 2.7 V |
| Comparator offset sigma (+16 uA threshold), read in 0.5 uA steps | at most 3 uA | 1.78 uA | tt, 40 mismatch samples |
| Comparator offset sigma (−16 uA threshold), read in 0.5 uA steps | at most 3 uA | 1.83 uA | tt, 40 mismatch samples |
| Phase margin of every common-mode loop | at least 60° | 68.1° | fast, the sha in hold at 128 uA |
| INL, sixteen static points | at most 1 LSB | **1.07 LSB, missed** | fast (0.925 at tt and slow) |
| Untrimmed offset / gain error, at corners without mismatch | ±4 LSB / ±2% | −0.50 LSB / −0.42% | tt, slow, fast |
| Decisions of stages 5 and 6, sides of the flash's middle threshold, over the static points | at least 3, 3, 2 | 3, 3, 2 | tt, slow, fast |
| Code one period after a full-scale step, against the code eight periods later | within 1 code | 0 | tt, slow, fast |
| Code at 160 uA / error after its return | 255 / within 1 code | 255 / 0 | tt, slow, fast, with the doubler's loop clamp (`signoff sim signoff/keipipe.toml static --corner CORNER`, doc/design_notes.md) |
| SINAD near 1 MHz on transistors | at least 45 dB | 49.33 dB | tt |
| Power while converting | at most 37 mW | 34.74 mW | tt, 3.3 V |
| Periods from power-up until the codes stay within one code | at most 10 | 8.57 | slow (7.57 at tt and fast) |
| Periods from a clock restart after 5 us until the codes stay within one code | at most 10 | 0.5 | tt, slow, fast |
| Input-referred offset sigma of the sha and stages 1 and 2 | at most 2 uA (aim 1.5 uA) | 1.88 uA (aim missed) | tt, 20 mismatch samples |
| DAC step error sigma at stage 1's +16 and −16 uA transitions | at most 0.1 uA | 0.076 and 0.074 uA | tt, 20 mismatch samples |
| Non-overlap of the phases | at least 2 ns | 4.03 ns | fast |
| Shortest stretch with a phase's switches on | at least 40 ns | 42.6 ns | slow |
| Level-shifter delay | at most 5 ns | 2.16 ns | slow |
| Block bias lines against 10 uA | within ±1% | +0.32% | fast |
| Threshold lines against 4 and 8 uA | within ±1% | +0.51% | fast |

The S/H offset rows, like the locked offset rows of the converter, run at corners without mismatch, where the symmetry of the circuit alone keeps them near zero. Over mismatch the offset bench (sha and stages 1 and 2, 20 samples at tt, in CI) gives an input-referred offset sigma of 1.88 uA (the sha 1.39 uA and stages 1 and 2 0.84 uA, `make mismatch` records in doc/design_notes.md), and the settled sha's own DC mismatch run 0.85 uA (doc/design_notes.md). signoff/sha.toml checks the drawn sha alone: zero DRC errors, an LVS match, the planted layout fault caught by LVS, and the three S/H rows on its extracted netlist (SIGNOFF PASS in the same CI run). The rows not met, and the parts not built yet, are listed in signoff/pending, which CI prints: the start-up at slow and, from the mismatch records, the untrimmed offset and the stage-1 gain of a few samples (doc/design_review.rst, and doc/design_notes.md). Since that CI run the sha's held side has bias lines of its own, and static meets its INL limit at tt, slow and fast (doc/design_notes.md, sha entries).

![Layout of the sha](doc/sha_layout.png)

The sha's layout (232 by 457 um) is drawn by layout/sha.tcl, and the picture is made from build/gds/sha.gds by layout/plot.py (`make layout-plot`). doc/design.md describes it.

![Spectrum of the dynamic run](doc/spectrum.png)

The spectrum comes from the dynamic bench at tt in the CI run above (extracted sha, the other blocks schematic), plotted by benches/spectrum_plot.py as `make sim` does: 64 samples of a 1.09375 MHz sine at −0.5 dBFS, SINAD 49.3 dB.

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

`.ci/run` took 3541 s of wall time on 8 cores for the run behind the table above, against 2868 s for the first cut and the 30 minutes aimed at. Since then the benches have been made lighter where no figure moves, and the two configurations no longer both take every core (doc/design_notes.md, entry on where the CI time went). The whole CI has not been run again, so the CI time stays in signoff/pending. The table gives the wall time of each run within that CI run, and the CPU time of a run now from ngspice's rusage in our runs of the current decks, one ngspice process a run, on the same 8-core machine while it ran three to nine simulations (`signoff sim signoff/keipipe.toml BENCH` at the corners and samples that CI runs, extracted sha). CPU times vary by up to a third with that load:

| Bench | Runs in CI | Wall time a run in that CI run (s) | CPU time a run now (s) |
|---|---|---|---|
| comparator | 40 | 115 to 164 | 77 to 123 |
| offset | 20 | 273 to 316 | 167 to 204 |
| startup | 3 | 1351 to 1409 | 731 to 812 |
| static | 3 | 1048 to 1063 | 669 (tt, deck unchanged) |
| residue | 5 | 459 to 667 | 346 to 380 |
| sha_line (keipipe.toml) | 5 | 297 to 452 | 203 and 214 (slow, fast), 201 to 422 of wall time (tt and the supply ends) |
| sha_line (sha.toml) | 3 | 411 to 461 | the same deck and corners as above |
| dynamic | 1 | 1607 | 1043 |
| stability | 3 | 194 to 317 | not run again |
| clkgen, lshift, bias | 3 each | 1 to 33 | not run again |

Taking the earlier CI run's wall times for static, stability and the short benches, the runs now add up to about 18,300 s, so 8 cores need about 2300 s for them, and CI should end near 2500 s. That is below the first cut's 2868 s and above the 30 minutes aimed at. The longest single run is the dynamic bench at tt, 1043 s in our run with 2 ns pseudo-transient steps and 1216 s with 1 ns steps on a busier machine, so it sits at the 20 minutes aimed at. It starts first. The offset and comparator samples (about 3700 s and 3600 s) are now the largest shares, and their rows fix their sample counts.

## Repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block. Leaves: sha, doubler, fanout, ccmp, clkgen, bias, lshift. Hierarchy: stage, flash, keipipe. |
| layout/ | The sha's layout script for Magic, the step that adds EXTBlock to its GDS, and the plot script |
| rtl/keipipe_correct.sv | Correction logic |
| benches/ | ngspice decks, one per bench, with the post scripts that turn their records into figures, and the loads shared by the decks (stage_load, clock_load, bias_load) |
| analysis/ | Measurement code: lines, code statistics, SINAD, loop gain, waveform reading |
| tests/ | Tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| records/ | Configurations of the recorded runs outside CI: noise (`make noise`), mismatch and drift (`make mismatch`, `make drift`) and the crossings (`make crossings`), whose figures are in doc/design_notes.md |
| signoff/ | The sign-off configurations (keipipe.toml for the converter, sha.toml for the drawn sha), their locked limits and the pending list |
| doc/ | Design notes, design review and block interfaces; spectrum.png is generated by benches/spectrum_plot.py from the `make sim` run, sha_layout.png by layout/plot.py |
