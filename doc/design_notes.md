# Design notes

Each entry is a failure met while building keipipe, with its cause and the fix. Figures come from schematic runs in ngspice at the corner named, unless an entry says otherwise.

## Sample-and-hold (sha)

- **V-I copy gain +0.35% at fast.** The V-I cascode drains sit 1.5 V above the I-V ones, and 0.5 um cascodes let the main drains differ by 32 mV. We moved to 1 um NMOS cascodes with more drain voltage on the pair devices, which gives +0.11%.
- **Output mirror ratio +0.08% at fast.** The output and diode-side cascode drains differ by about 1.45 V. Lengthening the PMOS cascodes from 0.5 to 1 um brought it to +0.03%.
- **Mirror cascode margin 0.06 V at fast.** The wide-swing window was badly split between the mirror device and its cascode. The cascodes were widened to 224 um and the level shift lowered to 0.45 V.
- **Loop diode cascode out of saturation at fast.** At small load current the loopout diode's cascode had −0.11 V of margin. loopout is now a plain diode, because the loop does not need an exact ratio there.
- **Full-scale settling 65 ns at tt and 77 ns at slow.** The input node carries 12.6 pF rather than 10 pF, so 1.4 mS was too little. The I-V and V-I pairs went to 224/1 (1.9 mS) and the hold cmim shrank to keep 2 pF per held gate. Settling to 0.1% is now 52 to 56 ns.
- **I-V cascode margin 0.08 V at fast after that change.** The cascode-bias resistor was lowered from 80.5 to 75.5 kOhm.
- **Phase margin 59° at 128 uA with ph low.** The sense pair's gate coupling pulled the reference node (about 50 kOhm) along. 2 pF of cmim on vref and short 48/0.5 loads bring the minimum to 64.8°.
- **Switch charge gave +0.46% gain at slow without dummies.** The half-size dummies bring it within 0.02%.
- **Offset under mismatch.** An 8-seed mismatch run of the sha alone gave an offset sigma of 2.4 uA (range −2.1 to +4.5 uA) and a gain sigma of 0.53%. About 1.7 uA comes from the I-V and V-I pairs, 1.2 uA from the output mirrors and 1.0 uA from the loads. The locked offset rows are judged at the corners without mismatch, but 2.4 uA is about 5 LSB at the converter input, so the next round of mismatch work must cut it, at the cost of area and input capacitance.

The second round of the sha traded its offset, its noise and its settling against each other, because all three are set by the pairs and by the charge that the hold capacitors share with the input node. The runs below are DC and .noise runs of the sha with stage 1 as its load, and transients of the sha, stage 1 and the clock generator, made outside the sign-off configuration while sizing. The figures that the rows judge come from the benches named in the README.

- **Offset sigma 2.15 uA.** A 30-seed DC mismatch run of the sha, tracking at zero input at tt, gave 1.88 uA from the I-V and V-I pairs, 1.26 uA from the output mirrors and 0.98 uA from the loads, each with the others' mismatch switched off. Besides the threshold term, the kit draws 3 nm of length mismatch per device, which is 0.3% of current at L = 1 um and 0.6% at 0.5 um, whatever the area. The pairs went to 896/2 in 8 um fingers, the output mirrors to 120/5 and the loads to 96/1. The same run gives 0.85 uA in all (pairs 0.81, mirrors 0.24, loads 0.43).
- **Loop margin 50° with the larger loads.** The 96/1 loads put four times the gate capacitance on loopout, whose diode carried a sixth of the load current, and the pole fell to the crossover. The diode now carries half a load (48/1), the amplifier runs at 200 uA with 80/1 pairs and a 70 uA fixed source, and the loop keeps at least 67.3° (stability bench at fast, sha holding at 128 uA) with a common-mode conductance of 2.4 to 3.0 mS over the corners.
- **Input settling against hold capacitance.** A larger hold capacitance lowers the held kT/C noise, but at each sample the hold capacitors, still at the previous sample, share their charge with the input node, which then settles through the I-V pair. With 4 pF of cmim a side the first held sample after a full-scale step (−60 to +60 uA) was 0.91 uA low at tt, where the first cut gave 0.10 uA. We kept 1.5 pF of cmim (4.4 pF held in all), where it is 0.41 uA at tt.
- **Held gate lagging the input at slow.** At slow the held gates sit near 1.4 V, the NMOS switch is nearly off and the 16 um PMOS left the held gate about 7 ns behind the input, so the step above read 0.88 uA low. Switches of 16/0.45 and 32/0.4 bring it to 0.43 uA at slow and 0.52 uA at fast.
- **Pair drains with 0.07 V of margin at fast.** The wider pairs run at a lower gate voltage, and the old common-mode replica (two 8/1 fingers) no longer matched their current density, so the tails rose and the pair drains fell. The replica is now four fingers of the pair, on 46 kOhm, and the cascodes are 224/1 with their own replica. Every device keeps at least 0.1 V of margin at slow and at 128 uA at fast.
- **Front-end noise 0.189 uA rms.** The estimate of `make noise` (below) put the first cut at 0.189 uA at tt, 0.174 uA at slow and 0.191 uA at fast: the sha's held charge 0.139 uA, stage 1's sample of the sha's output 0.105 uA, stage 2 0.059 uA and the later stages 0.043 uA. The new sha gives 0.158, 0.150 and 0.156 uA (sha 0.120, stage 1 0.075 uA at tt). The held charge of the sha is now close to the limit that the step above sets, so the allocation of 0.125 uA is not reached, and the stages (the doubler's own mirrors and sinks) hold the rest.
- **Hold-mode feedthrough through shared bias lines.** In the static run on the merged design the full-scale point (code 248's centre, +60.25 uA) read 248 for seven periods and 247 in its last one, which the static figures take, and at fast it read 247 in its last one too, with the first point after the step down one code high, so the INL came to 1.07 LSB at fast (`signoff sim signoff/keipipe.toml static --corner fast`, extracted sha) and 0.925 LSB at tt. The input moves 10 ns after each sample, while stage 1 still reads the held current. A copy of the sha_line deck at tt with the full-scale step and back (extracted sha) showed the held current at the end of the hold falling by 0.29 uA when the input stepped down by 111.5 uA in that hold, and by 0.018 uA for a step of 8 uA. Saved nodes showed the path: the I-V cascodes' sources follow the input, and their gate charge moved the shared cascode gate line vcasn by 4 mV, which moved the V-I drains by 3 mV and, through the V-I pair's gate-drain capacitance (about 6% of the held capacitance), the held gates by about 0.2 mV. The shared PMOS cascode line vcasp (input-side load cascodes and output mirror cascodes) moved by 3.9 mV, and the tail bias line by 0.5 mV. An RC filter (100 kOhm, 2 pF, ideal parts in the copy) on the V-I tail's gate alone cut the error to 0.17 uA.
- **Held side given bias lines of its own.** The V-I cascodes now take vcasnh and the output mirror cascodes vcasph, each from a replica identical to the input side's, and the V-I tail's gate (biasvi) hangs on ibias through an rppd with 2 pF of cap_cmim. No DC current flows in that resistor, so the tails stay matched, and vcasph's replica is sunk from biasvi so that the ibias kick misses it too. The new lines sit at the DC levels of the old ones, so every device keeps its margin, and they add 20 uA. We measured on a copy of the sha_line deck with the step above, taking the held current at the end of the hold with the step against the end of the hold before it. With a 100 kOhm filter the error on the schematic went from −0.140 to −0.020 uA at tt (−0.023 uA at fast), but on the extracted sha only from −0.284 to −0.165 uA. Removing from that netlist the wiring capacitance between each held gate and its own input (8.7 fF on holdp, 10.1 fF on holdn, mostly the switches' own drain and source stripes) left −0.042 uA, so that coupling had been half of the extracted error from the start. The layout had also put the new lines on tracks beside the input side's (41 fF from vcasn to vcasnh, 23 fF from vcasp to vcasph, 20 fF from ibias to biasvi).
- **Switch stripes coupling each held gate to its own input.** Off copies of the track switches (gates on vss and vdd, the same sizes and drawing) now join each held gate to the other input as well, so each held gate sees within 2 fF of the same capacitance from both inputs (holdp 8.7 and 9.7 fF, holdn 8.3 and 10.2 fF). Their leakage into a held gate is likewise the same from both inputs. The held lines' tracks now lie nearest their own rows with a vss or vdd track between them and the input side's lines, which leaves under 1 fF from vcasn to vcasnh, 12 fF from vcasp to vcasph and 2 fF from ibias to biasvi. The extracted sha then gave −0.042 uA in the same deck at tt.
- **Tail gate filter slow to settle.** With 100 kOhm the V-I tail's gate settled with about 450 ns and was still 3.1 mV below ibias when the 3 us pseudo-transient of sha_line ended, so the first points of its ramp at slow lay up to 0.117 uA above the line. The line error was 0.117 uA at slow and 0.052 uA at tt against 0.010 uA before the change (`signoff run signoff/sha.toml -j 2`, extracted). A start from power meets the same lag. The filter is now 33 kOhm (about 150 ns). A copy of the slow run with only that resistor shortened gave 0.014 uA with no lag at its start, and the step above −0.059 uA on the final extracted sha at tt (−0.039 uA on its schematic), against −0.284 uA (−0.140 uA) before the held lines were split. A shorter filter passes more of the kick, which still holds ibias 0.4 mV low at the end of the hold.
- **Static rows with the held lines split.** On the final layout (extracted sha, the other blocks schematic) static gives the figures below (`signoff sim signoff/keipipe.toml static --corner CORNER -j 1`). The full-scale point now reads 248 in its last period at every corner, and code 25's centre, the first sample after the step down from it, reads 26 at fast and slow, which alone sets the INL at 1 LSB there. That sample is the settling of the input node after a full-scale step (the hold capacitance entry above), not feedthrough. The first code after the full-scale step reads 247 and the next eight 248, which the step recovery row reads as 1 code at every corner (limit 1). The old design's figure of 0 came from its last period reading 247 as well.

| Corner | INL (LSB) | Offset, gain error | Step recovery (codes) | Over-range return (codes) |
|---|---|---|---|---|
| tt | 0 | 0 LSB, 0% | 1 | 0 |
| slow | 1 | 0 LSB, 0% | 1 | 1 |
| fast | 1 | 0 LSB, 0% | 1 | 2, missed |

  The offsets and gain errors are those of corners without mismatch. The common-mode loops keep at least 67.7° at fast and 69.2° at slow, the sha's own loop in hold at 128 uA being the lowest (`signoff sim signoff/keipipe.toml stability --corner fast,slow -j 2`, extracted sha), against 68.1° in the last CI run. With the schematic sha (`--schematic`) that loop keeps 67.1° at fast and 68.9° at slow. A static run at fast with the schematic sha and the 100 kOhm filter (`--schematic`) stopped at 2.25 us with the time step too small and gave no figure.

### Layout

Failures met while drawing the sha (layout/sha.tcl). DRC and LVS results come from `signoff run` with `--only drc,lvs` on trial layouts in a scratch configuration, capacitances from `signoff extract signoff/sha.toml sha`.

- **Gate vias on the generator's gate strap failed V1.c and V1.c1.** With several fingers and no gate vias, the MOS generator joins the gates with a metal1 strap only 0.16 um tall, which cannot enclose a 0.19 um cut. Each gate via now sits on a 0.21 um metal1 pad that reaches down over its finger, clear of the drain and source stripes.
- **A metal1 bar over the guard rings failed M1.e.** Merged with the ring, it made a wide line 0.21 um from the gate strap, where 0.22 um is needed. Neighbouring rings are now joined by short bridges at mid-height between the units, and the outer rings run to the supply lanes.
- **pSD.j with the bottom gate contact left out.** The generator's guard ring then lies too close to the gate on that side. Every unit has both gate contacts.
- **rppd with vias failed M2.d.** The via pads on its contacts are below the metal2 area limit. The resistors are drawn without vias and joined on metal1.
- **LVS found Rcasp's vdd end open.** The resistor reaches above the rows, and the supply lanes stopped at the rows. The lanes now cover the resistors.
- **Held gates coupled to the input.** The first extraction of the first-cut sha gave 5.8 fF from holdn to inn and 2.7 fF from holdp to inp, because the V-I row's holdn track lay beside the switch row's inn track over the whole row. vss tracks now lie between the held gates' tracks and the input tracks, and the switches right of the axis are mirrored, which left 3.6 fF and 2.6 fF. With the settled sizes the switches are four times wider and their own drain and source stripes carry most of it: 10.1 fF from holdn to inn and 8.7 fF from holdp to inp, about 0.2% of a held gate (`signoff extract signoff/sha.toml sha`). Each held gate also carries 57 to 60 fF to tailvi and to its V-I drain, within 3 fF of the other side.
- **Extracted capacitor units 0.005 um larger than the schematic's.** The cap_cmim generator draws on a 0.01 um grid, so 20.845 um units came out as 20.85 um. The reference units are now 25.79 um, and the settled hold units (22.4 um) lie on that grid too.
- **Run time of the extracted sha.** Magic extracts every finger as its own transistor (497 in the first cut and 969 in the settled sha, against 46 MOS instances in the schematic). On the first cut, sha_line on the extracted sha took 1312 s of user time at fast (`/usr/bin/time -v signoff sim signoff/sha.toml sha_line --corner fast`), and at tt the process list showed about 28 CPU minutes against about 13 for the schematic, run side by side. On the settled sha the whole `signoff run signoff/sha.toml -j 2` took 5266 s of user time.
- **Finger devices slow every converter run.** The simulated netlist is now build/pex/sha.spice, which layout/merge_fingers.py writes from Magic's extraction (`signoff extract layout/extract.toml sha`) by merging each set of parallel fingers into one device with the fingers' summed width and junction areas, and keeping every wiring capacitor. signoff's pex and lvs checks take it as the project's extraction (52 MOS devices, 5765 fF of wiring). A 1.7 us transient of the sha, stage 1 and the clock generator with a full-scale step took 869 s of user time on Magic's netlist and 188 s on the merged one, and the held currents of the two agreed within 0.03 uA at every sample (tt). The merged devices draw one mismatch sample each, as the schematic's do.
- **Resistor end on a supply lane's via stack.** Reordering nmisc's tracks for the held lines moved Rcas's far end, whose via stack on the left vss lane then came 0.48 um from the stack that joins the vic row's ring to the same lane, and DRC failed M3.b (0.21 um metal3 space) between their pads. Swapping the rcas and rtail tracks moved it 0.8 um lower, and DRC passes (`signoff run signoff/sha.toml --only drc,lvs`).

## Bias

- **A loop that could sit at zero current.** A separately biased cascode made a second stable state. A plain feed sink broke the loop but sat at 2 V against 0.4 V on the reference, and the block lines came out 5% high. The input diode is now lifted by a resistor, with a cascoded feed sink, and the lines are within 0.2%.
- **Bias bench stopped before its first step.** The bias cell gained its dac port with the shared DAC line, but the bias bench still instantiated it without one, so ngspice stopped on too few nodes for the subcircuit at all seven crossings of `make crossings` (below). The fault lies in the deck, so it held at every corner. The bench now hangs the gates of eleven DAC units, lumped into one device, 300 fF of wire and a twelfth unit whose current it reads, with its drain at 0.8 V, on the line. `signoff sim signoff/keipipe.toml bias --corner tt,slow,fast` (schematic) then gives +0.200, +0.118 and +0.323% on the worst block line and +0.239, +0.131 and +0.510% on the worst threshold line. The DAC unit is still 0.99% low at tt and 1.34% low at fast 2 us after the ramp (doc/design_review.rst, case 26).
- **DAC line slow after power-up.** The one 32 uA diode of the DAC reference held the gates of twelve more units (about 33 pF), and in a copy of the bias bench that also saves the line (`signoff sim` on a scratch configuration, schematic) its unit was still 31.3%, 36.7% and 31.0% low at tt, slow and fast 500 ns after vdd reached 99%, and 0.99%, 0.84% and 1.34% low 2 us after the ramp. The line first slews on the 32 uA and then settles with about 330 to 370 ns, more than the 280 ns that the diode's gm against the gate area predicts. The start-up bench hides this at mid-scale, where every stage decides 0. A scratch copy of it with the input at code 230's centre (115.25 uA) and the clock stop moved to 4.56 us, so that 34 periods are read before it, gave 16.57 periods from vdd to codes within one code of the settled 230 at slow (`signoff sim` on the scratch configuration, `--corner slow`, extracted sha). The diode is now four DAC units at 128 uA, at the units' density, so its gm is four times larger against 16 units of gate, and the line settles with about 100 ns. Its 4x PMOS source mirrors a PMOS diode of its own, built like the block lines' diode and fed by five threshold units, so the new 1280 um² of PMOS gate does not load vbp. vbpdac settles within 1 uV of vbp, so every new device sits at the operating point of the old source. With the source fed from vbp instead, the figures were the same to 0.001% (scratch copy at slow). At slow, 500 ns after vdd, two units gave −1.47%, three +0.018%, four +0.055%, six +0.026% and eight +0.023%. Beyond three units the error is the tail of an overshoot of 3 to 7% at the end of the ramp, while the PMOS gate line still lags vdd. We took four units to keep margin at tt and fast. The bias cell now draws 116 uA more at tt (346.7 against 462.9 uA from the bias bench's supply at 4 us, scratch copy), about 0.38 mW, so the power of 34.74 mW should rise to about 35.1 mW. The dynamic bench was not rerun. `signoff sim signoff/keipipe.toml bias --corner tt` (and slow, fast, each into its own folder, schematic) gives a DAC unit error of +0.121%, +0.055% and +0.202% 500 ns after vdd against its settled current (row bias_dac_wake_error, within ±0.5%), and +0.014%, −0.099% and +0.158% against 32 uA 2 us after the ramp. The +0.158% at fast is the settled ratio of the mirror chain. The old reference settles to +0.159% at fast too, once it has 5 us (scratch copy run to 10 us). The block and threshold lines moved by at most 0.002%. The start-up copy at code 230 now reads 8.56 periods at slow (settled code 230, restart 0.5 periods).
- **Mid-scale start-up one period later with the faster DAC line.** The locked start-up bench at slow (`signoff sim signoff/keipipe.toml startup --corner slow`, extracted sha) now reads 9.56 periods against the 8.57 of the CI run before the change, still within the 10 allowed. The codes read 131, 131 and 130 at 6.6, 7.6 and 8.6 periods after vdd and 129 from 9.6 periods, against a settled 128. Those reads carry samples taken while the DAC unit overshoots its current by 3 to 7% at the end of the ramp (bias bench above), but at mid-scale the stages' DAC units sit at mid scale, so the overshoot reaches the codes only through the stages' common mode, and this path was not shown. With three units the overshoot at slow was under 0.2% (scratch copy of the bias bench), which is the next thing to try. At fast the same bench now reads 5.56 periods against 7.57 before (`--corner fast`, extracted sha, settled code 129, restart 0.5 periods), so the later period is particular to slow. It was not rerun at tt.
- **Start-up at slow over its limit with both changes merged.** With the faster DAC line and the sha's own held bias lines together, the start-up bench at slow read 10.58 periods against 10 (CI run on a clean clone of e4d4b16, extracted sha). The first codes read 123, 132, 131 and 130 at 7.6 to 10.6 periods after vdd, for a settled 129, and with the input at code 230's centre 169, 254 and 219 before 230 (a scratch copy of the deck with that input). A first copy of the deck that saved the sha's bias lines showed the held side's PMOS cascode line vcasph slewing down from about 1.8 V on its 10 uA replica for about 600 ns after vdd, and we took that for the cause. It was not. Schematic copies of the deck at slow, run to 2.6 us (`signoff sim` on scratch configurations, `--corner slow`), read 131, 132, 131, 130 and 129 at 7.6 to 11.6 periods with the sha as it was, and 128, 132, 130, 130 and 129 with vcasph's replica at four times the current, which brought vcasph within 50 mV of its final value about 400 ns sooner. Saving the sha's common-mode reference showed the slow node. vref read 1.02, 1.15, 1.25, 1.30 and 1.34 V at 1.6 to 5.6 periods after vdd, against 1.387 V settled, so it settled with about 200 ns, and the inputs' common mode followed it 22 mV below. Its replica ran 10 uA into a diode and 46 kOhm with 2 pF of bypass. The imbalance of the inputs' capacitances turns that drift into a differential current. inn carries the sha's 10 pF matching capacitor and the bench's 1 pF against the photodiode's 10 pF on inp, and with 10 pF more on inn in a copy of the deck the codes read 146, 140, 135, 132 and 131, further off in the same direction. The replica now runs 40 uA from four source units into a diode of sixteen I-V fingers and 11.5 kOhm, the same voltage at four times the current, which costs about 0.1 mW. In the schematic copy vref is then within 44 mV of its final value 1.6 periods after vdd, and the codes read 123, 129, 129, 129 and 128 from 7.6 periods, within one code of the settled 128 from 8.6 periods. The locked deck reads 8.58 periods at slow (`signoff sim signoff/keipipe.toml startup --corner slow`, extracted sha, settled code 128, restart 0.5 periods). With the new layout sha.toml ends SIGNOFF PASS (DRC clean, LVS match), and sha_line on the extracted netlist reads a line error of 0.0227 uA at fast, a gain error of −0.067% at slow and an offset of −0.079 uA at fast, against 0.0226 uA, −0.066% and −0.081 uA before (`signoff run signoff/sha.toml`). The vcasph replica stays at 10 uA.
- **DAC steps with the four-unit diode.** The offset bench at tt without mismatch (`signoff sim signoff/keipipe.toml offset --corner tt --samples 0`, extracted sha) reads DAC step errors of −0.0158 and −0.0046 uA at stage 1's +16 and −16 uA transitions, against −0.0161 and −0.0035 uA for the old reference (the same deck on a scratch configuration), so they moved by at most 0.0012 uA. Four mismatch samples (`signoff sim signoff/keipipe.toml offset --samples 4`) give step sigmas of 0.054 and 0.073 uA, within the 0.1 uA of the step rows, and 0.32 and 0.34 uA of spread on stage 1's unit against 32 uA, which is the line's own error and drops out of the steps. Four samples bound a sigma only loosely. Their offsets (−0.63 to +0.55 uA) are not those of samples 1 to 4 of the 20-sample record above, so the draws are not the same as in that record, and the two cannot be compared sample by sample.

## Doubler, fanout and comparator

- **Gain +0.34% at fast while tracking.** The I-V and V-I drains were 11 mV apart with the pair at the edge of saturation. More drain margin and 2 um cascodes fixed it.
- **Held gain −0.1 to −0.2%.** The dummies cancel the signal-dependent switch charge only to about 88%. The transmission gates were halved (2/4 um).
- **Output mirror error +0.07% at fast.** The 0.5 um cascodes' output resistance was too low. They are now 1 um.
- **Output cascode out of saturation at fast.** A single-diode cascode bias follows one threshold while the stack needs two. It was replaced by a cascode replica over a PMOS in triode.
- **Drain margin lost at fast and hot.** A resistor-only margin falls 10% while the saturation voltage rises. The replica now runs at three times cascode density, which adds an overdrive that follows the saturation voltage.
- **Common-mode loop margin 36°.** The reference and cascode-gate nodes coupled through the sense pair's gate capacitance. cap_cmim bypasses on both fixed it.
- **Loop transconductance 1.66 mS, then 53° of margin with a 0.3 pF source.** Poles at loopout and at the sink cascodes. Short sinks and cascodes, a 140 uA amplifier, five-unit sinks and a 6 kOhm, 4.7 pF lag network at loopout fixed both.
- **Comparator offset sigma about 2 uA at copy scale.** The PMOS pair's mismatch at enable, and an NMOS pair in weak inversion. Unit mirrors, an L = 2 um NMOS pair and a PMOS pair enabled about 1 ns late cut it to 1.96 uA at the stage input.
- **Comparator offset +0.5 uA with larger mirrors.** The latch swing kicked back into the input nodes. PMOS cascodes now sit between the mirrors and the latch.
- **Comparator decision 6 ns.** The rising latch node was slew-limited by a 40 uA PMOS supply, now 120 uA.
- **PMOS pair enabled late at slow.** The two 0.5/2 inverters that delay the PMOS enable take about 4 ns at tt and 6 to 10 ns at slow, not the nanosecond intended. A near-balanced latch then regenerates slowly on its NMOS pair and speeds up abruptly when the PMOS pair comes on, which is where the simulator's time step failed (below). The decision is still made long before the logic captures it half a period later, so the delay was left as it is.
- **Fanout copy gain −0.9%.** The copy cascodes ran at twice the density of the diode cascodes. They now have exactly matching fingers.
- **Flash threshold sigma 2.9 uA.** The comparators ran at 56 uA common mode. Bleed sinks take 128 uA of the 224 uA common mode so that they run at 24 uA, like a stage's, and sigma fell to 1.97 uA.
- **Fanout cascodes and bleeds did not fit with the pair's sources at ground.** A source resistor lifts the pair by about 0.45 V.
- **Common-mode loop margin 59.8° at slow.** Stage 1's doubler in hold with 140 uA inputs crossed over at 167 MHz (stability bench, slow, schematic, in the first CI run of the whole converter). The lag network went from 6 kOhm and 4.7 pF to 3.6 kOhm and 7.8 pF: its corner stays near 6 MHz and the gain above it falls by a further quarter. The crossover is now 125 MHz and the lowest margin at slow 70.3° (`signoff sim signoff/keipipe.toml stability --corner slow`, schematic). The 30 fF node capacitors added later for convergence (below) take it to 62.1° at slow in the CI run, the lowest of all loops and corners.
- **Offset from the common-mode sinks.** The loop-driven 6/0.5 sinks (3 um² each) took the whole upstream excess, 39 uA a side in stage 1 and 129 uA in stages 2 to 6 (operating point of the stability setup at tt), and their mismatch adds straight to the signal. The review of the first cut put about 3.2 uA of input-referred offset sigma on them (doc/design_review.rst, row 14). Fixed sinks now take most of the excess: 11/8 units at 15 uA on a line of their own (vf), two in stage 1 (30 uA) and eight in stages 2 to 6 (121 uA), set by the cell parameter sink_units. The loop drives 4.5/3 sinks at 8.0 to 9.4 uA in every stage at tt, slow and fast (same setup). From the kit's coefficients and the devices' gm, the fixed and loop sinks of stage 1 add about 0.1 uA sigma each at its input, and those of stage 2 about 0.1 uA at the converter input.
- **Common-mode loop with the small sinks.** The loop sinks' transconductance fell from 0.34 to 0.05 mS. With a 5.1 kOhm, 10.4 pF lag network the crossover of stage 1's loop in hold fell from 83 to 18 MHz at tt and the lowest doubler margin rose to 76.6° (stability, slow). The stage-1 gains did not depend on it: a copy of the first cut with a third of its loop gain above the lag corner, and a copy of this design with 1.35 times the loop gain, gave gains within 0.00003 of their own references (residue at tt and at fast). The steps at stage 1's transitions did. At slow without mismatch the DAC step error was −0.087 and −0.148 uA at +16 and −16 uA, against −0.039 and −0.024 uA for the first cut (offset deck on copies). A copy with the old sinks and everything else new gave −0.024 and −0.004 uA, while a bigger DAC line capacitance (+19 pF) and make-before-break steering changed nothing, so the loop did not settle a stage's input between samples of very different size. 1.35 times the loop gain gave −0.031 and −0.045 uA, and 1.8 times −0.038 and −0.036 uA. The lag resistor is now 7.5 kOhm, and the lowest doubler margin is 69.1° (stage 1 in hold, slow; `signoff sim signoff/keipipe.toml stability --corner tt,slow,fast`, schematic).
- **Stage gain up 0.03 to 0.07% with the split sinks.** The stage-1 gains at fast went from 2.0004, 1.99904 and 2.00033 (d = −1, 0, +1; first cut on a copy) to 2.00185, 1.99978 and 2.00115, and a copy with the old sinks and everything else new gave the first cut's figures. The old sink node had 138 kOhm at fast and the new one 1.9 MOhm, so the sink branch behind its cascode rose from about 6 to 90 MOhm against about 2 kOhm into the I-V diode. The old sinks took about 0.03% of the signal, and the new ones take almost none. The outer segments were already about 0.1% above the middle one, and now lie above 2.
- **DAC steps followed each stage's own bias line.** Each stage's DAC units mirrored its own 10 uA line, whose PMOS mirror in the bias cell differs by about 0.7% sigma from line to line (doc/design_review.rst, row 15). One 32 uA line in the bias cell now feeds a diode built as a DAC unit, and its gate line (dac) feeds the units of all six stages. In the offset bench (20 samples, below) the error of stage 1's unit against 32 uA still has a sigma of 0.22 and 0.21 uA, the shared line's own error, which stage 2's units share, so it drops out of the steps, whose sigma is 0.062 and 0.084 uA. Every new device keeps at least 0.19 V beyond its saturation voltage at slow (operating point of the stability setup at 64 uA), the least being the DAC line's PMOS mirror in the bias cell, as in the other block lines.
- **DAC step sigma over 0.1 uA, set by stage 1's output mirror and stage 2's gain.** On the netlist of e4d4b16 the offset bench's 20 samples give a step sigma of 0.1066 uA at +16 uA and 0.0846 uA at −16 uA (`signoff sim signoff/keipipe.toml offset --samples 20 -j 2 --out build/off20_base` on 7678cc6, extracted sha), the figures of the CI run again. The DAC units are not the cause. Two of the present 20 um units differ by 0.0387 uA sigma over 30 DC samples against 0.042 uA from the kit's coefficients (DAC step budget, below), so they match as sized. At a transition of stage 1 its moving unit passes stage 1's output mirror and then stage 2's gain, while stage 2's two units, which move the other way, pass only stage 2's mirror. The step is therefore the mean of stage 2's units less stage 1's unit, less 32 uA times the gain error of stage 1's output mirror, less 32 uA times the gain error of stage 2's V-I pair against its I-V diode. Stage 2's mirror cancels, and stage 1's V-I pair does not enter.
- **Stage 1's output mirror at 3 um, tried and taken back.** With stage 1's output mirror at 360/3 (a length parameter of the stage, the other stages at 240/2), the offset bench's 20 samples at tt gave step sigmas of 0.0892 and 0.0671 uA at +16 and −16 uA and an offset sigma of 1.29 uA (`signoff sim signoff/keipipe.toml offset --samples 20 -j 3`, extracted sha, on 40fdf36 with the change), within the 0.1 uA of the step rows. Residue at slow (gains 1.9985 to 1.9997, also at 2.7 and 3.6 V), stability at slow (67.6°), start-up at slow (8.58 periods) and static at slow kept their rows. Static at fast read the first code after the return from 160 uA two codes off, against the one code allowed and 0 before (`signoff sim signoff/keipipe.toml static --corner fast`, extracted sha), while INL and step recovery stayed at 1. The larger mirror carries 2.25 times the gate capacitance at the same overdrive, and the cause of the slower return was not traced in these runs. The mirror went back to 240/2, and the step row stays in signoff/pending.
  A copy of the offset deck with 0 V sources at the sources of the mirror, DAC unit and pair devices of stages 1 and 2 reads each term in each sample. It keeps the devices and their draws, and its steps agree with the run above within 0.0002 uA. Over the 20 samples the units give a sigma of 0.043 and 0.041 uA at +16 and −16 uA, stage 1's mirror 0.072 uA, stage 2's gain 0.053 uA, and the rest (steering, settling, second-order terms and the bench's fits) 0.025 and 0.033 uA. Sample 2's step of +0.252 uA is +0.199 uA from stage 1's mirror, whose gain is 0.62% low, +0.056 uA from stage 2 and +0.021 uA from the units. The stage-2 gain error that offset.py now prints (stage2_gain_error_pct) holds stage 2's mirror as well, so it is not the last term alone.
  Halving one term in every sample, as four times the gate area would, gives step sigmas of 0.098 and 0.084 uA for the units, 0.083 and 0.064 uA for stage 1's mirror, 0.071 and 0.058 uA for both, and 0.058 and 0.047 uA with stage 2's V-I pair as well. Longer units alone cannot bring the +16 uA step to 0.075 uA, and they would add gate to the DAC line, whose wake after power-up enters the start-up row, already missed at slow. We left the units and the line as they are. The fix lies in the doubler's output mirror in stage 1 and, for margin, its V-I pair in stage 2, as a parameter of the stage. Neither was changed here, because both move the signal path that the whole-converter rows judge.
  We tried both on scratch copies of the cells that scale the devices in one stage only. They keep the device count and so every sample's draws, with the mismatch of the scaled devices divided by the factor on their W and L. Stage 2's I-V and V-I devices at 96/6 with the same switches read stage-2 gain errors of −9.8% and −10.8% in the first two samples, because the held gates did not settle, so a larger pair needs larger switches as well. Stage 1's mirror at 480/4 made the steps +0.564 and +0.586 uA without mismatch (offset at tt, `--samples 0`), with stage 1's unit reading 0.69 uA low, against −0.016 and −0.005 uA for the design. At 360/3 (2.25 times the area) the same run reads −0.011 and −0.000 uA, and the per-sample split above, with stage 1's mirror term taken at two thirds, predicts step sigmas of 0.090 and 0.069 uA over the 20 samples, or 0.079 and 0.066 uA with 40 um units in stages 1 and 2 as well. With it the stage-1 gains at slow read 1.9997, 1.99854 and 1.99956 (residue on the copy, `--corner slow`), against 1.9987 at worst in the CI run. The copy's own offset run (`--samples 20 -j 2`, extracted sha) gives step sigmas of 0.0904 and 0.0680 uA, both within the 0.1 uA of the rows but not near 0.075 uA at +16 uA, and every sample lies within 0.015 uA of its prediction. The whole-converter benches were not run on it.

## Clock generator and level shifter

- **Non-overlap 0.93 ns at tt.** Gate delays alone were too short. A delay was added in the feedback from each phase.
- **Dead time 1.67 ns at ff, −40 °C, 3.6 V.** A long-L feedback inverter followed the 2x spread of gate delay over corners. An RC delay (16 kOhm rppd, 150 fF cap_cmim) now holds within 10%.
- **Level shifter stuck at low vddd.** At slow it did not flip at vddd = 0.9 V. Wider pull-downs, weaker cross-coupled loads and a wider clk inverter PMOS make it work down to 0.85 V.
- **A phase that oscillates within its half period passed the non-overlap figure.** With phase 2's NOR wired to its own delayed phase (p2_done for p1_done), p2 switched itself off a few nanoseconds after each rise, yet the non-overlap read 3.8 to 4.6 ns (clkgen bench on a copy with tests/faults/clkgen_phase2_own_done.patch, tt, slow and fast, schematic). The bench now also prints the shortest stretch in which a phase's switches are both on, against the 40 ns that a stage memory needs to settle. On the design it reads 42.6 ns at slow and 45.4 ns at fast, and 1.1 to 4.4 ns with the slip (`signoff sim signoff/keipipe.toml clkgen --corner tt,slow,fast`).

## Whole converter and benches

- **No operating point with the clocks made on chip.** The sha and a stage with the clock generator found no operating point through gmin and source stepping, and ngspice's default pseudo-transient (100 ns steps for 10 us) then hung for 20 minutes. The same circuit with its phases from DC sources converged. Starting from zero with ramped supplies and uic worked but took 2 us to wake, because the bias cell's PMOS gate line (about 6 pF) follows vdd up and its 4 uA feed pulls it back slowly. The bias feed was raised from 4 to 20 uA, so the block lines now wake in about 500 ns. The transient benches ask for a 3 us pseudo-transient (optran), which leaves the sha settled at 2.7 V. A 1 us one did not, and the sha's held current stayed at zero for four periods. The stability bench holds the phases at DC instead, one block in hold at a time with its upstream blocks tracking.
- **Held gates with no DC path.** A held gate is tied only through its open switch, so an operating point with a block in hold is singular. A 1 Tohm shunt on every node (rshunt) gives it a path and moves a 2 pF hold capacitor by under 1 uV in a period.
- **Co-simulation time reversal.** ngspice steps back after Icarus has advanced past a clock edge, and the Icarus interface reports a time reversal of a few picoseconds. The logic does not step back, so its outputs move up to that much early, which is far below a clock period.
- **Stages recover slowly from a dead start.** A stage that holds in the operating point has its V-I gates at 0 V. Once its input was live, its residue error halved only about once a period (31, 2.3, 1.0, 0.46 uA at tt and 2.7 V), so some node of the doubler settled with a time constant near 140 ns, and the transient benches give the blocks their first periods to wake. The node was the tail bias line vt. A run of the wake deck with 40 nodes of stage 1 and the bias cell saved, on a copy of the first cut, fitted each node's approach from period to period: vt and the output mirror gates settled with 130 to 141 ns and stage 1's residue with 132 ns, while the ibias line had moved by under 0.1 mV from the second period on. At the first track the four V-I tail units leave deep triode as their common source rises from 0 to 0.4 V, which pumps gate charge into vt (about 7.6 pF on a 10 uA diode) and lifts it by 50 mV. The tail bias diode now runs at 40 uA. With that change alone the residue error in periods 2 to 5 after a dead start was 4.24, 0.021, −0.046 and −0.023 uA, against 4.19, 1.21, 0.54 and 0.25 uA before (wake deck on copies, tt, 2.7 V). With the split sinks the common-mode loop recovers more slowly from the 0.5 V dip that the same first track puts on the stage input, and the error in periods 2 to 8 is 1.86, 0.91, −0.18, −0.11, −0.055, −0.029 and −0.018 uA (`make wake`, tt, 2.7 V, schematic). The cascode gate line vcn still settles with about 400 ns after a dead start, behind about 80 kOhm and 6 pF, and moves the residue by under 20 nA after the eighth period.
- **Held samples disturbed by a full-scale step, and slow recovery from a large fall.** static on the extracted sha, as keipipe.toml now runs it, reads code 248's centre as 248 on seven of its nine samples and as 247 on the last, which the sha holds while the input falls to code 25's centre 10 ns after the sample. It does so at tt, slow and fast and at ss and ff at 85 °C and 2.7 V (runs in the Crossings section below). At tt and slow that leaves INL at 0.925 LSB, where the CI run on the schematic sha gave 0. When hot, the first sample after that fall (code 25's centre, 90 ns after it) also reads one code high, and the first sample after five periods at 160 uA reads 232 against 230, so INL reaches 1.07 LSB and the over-range return 2 codes, both missed, at fast and at both hot crossings at 2.7 V. With the schematic sha at ss, 85 °C and 2.7 V the last sample of 248 reads right, but code 8's centre reads 7 on the sample held while the input rises by 120 uA 10 ns later, and code 25's centre and the return from 160 uA read as they do with the extracted sha (INL 1.93 LSB, return 2 codes). A sample held while the photocurrent steps by full scale therefore moves by more than 0.25 uA, the extracted sha's coupling changes which of the two steps moves it past a code edge, and when hot the first sample after a large fall reads high. At ss, 85 °C and 2.7 V the stage-1 residue lies within 0.09 uA of 2x − 64d uA over the residue staircase, and sha_line's held currents, with 4 uA steps, lie within 0.03 uA of their line, so neither block bench shows these effects. The cause is not found yet. The next step is a bench that steps the input by full scale during a hold and just before a track, and reads the held currents of the sha and of stage 1. The misses stand in signoff/pending.
- **Stage 3's loop measured with an input at 0.15 V.** In the stability bench stage 3's doubler takes stage 2's tracking output, four times the input. At 0 and 128 uA of photocurrent one of its inputs sat at 0.15 V with its sink cascode at 20 mV (operating point at slow), so its margin of 65.8° at slow belonged to a state the converter never reaches. Its loop is now measured at 64 uA, where both inputs carry 224 uA.
- **Offset rows that could not fail.** The locked offset rows run at the corners without mismatch, where symmetry leaves the bench's leakage through rmid and rpd (about −0.02 uA), so they pass whatever the matching. The offset bench takes the sha and stages 1 and 2 over 20 mismatch samples at tt and reads the input-referred offset at zero input, and at both of stage 1's transitions the step that stages 1 and 2 read, with an ideal back end after stage 2. Over the 20 samples of `signoff sim signoff/keipipe.toml offset --samples 20` after the sha was settled (schematic), the offset sigma is 1.23 uA (sha 0.89 uA, stages 0.88 uA, each referred to the input), and the step sigma is 0.062 uA at +16 uA and 0.084 uA at −16 uA, with means of −0.030 and −0.021 uA. The error of stage 1's moving unit against 32 uA has a sigma of 0.22 and 0.21 uA, which is the shared DAC line's own error and drops out of the steps. Stage 1's unit against stage 2's units has a sigma of 0.096 and 0.105 uA, because it also holds both stages' output mirror ratios and stage 2's gain over a 54 uA swing, so the step rows read the step of the reading instead. A sample takes about 4 minutes of CPU (234 s of user time for sample 5 at tt, `/usr/bin/time` on its deck), of which the 3 us pseudo-transient takes about 35 s, judged from nominal runs with 1 and 3 us.
- **Operating point lost to stepping.** In the first CI run the sha_line deck at typical found no operating point: gmin and source stepping failed and left NaN in the comparators' latch sources, and the pseudo-transient that followed started from them and stopped at once. The transient benches now skip the stepping (`optran 0 0 0`) and go straight to the 3 us pseudo-transient.
- **Newton failures at comparator decisions.** In the same run 19 of 40 mismatch runs of the comparator bench, and the static run at slow, stopped with the time step too small, each 3 to 5 ns after a latch edge, where a decision steers a doubler's DAC. ngspice named a doubler's V-I drain (hp) or the reference input (iref). The dynamic run at typical stopped the same way at stage 5. Fifteen of the failing comparator runs were replayed outside the project with one change each: looser reltol, trap integration, a 0.25 ns step limit, itl4 = 100, a stronger gmin or shunt left 4 to 15 of the 15 failing; a copy of the kit's models with induced gate noise off (swign = 0) left 12, ideal resistors in place of rppd 4 and ideal capacitors in place of cmim 3. A capacitor from every circuit node to ground (cshunt) left 3 at 1 fF and 1 at 10 fF; at 30 fF, with abstol 1e-10 A and vntol 10 uV in the converter benches, none failed, and all 40 comparator runs then gave a value. The sign-off settings carry cshunt = 30 fF, about the wiring each net will have once drawn, which is small beside the picofarads of the precision nodes but slows the logic somewhat. The replays show that they remain without the rppd and cmim models and without the noise node, and that capacitance on the circuit nodes removes them. Their mechanism is in the entry on a latch's regeneration below.
- **Second operating-point pass at fast.** With the logic co-simulated, ngspice alternates the analog operating point with the logic's evaluation until the logic's outputs stop changing. In the second CI run the static and overrange decks at fast found the first analog solution, but the second pass, started from it, met a singular matrix at stage 6's doubler reference and stopped. Starting the transients with no operating point (uic) avoided it, but the converter then did not wake in time: static at fast read an INL of 103 LSB and overrange read code 128 at 160 uA. `.option noopalter` keeps the first solution. The logic's outputs drive only the recorded code nodes, so no analog node depends on the second pass.
- **XSPICE lowers trtol for the whole circuit.** With the logic's bridges in the deck, ngspice set trtol to 1 and the static run slowed from about 30 to 120 s a period. `set xtrtol` keeps the configured value.
- **Runs stopped where a latch regenerates from near balance.** The static deck at slow, started at code 0's centre (0.25 uA) and otherwise as in the first cut, stopped at 113.6 ns with the time step too small and no cause recorded. The node is the flash's middle comparator. In the first period the pipeline is dead, so the fanout's copies carry almost no current, and this comparator latched with nothing to unbalance it: its latch nodes stayed equal within 0.1 mV from the latch edge at 102 ns until its PMOS pair came on at 112 ns. It then regenerated from rounding with a time constant of 0.33 ns, and the step that ngspice took across it was 0.50 ns. For gear integration the Newton matrix of a latch's differential mode is singular at a step of 1.5 time constants, which is 0.50 ns here; ngspice accepted that point and no step from it, down to 1e-21 s, converged. The same happened in the dynamic deck at tt with reltol 1e-3 and trtol 50 (at the fall of p1, where the clock generator's predrivers, keeper pairs and p1 switched within one 0.57 ns step; without the logic ngspice named iref), and in comparator samples whose hi comparator regenerated slowly on its NMOS pair until its PMOS pair came on 4 ns after lat (samples 9 and 11, trapezoidal integration, trtol 7; samples 2 and 3 with trtol 7 and abstol 0.1 nA, vntol 10 uV). Tighter Newton tolerances at the same truncation tolerance (reltol 1e-4, trtol 70) stopped sample 9 at the same instant, and a smaller trtol carried it through, so the step size is the cause. The settings now keep the time step smaller across such latches. The product of reltol and trtol sets the truncation tolerance. At 0.002 to 0.003 none of the project's benches stopped in these runs (the single-comparator test of the chatter entry below still stopped at fast under trtol 3), and at 0.006 to 0.007 runs stopped now and then: sha_line at 2.7 V 6 ns after a fall of clk (gear at ngspice's defaults, ngspice naming clk), the start-up bench in the ramp at tt (gear and trapezoidal integration at the defaults), and comparator samples 9 and 11 (trapezoidal). The block benches and the start-up bench therefore keep gear with reltol 1e-4 and trtol 20 (0.002), as the first cut's block benches did. The comparator bench, where half the decisions start near balance, takes trapezoidal integration, singular at two time constants, with reltol 1e-3 and trtol 3. static and dynamic, whose comparators seldom decide near balance, take trapezoidal integration at the default reltol and trtol, with which static ran at every corner and dynamic at tt; trtol 3 cost 40% more iterations in static at slow (77049 against 54714). The pseudo-transient of the converter benches keeps its 1 ns steps, because in 10 ns steps a latch left balanced stopped it at slow from the low-end start. The first cut's looser abstol and vntol are gone: under trapezoidal integration they let the same failure through (samples 2 and 3). These settings make the failure less likely and cannot rule it out, and a run that meets it still stops with an error rather than giving a figure.
- **The block benches cost more than the whole converter.** sha_line and residue held the sha, stage 1 and a whole stage 2 with four comparators for 4.2 us after a 3 us pseudo-transient. At tt sha_line took 21621 time points, 8833 rejected points and 110137 Newton iterations, with 84% of its time in the model evaluation (rusage, commit 568a859). 85% of the time points fell in the 14 ns after each clock edge, where the steps went down to 4 ps, and the rest of each period was stepped at the 1 ns limit, so a larger step limit could not help. The sha's held current is read before stage 1 latches and never reaches stage 2, so sha_line now ends the sha in stage 1's doubler with the comparators' input diodes in place of the comparators (benches/stage_load.spice) and ends stage 1 in a next stage's input diodes. residue keeps stage 1 whole and loads it with stage 2 in the same form, which presents the same input node. With the first cut's tolerances kept, sha_line at tt takes 95071 iterations and 231 s on a similarly loaded machine, and its figures move by under 0.0001 uA and 0.001% (table below).
- **The stability bench spent its time on operating points.** Each of its 24 AC runs needs its own operating point, found by gmin stepping in about 19 s. The comparators play no part in the common-mode loops, so the bench now feeds the doublers' copies into the comparators' input diodes and sets the DAC to the decision that both comparators reach at either end of the range. The twelve margins at tt agree with the first cut's within 0.01°, and the run takes about 155 s instead of about 800 s.
- **Comparator decisions chatter near the threshold.** In the first cut's comparator bench one sample decided 1 at 10 uA, then 0 at 11 and 12 uA, with its threshold near 12.5 uA. The cause is the time step, not the comparator. A step longer than the singular step of the entry above does not only stop a run: where Newton still converges, the implicit integrator's growth factor for the latch's differential mode has changed sign and the latch resolves to the wrong side. One comparator with ideal 24 uA input currents, fed alternating differences from ±1.6 down to ±0.05 uA (stage-input scale) one decision a period, decided every one correctly at tt, slow and fast with gear, reltol 1e-4 and trtol 20. With the first cut's converter settings (reltol 3e-4, trtol 50, abstol 0.1 nA, vntol 10 uV) it decided 7 of the 24 wrongly at fast, up to ±0.2 uA, and stopped at tt (scratch decks, `--corner tt,slow,fast`). The comparator bench now reads 0.5 uA steps with trapezoidal integration and trtol 3, and its 40 mismatch samples at tt show no chatter (chatter_ua 0 in every sample; hi sigma 2.66 uA, lo sigma 2.44 uA). The same single-comparator test under trtol 3 still stopped at fast, so a finer ramp or another corner could meet the failure again; a run that meets it stops and gives no figure.
- **Start-up took 10.6 periods at tt.** The start-up bench ramps vdd and vddd from 0 V in 1 us with the clock and iref running and the input at code 128's centre, and releases the logic's reset when vddd is up. vdd reaches 99% of 3.3 V at 1.09 us. valid rises 4.6 periods later, the codes read 127 until 1.95 us, then 131, 130 and 129, and stay within one code of the settled 129 from the read at 2.15 us, 10.6 periods after vdd (`signoff sim signoff/keipipe.toml startup --corner tt`, schematic). That read carries the sample taken 5.6 periods after vdd: five periods are the pipeline's latency, and the samples before it fall while the bias lines still settle after the ramp (+1.8% at 1.2 us and +0.2% at 1.4 us in the bias bench at tt). After the clock had stopped for 5 us, the codes were right from the first read (0.5 periods). The settled code for code 128's centre is 129 here, while the static run reads 128 at that input, which is not explained yet. In the ramp every latch resolves from balance while the supplies rise; trapezoidal integration at the default tolerances stopped at 1.56 us (with a 10 ns step limit) and 1.00 us (5 ns limit), gear at the default tolerances at 0.96 us, where the clock generator's input level shifter flipped slowly with vddd at 1.03 V. Gear with reltol 3e-4 and trtol 20 ran through, so the bench keeps those. With the doubler's tail bias diode at 40 uA and the split sinks, a run with 16 nodes saved (a copy of the start-up deck at tt, schematic) showed the cascode gate line vcn of every doubler 1.14 V low when vdd reached 3.3 V and settling with about 400 ns, behind its 10 uA replica on 82 kOhm and about 6 pF of cascode gates, and stage 3's common-mode loop driven to its rail until 1.7 us, while the block lines were within 0.4% from 1.4 us. The replica now runs at 40 uA through a quarter of the resistance, which keeps vcn and the loop reference vref where they were. The codes then stay within one code of the settled code from 7.57, 8.57 and 7.57 periods after vdd at tt, slow and fast, and after the clock stop from 0.5 periods at each (`signoff sim signoff/keipipe.toml startup --corner tt`, and `--corner slow,fast`, extracted sha). A run takes about 25 minutes of wall time on a machine loaded with ten simulations. In that bench the clock came from a core-supply gate, whose edges fell between the sources' breakpoints, and with reltol 1e-4 the co-simulated logic met a time reversal at every clock edge after reset, which ngspice prints as an error, so no figure was read. The clock is now the core supply times a unit pulse and an enable, and the run met none. Stage 1's residue gains at tt with the new replica are 2.00039, 1.99913 and 2.00026, and the lowest loop margin at tt is 68.6° (`signoff sim signoff/keipipe.toml residue --corner tt` and the same for stability, extracted sha).
- **First code after the over-range input two codes high at fast.** The static run ends at 160 uA for five periods and then returns to code 230's centre. At fast the first code after the return read 232 and the following ones 230 (`signoff sim signoff/keipipe.toml static --corner fast`, extracted sha), before and after the sha's held lines were split. A copy of the sha_line deck had put about 0.21 uA of it in the sha and stage 1, and the rest was thought to come from stage 2's input, which was believed to collapse at 160 uA.
  We measured it on a scratch copy of the static deck at fast: the whole converter and its logic with 0 V probes between the blocks, ten periods at code 230's centre, 160 uA for five periods and back (extracted sha, schematic stages). It read 232 on the first sample after the return, as static does. Stage 2's inputs stayed above 0.97 V throughout. From stage 3 on, every stage receives a residue far beyond its range over range, up to 448 uA on one input. That side's excess can only go to the loop sinks, so the common-mode amplifier drove loopout from 0.86 V to 1.6 to 1.8 V in stages 3 to 6, where the loop sinks, which copy the loop diode three times over, take about 200 uA each. After the return they held both inputs of each of those stages down until the 10.4 pF lag capacitor had discharged, which took about a period. A stage tracking in that state had its I-V tail in triode (vs at 0.00 to 0.10 V against 0.38 V), held both gates low and passed on a low output common mode. In the hold of the first sample after the return stage 6's outputs carried 57 to 71 uA each against 228 uA, below the 128 uA of the fanout's bleed sinks, so both flash inputs sat under 0.2 V. Stage 6 had decided 0 rather than −1 on a −17 uA input, which is within its redundancy, and the flash read 011 where stage 6's residue of −34 uA called for 000. That is the two codes. The sha and stage 1 still put about 0.2 uA on the sample.
  A PMOS clamp on its own well from loopout to ground, with its gate on vref (40/1), now stops the windup. It holds loopout near 1.25 V over range and carries about 1.3 uA at loopout's normal level at fast (a DC sweep of the device against the loop diode), which the loop supplies. The scratch deck at fast then reads 230 on the first sample after the return, with stage 6's output common mode at 132 to 140 uA in that hold, so the flash inputs recover with little to spare. A limiter in series with each loop sink (17.6/8 on the fixed-sink bias, at most about 24 uA) still read 232 in the same deck.
  With the clamp, static reads the first code after the return as 230 at tt, slow and fast, so the over-range return is 0 codes at all three (limit 1), and its other figures are those of the table in the sha entries above: INL 0, 1 and 1 LSB, offset and gain error 0, step recovery 1 code, 255 at 160 uA (`signoff sim signoff/keipipe.toml static --corner CORNER -j 1`, extracted sha, one run a corner). The offsets and gain errors are those of corners without mismatch. The lowest common-mode loop margin at fast is still the sha's in hold at 128 uA, 67.71°, and the doublers keep 82.2° to 86.3° there. At slow the doublers in hold now set the lowest margin, 67.68° (stage 1's doubler at 128 uA), where the sha's 69.2° had been the lowest, so the clamp's capacitance on loopout costs about 1.5° there (`signoff sim signoff/keipipe.toml stability --corner fast` and `--corner slow`, extracted sha; no run without the clamp was repeated for the doublers alone). Stage 1's residue gains are 2.00043, 1.99915 and 2.00027 at tt, against 2.00039, 1.99913 and 2.00026 in the start-up entry, and 2.00133, 1.99979 and 2.00120 at fast, with 1.99988, 1.99857 and 1.99973 at tt and 2.7 V (`signoff sim signoff/keipipe.toml residue --corner tt` and `--corner fast`, extracted sha, read with benches/residue.py from each run's folder).
- **Run time of the benches.** The CI run of the first cut took 2868 s on 8 cores, and its single longest run, dynamic at tt, 1716 s of CPU. The changes above move no figure beyond the aims set for them. On the same netlist, with the first cut's decks and settings and with the new ones:

| Bench, corner | Figure | First cut | Now |
|---|---|---|---|
| dynamic, tt | SINAD | 49.0404 dB | 49.0401 dB |
| dynamic, tt | power | 32.7514 mW | 32.7641 mW (+0.04%) |
| dynamic, tt | Newton iterations, CPU | 96906, 1964 s | 87853, 1330 s |
| sha_line, tt | line error | 0.00242 uA | 0.00239 uA |
| sha_line, tt | gain error | +0.0623% | +0.0630% |
| sha_line, tt | offset | −0.01978 uA | −0.01975 uA |
| sha_line, tt | Newton iterations, CPU | 110137, 885 s | 95071, 231 s |

  The CPU times come from ngspice's rusage on a machine shared with other jobs, so they vary by about a third between runs, and the iteration counts compare better. At ngspice's default reltol and trtol, sha_line and residue at tt agree with the tolerances that they keep (gear, reltol 1e-4, trtol 20) on the same decks within 0.0001 uA and 0.0011% (line error 0.00229 against 0.00239 uA, gain error +0.0619 against +0.0630%, offset −0.0199 against −0.0197 uA) and within 0.00002 in each residue gain (1.99976, 1.99870 and 1.99974 against 1.99977, 1.99870 and 1.99976). The dynamic run stays above 20 minutes of CPU: the whole converter needs about 1090 Newton iterations a period at these settings, after about 7500 in the pseudo-transient, each evaluating all 1343 transistors, and 74 periods are the least that 64 settled samples and their codes need.

- **Where the CI time went.** We ran the long benches one ngspice process each with `rusage all` at the end of the deck, which the transient benches now keep, on this machine while it ran seven to nine simulations on its eight cores (tt, extracted sha). Every bench spends most of its time points in the 15 ns after each clock edge, where the clock generator, the latches and the DAC switches move in steps of 5 to 200 ps. Gear integration rejected about 30% of its time points (3485 of 11143 in an offset sample) and trapezoidal integration 12 to 27% (comparator, dynamic). Besides that, time went to steps that no figure needs:
  - The comparator, sha_line and residue decks set no step limit, so ngspice held the step to the 1 ns output step through the quiet half of each period. That was 35% of the comparator's time points and 15% of the block benches'.
  - The start-up bench's clock came from a pulse source that kept running behind its enable through the 5 us stop. Its four breakpoints a period held the step near 0.2 ns there (2118 time points, median step 0.19 ns).
  - The start-up bench ran gear at reltol 1e-4 and trtol 20, with about 500 time points a clocked period against 200 in the dynamic bench.
  - The 3 us pseudo-transient with 1 ns steps took 7452 of dynamic's 86913 Newton iterations and 8307 of an offset sample's 46559, about twice what 2 ns steps take.

  The comparator bench now has a 5 ns step limit and sha_line and residue a 4 ns one, as the offset bench had. The start-up clock's low half-periods come from two pulse trains of fixed length (ngspice's pulse count), which make the same edges and no breakpoints in the stop, and the bench runs trapezoidal integration at the same reltol and trtol. Its ramp ran through at tt, slow and fast. The pseudo-transients of the dynamic and offset benches take 2 ns steps. `.ci/run` gives the drawn sha's configuration one worker beside the converter's, where both took every core and shared them among eleven simulations at the start.

  Tried and not kept:
  - dynamic with 2 ns pseudo-transient steps and a 10 ns step limit read SINAD 49.5022 dB against 49.3307 dB (power +0.003%), for 4% fewer iterations. With the 2 ns steps alone it read 49.3307 dB again, so the step limit stays at 5 ns. A change of the time steps between clock edges can move a code near its edge, which moves SINAD by about a tenth of a dB.
  - The offset bench at reltol 1e-3 and trtol 2, the same product, with 2 ns pseudo-transient steps took 11% fewer iterations, of which 5% in the transient. Newton's tolerance is not where the time goes.
  - The offset bench with trapezoidal integration at its own reltol and trtol took 26% fewer iterations, but the held currents moved by up to 2.1 uA (sample 1: stage 1's unit against stage 2's −2.090 against +0.008 uA, the sha's offset 1.030 against 1.423 uA), while the total offset moved by 0.003 uA. Trapezoidal integration rings in the currents through the 0 V sense sources, so the benches that read currents keep gear.
  - sha_line and residue with 8 uA staircases took about 40% less time than with the 4 ns limit alone, but the larger step between consecutive samples moved the sha's line error at tt from 0.0109 to 0.0188 uA and stage 1's middle gain from 1.99913 to 1.99852. Both staircases stay at 4 uA.
  - ngspice keeps the tolerances that a transient started with when it is stopped and resumed (a small RC deck took the same time points with and without an option change in between), so a deck cannot run the ramp tight and the rest of the run loose.

  Two more options were tried on the dynamic deck at tt after the merge of the sha's held lines (`signoff sim` on a scratch copy of the configuration). trtol 14 in place of 7 gave exactly the Newton iterations of the deck without it (83,400), so the truncation tolerance does not set dynamic's time steps. itl4 25 and 60 in place of 10 gave the same count as each other (83,562, on the netlist with the four-unit DAC diode, where the deck without them was not run). The clean-clone CI run of e4d4b16 then took 2620 s of wall time, with dynamic at 1243 s (README, CI times).

  Figures before and after, on the same netlist, with the Newton iterations of our runs. The before figures of sha_line, residue and the comparator samples come from the clean-clone CI run at ce4bfdf behind the README's results, the rest from our runs:

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| dynamic, tt | SINAD | 49.3307 dB | 49.3307 dB |
| dynamic, tt | power | 34.7396 mW | 34.7383 mW (−0.004%) |
| dynamic, tt | Newton iterations | 86913 | 83645 |
| comparator, tt, 40 samples | trip points | sigma 1.784 and 1.826 uA | the same in every sample |
| comparator, tt | Newton iterations a sample | 49594 and 49974 (samples 1 and 2) | 40241 to 41794 |
| startup, tt, slow, fast | periods after power-up | 7.5685 (tt), 8.57 and 7.57 (README) | 7.5685, 8.5667, 7.5689 |
| startup, tt, slow, fast | periods after the restart | 0.5 | 0.5, 0.49999, 0.5 |
| startup, tt | Newton iterations | 86259 | 59946 |
| sha_line, tt | line error, gain error, offset | 0.01085 uA, −0.0229%, −0.0634 uA | 0.01041 uA, −0.0223%, −0.0618 uA |
| sha_line, slow | line error, gain error, offset | 0.01021 uA, −0.0760%, −0.0454 uA | 0.01034 uA, −0.0756%, −0.0439 uA |
| sha_line, fast | line error, gain error, offset | 0.01449 uA, +0.0278%, −0.0625 uA | 0.01273 uA, +0.0284%, −0.0606 uA |
| residue, tt | stage-1 gains | 2.00039, 1.99913, 2.00026 | 2.00039, 1.99917, 2.00027 |
| residue, slow | stage-1 gains | 1.99967, 1.99859, 1.99954 | 1.99968, 1.99864, 1.99956 |
| residue, fast | stage-1 gains | 2.00123, 1.99969, 2.00109 | 2.00123, 1.99977, 2.00112 |
| offset, tt, samples 1 and 2 | every figure | our runs with 1 ns pseudo-transient steps | moved by at most 0.0009 uA |
| offset, tt, 20 samples | sigma of offset, DAC steps at +16 and −16 uA | 1.88, 0.076, 0.074 uA (README) | 1.881, 0.0761, 0.0742 uA |
| offset, tt | Newton iterations a sample | 46559 and 46118 (samples 1 and 2) | 42501 to 43625 |

  The comparator's trip points are read in 0.5 uA steps, so the same trip points mean that no decision changed. At 2.7 V and 3.6 V (tt) sha_line now reads a line error of 0.0112 and 0.0100 uA and residue a lowest gain of 1.99862 and 1.99928, where the earlier CI run's worst were 0.0110 uA and 1.9986, both at 2.7 V. The static deck is unchanged apart from the rusage line, and static at tt read the CI run's figures again (INL 0.925 LSB, offset −0.498 LSB, gain error −0.417%).

- **Rejected time points of the dynamic run.** We ran the dynamic deck at tt cut to a 2.5 us transient (25 periods after the pseudo-transient) through `signoff sim` on a scratch configuration outside signoff/, on the extracted sha, while the machine ran six to eight simulations. As committed it took 30949 Newton iterations, 26480 of them in the transient, over 6751 time points of which 1849 were rejected.
  - With itl4 at 25 in place of 10 the run took exactly the same iterations and time points, so no time point ran out of Newton iterations and every rejection comes from the truncation error.
  - Without the logic (bridges and Icarus removed, the raw bits still loaded with 20 fF) it took 25377 transient iterations and rejected 1821 points, so the co-simulation costs 4% of the iterations and 28 of the rejections.
  - In the dynamic record of the CI run of 7678cc6 (tt), 180 of the 200 accepted points a period lie in the 15 ns after each clock edge: 44 in the 3 ns after the rise of clk, 34 from 6 to 10 ns, 37 from 50 to 56 ns and 37 from 56 to 61 ns.
  - A copy that stopped and resumed the transient every 0.5 ns in those windows over two periods found 18 rejections in the 3 ns after the rise, 17 from 4.5 to 7.5 ns, 24 from 50 to 54 ns and 19 from 55.5 to 60.5 ns, of 80. These are the edges of the phases, where one phase's switches turn off in every block at once and, after the non-overlap, the other's turn on. That run took twice the time points of an undisturbed one, so each resume seems to restart the step small, and it shows where the rejections fall, not how many there are.

  If a rejected point costs as many iterations as an accepted one (3.9 a point on average), the rejections take about a quarter of dynamic's transient, and the logic's events a small part of that. They come from the truncation tolerance at the phase edges, which the latch entries above hold where it is, so the dynamic deck is unchanged. Its 74 periods, 64 samples after five that settle and five of latency, and its 3 us pseudo-transient, which a 1 us one could not replace (first entry of this section), are what the figure needs.
- **Comparator trip points in two passes.** The single ramp of 0.5 uA steps over +8 to +24 uA and −24 to −8 uA took 68 periods. The bench now runs two transients of 21 periods each. The first steps 2 uA from +8 and from −24 uA, and the deck counts the decisions read as 0 on each side. After alterparam and reset the second steps 0.5 uA from 1 uA below the last 2 uA step read as 0 to 1 uA above the first read as 1. The post takes the decisions of both passes together and fails when the nearest inputs on either side of a trip point are more than 0.5 uA apart. Over the 40 samples at tt (`signoff sim signoff/keipipe.toml comparator --samples 40 -j 2`, schematic) every sample read the same trip points and chatter as the CI run of 7678cc6 (sigma 1.489 uA at +16 uA and 1.687 uA at −16 uA, chatter 0 in every sample), in 26713 to 27303 Newton iterations a sample against 41062 on average, and 49 to 76 s of CPU against 91 s on average in that CI run. Two first attempts failed, and the post's check caught both:
  - ngspice drops the save list at reset, and a source's current that is not saved then reads as its last value, so the second pass recorded a constant input. The deck saves its vectors again after reset.
  - A condition of if loses its spaces, so `time gt read_hi` became an unknown vector and every decision read as 0 (eight samples). Each level is now taken by let first.
- **Block benches at reltol 1e-3 and trtol 2.** sha_line and residue ran gear at reltol 1e-4 and trtol 20. The product of the two sets the truncation tolerance, and with it the time steps across a regenerating latch (entry on a latch's regeneration above), while reltol alone sets how far Newton iterates. At reltol 1e-3 and trtol 2, with 2 ns steps in the pseudo-transient as in dynamic and offset, the time points stayed within 1% of the CI run's and the iterations fell by about 8%, 40 to 50% of that in the pseudo-transient. We ran every condition that CI runs (`signoff sim CONFIG sha_line --corner tt,slow,fast`, then `--corner tt --at vdd=2.7,3.6`, and the same for residue, with a scratch configuration outside signoff/ whose benches point at copies of the decks with the new settings, extracted sha), against the CI run of 7678cc6 on the same netlist. Our runs took 209 to 261 s of CPU for sha_line and 364 to 447 s for residue while the machine ran six to eight simulations.

| Bench, condition | Figures, CI run of 7678cc6 | Figures, reltol 1e-3 and trtol 2 | Newton iterations |
|---|---|---|---|
| sha_line, tt | 0.013227 uA, −0.01473%, −0.081420 uA | 0.013271 uA, −0.01429%, −0.081351 uA | 92238, 84470 |
| sha_line, slow | 0.012668 uA, −0.06572%, −0.061580 uA | 0.012457 uA, −0.06550%, −0.061721 uA | 91066, 83428 |
| sha_line, fast | 0.022638 uA, +0.03390%, −0.080186 uA | 0.022850 uA, +0.03413%, −0.080253 uA | 88727, 81759 |
| sha_line, tt, 2.7 V | 0.016755 uA, −0.04865%, −0.064345 uA | 0.016963 uA, −0.04844%, −0.064340 uA | 84779, 77846 |
| sha_line, tt, 3.6 V | 0.013900 uA, +0.00179%, −0.091615 uA | 0.014257 uA, +0.00233%, −0.091622 uA | 92266, 84726 |
| residue, tt | 2.00042, 1.99919, 2.00027 | 2.00041, 1.99921, 2.00028 | 96885, 89387 |
| residue, slow | 1.99969, 1.99866, 1.99955 | 1.99968, 1.99862, 1.99953 | 98203, 90233 |
| residue, fast | 2.00130, 1.99988, 2.00123 | 2.00129, 1.99987, 2.00121 | 92474, 85648 |
| residue, tt, 2.7 V | 1.99987, 1.99865, 1.99974 | 1.99988, 1.99865, 1.99972 | 90623, 83520 |
| residue, tt, 3.6 V | 2.00054, 1.99931, 2.00040 | 2.00055, 1.99930, 2.00042 | 98148, 90269 |

  The sha_line figures are line error, gain error and offset, and the residue figures stage 1's gains in its three segments. No figure moved by more than 0.0004 uA, 0.0006% or 0.00004. sha.toml runs the same sha_line deck on the same extracted netlist, and its three runs in the CI run of 7678cc6 printed exactly the figures of keipipe.toml's.

  static took its pseudo-transient in 1 ns steps, because in 10 ns steps a latch left balanced stopped it at slow from the low-end start. With 2 ns steps it ran through at tt, slow and fast and read the same 40 codes as the CI run of 7678cc6 at each corner, so every figure is unchanged (INL 0, 1 and 1 LSB), in 51394, 51992 and 49961 Newton iterations against 54831, 55331 and 53488, and 802, 851 and 885 s of CPU in our runs (`signoff sim` with a copy of the deck, extracted sha).

  The start-up bench runs trapezoidal integration at reltol 1e-4 and trtol 20 (xtrtol 20). At reltol 1e-3 and trtol 2 it took 55783 Newton iterations at tt against 58097, 4% fewer, and read 7.5746 and 0.5 periods against 7.5746 and 0.49999 (`signoff sim` at tt, extracted sha). That saving did not justify runs at slow and fast, so the bench keeps its settings.

- **CI run of 9778b0d.** With the comparator's two passes, the block benches at reltol 1e-3 and trtol 2, the 2 ns pseudo-transient steps and the sha's faster common-mode reference, the clean-clone CI run took 2362 s of wall time and gave the figures of the README's table. Its runs add up to about 18,200 s of CPU against about 20,600 s before. dynamic took 1139 s of CPU, where the same deck took 1240, 1474 and 1350 s in the three CI runs before, and read SINAD 49.559 dB and 35.298 mW, against 49.559 dB and 35.19 mW before the sha's reference drew its 30 uA more. Static now reads an INL of 1 LSB at tt as well as at slow and fast, and the lowest loop margin is 66.5° at fast (67.6° at slow), against 67.7° at slow before.

## Crossings

The locked corners pair ss with −40 °C, 2.7 V and wcs passives, and ff with 85 °C, 3.6 V and bcs passives. We ran each block's shortest bench once at the other crossings that the specification's ranges allow, with vddd following vdd as in the locked corners (1.08 V at 2.7 V, 1.32 V at 3.6 V). `make crossings` runs `signoff sim records/crossings.toml BENCH --corner CROSSINGS --samples 0 -j 2` for clkgen, lshift, bias, comparator, residue and sha_line, at the locked slow corner and at the six corners of records/crossings.toml:

| Crossing | Process | Temperature | vdd | Passives |
|---|---|---|---|---|
| slow | ss | −40 °C | 2.7 V | wcs |
| ss_cold_3v6 | ss | −40 °C | 3.6 V | wcs |
| ff_hot_2v7 | ff | 85 °C | 2.7 V | bcs |
| ff_cold_3v6 | ff | −40 °C | 3.6 V | bcs |
| ss_hot_2v7 | ss | 85 °C | 2.7 V | wcs |
| ss_passives_bcs | ss | −40 °C | 2.7 V | bcs |
| ff_passives_wcs | ff | 85 °C | 3.6 V | wcs |

sha_line simulates the extracted sha (build/pex/sha.spice, Magic's extraction with its parallel fingers merged), and every other block is the schematic. The runs were made before the doubler's cascode replica went to 40 uA (start-up entry above), and the block benches were not rerun after it. The clkgen, lshift, bias, comparator and residue figures come from the target's run on the configuration of commit 49715a2, which included signoff/keipipe.toml whole. `--corner` replaces the corners of every row, so that configuration also put the supply-end rows' vdd sweep at each crossing, and the run was stopped in residue's sweep once all seven crossings had their figures. records/crossings.toml now repeats keipipe.toml's settings, benches and block rows instead. sha_line comes from `make crossings CROSSING_BENCHES=sha_line` on it, and a rerun of clkgen, lshift, bias and comparator on it gave the same figures in every printed digit. Residue was not rerun.

Every row is met at every crossing. The figures below are non-overlap and on-time for clkgen, the worse edge's delay for lshift, the worst block and threshold lines for bias, the three stage-1 gains (d = −1, 0, +1) for residue, and line error, gain error and offset for sha_line.

| Crossing | clkgen (ns) | lshift (ns) | bias (%) | residue | sha_line, extracted | Met |
|---|---|---|---|---|---|---|
| slow | 5.470, 42.575 | 2.160 | +0.118, +0.131 | 1.99984, 1.99860, 1.99954 | 0.0102 uA, −0.076%, −0.045 uA | yes |
| ss_cold_3v6 | 4.960, 44.171 | 1.288 | +0.223, +0.302 | 2.00035, 1.99913, 2.00002 | 0.0098 uA, −0.028%, −0.076 uA | yes |
| ff_hot_2v7 | 5.333, 43.600 | 1.411 | +0.163, +0.170 | 2.00089, 1.99877, 2.00017 | 0.0165 uA, −0.040%, −0.053 uA | yes |
| ff_cold_3v6 | 3.496, 45.982 | 0.877 | +0.297, +0.430 | 2.00066, 1.99940, 2.00028 | 0.0079 uA, +0.005%, −0.055 uA | yes |
| ss_hot_2v7 | 6.537, 41.743 | 2.117 | +0.123, +0.132 | 1.99992, 1.99774, 1.99929 | 0.0239 uA, −0.081%, −0.069 uA | yes |
| ss_passives_bcs | 4.572, 43.392 | 2.160 | +0.132, +0.144 | 2.00006, 1.99872, 1.99964 | 0.0108 uA, −0.067%, −0.040 uA | yes |
| ff_passives_wcs | 4.936, 44.522 | 1.039 | +0.259, +0.426 | 2.00107, 1.99920, 2.00051 | 0.0115 uA, −0.014%, −0.099 uA | yes |

The comparator bench ran once at each crossing without mismatch, because its rows are sigma rows over samples. At every crossing stage 1's hi comparator tripped between +16.0 and +16.5 uA and its lo comparator between −16.0 and −16.5 uA, which is the bench's 0.5 uA step, and no decision chattered. These thresholds are those of corners without mismatch, so symmetry makes them good. Their mismatch figures are the sigma rows at tt (2.58 and 2.50 uA over 40 samples in the CI run).

ss at 85 °C and 2.7 V is the worst crossing for three benches, and none of its figures is met with less margin than the clock generator's on-time, 41.74 ns against 40 ns. There the non-overlap is also the longest (6.54 ns), and the on stretch is what the 50 ns half period leaves after it and the slower edges. The middle residue segment (1.99774) and the S/H line error (0.0239 uA) are also lowest there, and both keep a wide margin. The offsets of sha_line are those of corners without mismatch as well (the settled schematic's DC mismatch run gives 0.85 uA sigma, above).

The fanout and the flash have no block bench of their own. The shortest converter bench that holds them is static (the whole converter for a 4.6 us transient after a 3 us pseudo-transient, 13 to 14 minutes of CPU a run here), ahead of dynamic (7.4 us) and startup (9.2 us). We ran it by hand with `signoff sim signoff/keipipe.toml static -j 1`, first at the two hot crossings at 2.7 V, where the block benches showed the least margin, and then at the locked corners once it had missed there. Every run but one simulates the extracted sha, as keipipe.toml does.

| Options of the run | Corner | INL (LSB) | Over-range return (codes) |
|---|---|---|---|
| `--corner fast --at vdd=2.7 --at vddd=1.08` | ff, 85 °C, 2.7 V | 1.07, missed | 2, missed |
| `--corner slow --at temp=85` | ss, 85 °C, 2.7 V | 1.07, missed | 2, missed |
| `--corner slow --at temp=85 --schematic` | ss, 85 °C, 2.7 V, schematic sha | 1.93, missed | 2, missed |
| `--corner fast` | ff, 85 °C, 3.6 V | 1.07, missed | 2, missed |
| `--corner tt` | tt, 27 °C, 3.3 V | 0.925 | 0 |
| `--corner slow` | ss, −40 °C, 2.7 V | 0.925 | 0 |

In every run the offset (−0.50 LSB) and gain error (−0.42%, +0.42% with the schematic sha) were met, as were the full-scale step, the code at 160 uA and the back end's decisions, and model_agreement gave no figure, as signoff/pending lists. The misses are not particular to the crossings. Their pattern is in the entry "Held samples disturbed by a full-scale step" above.

With the sha's held side on its own bias lines (sha entries above) the two hot crossings were run again on the final layout, with the same options and the extracted sha. ff at 85 °C and 2.7 V reads as fast does: INL 1 LSB, step recovery 1 code and over-range return 2 codes, the last missed. ss at 85 °C and 2.7 V gives INL 2 LSB, step recovery 2 codes and over-range return 2 codes, all three missed. The full-scale point reads 246 in its first period and 248 in the other eight, and code 25's centre, the first sample after the fall, reads 27. A copy of the sha_line deck at that crossing (extracted sha, full-scale step up, then down 10 ns into a hold, held current at the end of the hold against the settled value) puts the first sample after the step up 0.99 uA low and the first after the fall 0.99 uA high, against 1.12 and 0.84 uA on the layout before the split and 1.13 and 0.89 uA on the final layout with the tail filter shorted. That is the input's settling after a full-scale step, which the hold capacitance sets (sha entry above). Before the split the feedthrough also pulled the full-scale point's last period low, so the step recovery row compared two low codes and read 0. The tail filter adds about 0.1 uA to the sample after the fall and leaves 0.06 uA on the one after it, because its 150 ns memory keeps part of the hold's kick. The same deck gives −0.053 uA of feedthrough in the hold, against −0.292 uA before the split and −0.116 uA without the filter.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the front end's noise is an estimate from .noise (`make noise`, which runs `signoff sim records/noise.toml noise` at tt, slow and fast). records/noise.toml lists no extracted sha, so the sha is the schematic's: the bench splits the held nodes at the switches by their instance names, which the extraction renumbers. The circuit is held at the DC levels of each clock phase: in one, the sha and stage 2 track while stages 1 and 3 hold, and in the other the reverse. A holding block keeps its gates at its input through a noiseless 1 uS path, so that the operating point exists, and its held charge adds nothing above 1 kHz. The bench builds the front end as cells/keipipe.spice does, with the stage ports of cells/stage.spice, two sink units in stage 1 and eight in stages 2 and 3, and the shared DAC line from the bias cell's dac port to every stage's bdac. Stage 3 is loaded by a next stage's input diodes.

The charge on a held node can change only through its switches. The bench splits each held node at its switches, joins the parts with a 0 V source and integrates that source's current onto 1 F, so the integrated noise of that node (1 kHz to 20 GHz, every noise source of the kit's models, flicker included) is the rms charge that the sample keeps. The held current is that charge over the held capacitance (the switch current per volt at 1 MHz) times the gm of the pair behind it. The sha's held current is referred to the input at a gain of one, stage k's at 2^(k−1), and stages 4 to 6 take stage 3's figure at their own gains.

The final netlist gives the figures below (`signoff sim records/noise.toml noise --corner tt,slow,fast -j 2 --out build/noise`, schematic). The tt total of 0.146 uA rms is the figure that the real-number model's input-referred noise must reproduce.

| Corner | sha | stage 1 | stage 2 | stages 3 to 6 | total (uA rms) |
|---|---|---|---|---|---|
| tt | 0.120 | 0.056 | 0.052 | 0.031 | 0.146 |
| slow | 0.116 | 0.052 | 0.045 | 0.028 | 0.137 |
| fast | 0.120 | 0.055 | 0.052 | 0.031 | 0.145 |

The allocation of 0.125 uA rms at tt is not met: the estimate is 0.146 uA, 17% above it. The sha alone takes 0.120 uA, and its held charge is close to the limit that the input's settling after a full-scale step sets (sha entry above). Since the settled sha's run, before the sinks were split and the DAC line shared, the stages fell from 0.075, 0.057 and 0.040 uA (stage 1, stage 2 and the later stages) to 0.056, 0.052 and 0.031 uA, and the total from 0.158 to 0.146 uA. The bench did not separate the two changes.

By hand at tt, the sha's switches leave kT/C on the 4.45 pF that the bench reads on each held gate, which the 2.29 mS V-I pair turns into 0.099 uA. The I-V pair (2.29 mS) and the loads (0.59 mS, operating point of the same deck in tracking) add γkT(gm + gm_load)/(gm C) on the 19.5 pF input node, 0.044 uA with γ = 0.7. The 19.5 pF is the earlier hand check's figure and was not measured again, because a single-ended AC probe of the input node also drives the common-mode loop and reads 5.8 pF. Together that is 0.108 uA, 10% below the bench's 0.120 uA. The rest is the gate resistance and induced gate noise of the V-I pair, which the hand estimate leaves out.

## Mismatch and drift records

These runs take fixed-seed mismatch samples at tt, outside CI. signoff/keipipe.toml gives sha_line, residue and static no sampled rows, so `--samples` would run their corners without mismatch. records/mismatch.toml adds sampled rows for them, each holding every sample to the specification's own limit, and its run also makes the nominal tt run. The drift runs use the offset bench of signoff/keipipe.toml. Every run simulates the extracted sha (build/pex/sha.spice, with its fingers merged) and the schematics of the other cells. `benches/mismatch.py` reads each sample's figures from the run folder, and lists a sample that gave no figure with its cause. The runs were made with `-j 2` instead of the Makefile's `-j 3`, which changes nothing but the order in which the samples ran. The sha_line record was made later, on commit ce4bfdf, with `-j 1`.

### Whole converter

Five samples of static (`signoff sim records/mismatch.toml static --corner tt -j 2 --out build/mismatch/static`, then `benches/mismatch.py static build/mismatch/static 5`) all ran. The nominal run in the same folder gives an INL of 0.925 LSB, an offset of −0.498 LSB and a gain error of −0.417%.

| Sample | INL (LSB) | Offset (LSB) | Gain error (%) |
|---|---|---|---|
| 1 | 0.850 | +4.008 | −1.667 |
| 2 | 0.863 | −0.506 | +1.250 |
| 3 | 0.929 | −2.502 | +0.417 |
| 4 | 1.000 | +7.004 | −0.833 |
| 5 | 0.775 | +1.506 | −1.250 |

Samples 1 and 4 miss the specification's untrimmed offset of ±4 LSB, and sample 4 meets the 1 LSB INL limit with nothing to spare. Every gain error is within ±2%. The gain error moves in steps of 0.417%, because the endpoint line runs through whole codes about 240 codes apart. Over the five samples the offset has a mean of +1.90 LSB and a sigma of 3.74 LSB, and the INL a mean of 0.883 LSB and a sigma of 0.085 LSB.

The offset bench's samples carry the same mismatch draws in the sha and stages 1 and 2, and they predict these offsets within 0.6 LSB. Sample 4 reads +3.50 uA (7.00 LSB) there and sample 1 +1.73 uA (3.46 LSB), so the converter's offset is mostly the front end's.

### Offset of the sha and stages 1 and 2

The 20 samples of the offset bench at 27 °C (`signoff sim signoff/keipipe.toml offset --samples 20 -j 2 --out build/drift/nominal`, then `benches/mismatch.py offset build/drift/nominal 20`) give an input-referred offset sigma of 1.88 uA (3.76 LSB) with a mean of +0.02 uA. Of that, the sha contributes 1.39 uA and stages 1 and 2 0.84 uA. The step sigma is 0.076 uA at +16 uA and 0.082 uA at −16 uA. The offset_sigma row (2 uA) is met and the 1.5 uA aim is not. Five of the 20 samples lie outside ±2 uA, which is the specification's ±4 LSB untrimmed offset: sample 4 (+3.50 uA), 8 (−3.06 uA), 12 (+2.35 uA), 13 (−2.33 uA) and 18 (+3.91 uA). The locked static_offset row, judged without mismatch, cannot see this.

The sha's share was 0.89 uA in the earlier record of this bench (schematic sha, with the split sinks and the shared DAC line), and the stages' 0.88 uA. The stages' share is unchanged and the sha's is now 1.39 uA on the extracted sha. With 20 samples each, a ratio of 1.56 between two sigmas arises by chance in about 6% of pairs of runs with equal sigmas, so the rise is probably real. These runs do not separate the extraction and merged fingers from the simulator settings merged since, and a run of the same bench with `--schematic` would. Half of the 20 samples put more than 1 uA of offset on the sha, the specification's limit for the sha alone. That figure is the offset bench's split, not sha_line's best-fit offset.

In the CI run on a clean clone of e4d4b16, after the sha's held bias lines, the four-unit DAC diode and the loop clamp were added, the same 20 samples at tt give an offset sigma of 1.19 uA and a DAC step sigma of 0.107 uA at +16 uA and 0.085 uA at −16 uA. The new devices change the mismatch values that each sample draws (sample 4's offset reads +0.58 uA, where it read +3.50 uA above), so the two sets of 20 samples are different draws and not the same parts before and after. The DAC step row (0.1 uA) is missed at +16 uA. Sample 2 makes a step of +0.25 uA with +0.28 uA between the two stages' units as the bench prints them, but that figure carries both stages' output mirrors, and the units themselves match as sized. The doubler entry on the DAC step sigma splits the step into its terms, and the DAC step budget below gives the devices' own matching. The row is listed in signoff/pending.

### DAC step budget

records/step_budget.toml holds a DC deck (benches/step_budget.sp) of the devices that set stage 1's steps, each at its operating point, with 30 samples (`signoff sim records/step_budget.toml step_budget --samples 30 -j 1 --out build/budget_30`, 10 s). The DAC unit pairs sit on a gate line from a four-unit diode at 128 uA, with their drains at 0.8 V. The V-I gain is the change of two V-I devices' current for a 16 uA step of their I-V diode's, and the mirror gain the change of a 240/2 pair's output for a 32 uA step at 224 uA. gm/I is 3.60/V for the unit, 5.56/V for the I-V diode at 96 uA and 5.27/V for the mirror at 224 uA.

| Figure | Sigma, 30 samples | From the kit's coefficients |
|---|---|---|
| Two 20 um units (two 40.96/10 in series each, the present unit) | 0.0387 uA | 0.042 uA |
| Two 30 um units (three 61.44/10) | 0.0290 uA | 0.028 uA |
| Two 40 um units (four 81.92/10) | 0.0199 uA | 0.021 uA |
| V-I pair gain from its I-V diode, one side | 0.279% | |
| Output mirror gain for a unit's step, one side | 0.250% | |

The coefficients are 7 mV·um of threshold and 0.5%·um of current factor for hv NMOS, with 3 nm of width and length for every device whatever its size. For a 20 um unit they give 0.088% from the threshold, 0.018% from the current factor and 0.021% from the length, 0.030 uA a unit. The length term is 0.15% for each 2 um mirror device, which is why the mirror's gain matches worse than its 480 um² of gate suggests. The differential step takes the mean of a stage's two sides, so the two gains above enter it as 0.18% and 0.20%, and 32 uA times each is 0.057 and 0.063 uA. With the units' 0.034 uA that adds to 0.091 uA, against 0.107 and 0.085 uA from the offset bench.

### Sample-and-hold alone

The sha_line bench ran 20 samples on commit ce4bfdf (`signoff sim records/mismatch.toml sha_line --corner tt -j 1 --out build/mismatch/sha_line`, then `benches/mismatch.py sha_line build/mismatch/sha_line 20`). Every sample gave a figure. The nominal run in the same folder gives a line error of 0.0109 uA, a gain error of −0.023% and an offset of −0.063 uA.

| Sample | Line error (uA) | Gain error (%) | Offset (uA) |
|---|---|---|---|
| 1 | 0.0260 | −0.402 | +1.382 |
| 2 | 0.0382 | −0.086 | −1.394 |
| 3 | 0.0230 | −0.337 | −0.787 |
| 4 | 0.0550 | −0.195 | +2.161 |
| 5 | 0.0159 | −0.168 | −0.294 |
| 6 | 0.0195 | −0.007 | +0.333 |
| 7 | 0.0169 | +0.357 | −0.795 |
| 8 | 0.0415 | +0.219 | −2.132 |
| 9 | 0.0228 | −0.566 | −0.041 |
| 10 | 0.0070 | +0.718 | −0.991 |
| 11 | 0.0317 | +0.183 | −1.317 |
| 12 | 0.0541 | −0.025 | +2.023 |
| 13 | 0.0353 | +0.149 | −2.138 |
| 14 | 0.0240 | +0.146 | +0.481 |
| 15 | 0.0411 | +0.728 | −2.026 |
| 16 | 0.0265 | +0.268 | −0.939 |
| 17 | 0.0082 | +0.049 | −0.142 |
| 18 | 0.0452 | −0.631 | +1.953 |
| 19 | 0.0368 | +0.211 | +1.175 |
| 20 | 0.0262 | −0.126 | −0.902 |

The offset sigma is 1.38 uA with a mean of −0.22 uA, the gain error sigma 0.36% (worst +0.73%) and the worst line error 0.055 uA. Every sample meets the line error limit of 0.25 uA and the gain error limit of ±1%. Ten of the 20 samples lie outside the S/H offset limit of ±1 uA, which the locked sha_offset row judges without mismatch. The held side's own bias lines and the off switch copies came after this record (sha entries above), with the pairs, mirrors and loads unchanged, and the record was not run again. The offset sigma agrees with the sha's 1.39 uA share in the offset bench above, and the five samples that lie outside ±2 uA there (4, 8, 12, 13 and 18) each carry a sha offset of at least 1.95 uA here, with the same sign.

### Stage-1 gain

The residue bench ran 20 samples (`signoff sim records/mismatch.toml residue --corner tt -j 2 --out build/mismatch/residue`, then `benches/mismatch.py residue build/mismatch/residue 20`). The nominal run in the same folder gives 2.00075, 1.99916 and 2.00027 for the segments of digit −1, 0 and +1.

| Sample | Gain, digit −1 | Gain, digit 0 | Gain, digit +1 |
|---|---|---|---|
| 1 | 1.9992 | 1.9984 | 1.9998 |
| 2 | 1.9965 | 1.9945 | 1.9951 |
| 3 | 1.9981 | 1.9953 | 1.9951 |
| 4 | 2.0011 | 1.9989 | 1.9993 |
| 5 | 1.9992 | 1.9958 | 1.9947 |
| 6 | 2.0069 | 2.0053 | 2.0063 |
| 7 | 2.0030 | 1.9999 | 2.0003 |
| 8 | 1.9945 | 1.9928 | 1.9945 |
| 9 | 2.0009 | 1.9996 | 2.0012 |
| 10 | 2.0078 | 2.0063 | 2.0071 |
| 11 | 1.9931 | 1.9908 | 1.9904 |
| 12 | 2.0114 | 2.0114 | 2.0146 |
| 13 | 2.0047 | 2.0030 | 2.0046 |
| 14 | 2.0070 | 2.0045 | 2.0046 |
| 15 | 2.0039 | 2.0034 | 2.0057 |
| 16 | 2.0034 | 2.0006 | 2.0010 |
| 17 | 1.9991 | 1.9983 | 2.0000 |
| 18 | 1.9982 | 1.9963 | 1.9972 |
| 19 | 1.9957 | 1.9953 | 1.9979 |
| 20 | 2.0111 | 2.0095 | 2.0102 |

All 20 samples gave a figure. The gain sigma is 0.0053, 0.0055 and 0.0060 (0.26 to 0.30%) in the three segments, with means of 2.0017, 2.0000 and 2.0010. The three segments of a sample lie within 0.23% of each other, so most of the error is a ratio common to the segments, such as the V-I copy or the output mirror. Two samples miss the residue_gain limit of 1.99 to 2.01: sample 12 in every segment (2.0114, 2.0114 and 2.0146) and sample 20 in the outer segments (2.0111 and 2.0102). The locked residue_gain row is judged without mismatch and cannot see this.

### Offset drift over temperature

The offset bench ran the same 20 samples at −40 °C and 85 °C (`signoff sim signoff/keipipe.toml offset --samples 20 -j 2 --at temp=-40 --out build/drift/cold`, the same with `temp=85` into build/drift/hot, then `benches/mismatch.py drift build/drift/nominal build/drift/cold build/drift/hot 20` and `benches/drift.py` on the same folders). Every sample gave a figure at all three temperatures. The automatic power control sees this drift as a drift of the photocurrent that it regulates.

| Sample | Offset at 27 °C (uA) | Drift to −40 °C (uA) | Drift to 85 °C (uA) | Span (LSB) |
|---|---|---|---|---|
| 1 | +1.728 | +0.174 | −0.149 | 0.647 |
| 2 | −0.441 | −0.147 | +0.132 | 0.558 |
| 3 | −0.949 | −0.034 | +0.054 | 0.175 |
| 4 | +3.500 | +0.403 | −0.319 | 1.444 |
| 5 | +0.952 | +0.073 | −0.048 | 0.242 |
| 6 | +0.529 | −0.033 | +0.025 | 0.117 |
| 7 | +0.149 | +0.038 | −0.033 | 0.141 |
| 8 | −3.061 | −0.310 | +0.257 | 1.133 |
| 9 | +0.393 | −0.008 | +0.015 | 0.045 |
| 10 | −0.632 | −0.034 | +0.053 | 0.174 |
| 11 | −1.704 | −0.141 | +0.112 | 0.506 |
| 12 | +2.348 | +0.091 | −0.052 | 0.287 |
| 13 | −2.327 | −0.176 | +0.154 | 0.659 |
| 14 | +0.961 | +0.184 | −0.152 | 0.672 |
| 15 | −1.930 | −0.258 | +0.212 | 0.939 |
| 16 | −1.219 | −0.173 | +0.156 | 0.658 |
| 17 | −1.947 | −0.199 | +0.170 | 0.738 |
| 18 | +3.912 | +0.367 | −0.264 | 1.262 |
| 19 | +0.679 | +0.085 | −0.053 | 0.277 |
| 20 | −0.493 | −0.163 | +0.151 | 0.629 |

The span is the largest minus the smallest of a sample's three offsets. The drift to −40 °C has a sigma of 0.194 uA (mean −0.013 uA) and the drift to 85 °C 0.156 uA (mean +0.021 uA). The worst sample is sample 4, whose offset moves by 0.722 uA (1.44 LSB) over the range, about 1.1% of a 64 uA set point. The drift mostly follows the sign of the offset, which grows at −40 °C and shrinks at 85 °C: the offset sigma is 2.07 uA at −40 °C, 1.88 uA at 27 °C and 1.74 uA at 85 °C. At −40 °C it is therefore above the 2 uA of the offset_sigma row, which is judged at 27 °C alone.
