# Design notes

Each entry is a failure met while building the first cut of keipipe, with its cause and the fix. Figures come from schematic runs in ngspice at the corner named.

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

## Bias

- **A loop that could sit at zero current.** A separately biased cascode made a second stable state. A plain feed sink broke the loop but sat at 2 V against 0.4 V on the reference, and the block lines came out 5% high. The input diode is now lifted by a resistor, with a cascoded feed sink, and the lines are within 0.2%.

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

## Clock generator and level shifter

- **Non-overlap 0.93 ns at tt.** Gate delays alone were too short. A delay was added in the feedback from each phase.
- **Dead time 1.67 ns at ff, −40 °C, 3.6 V.** A long-L feedback inverter followed the 2x spread of gate delay over corners. An RC delay (16 kOhm rppd, 150 fF cap_cmim) now holds within 10%.
- **Level shifter stuck at low vddd.** At slow it did not flip at vddd = 0.9 V. Wider pull-downs, weaker cross-coupled loads and a wider clk inverter PMOS make it work down to 0.85 V.
- **A phase that oscillates within its half period passed the non-overlap figure.** With phase 2's NOR wired to its own delayed phase (p2_done for p1_done), p2 switched itself off a few nanoseconds after each rise, yet the non-overlap read 3.8 to 4.6 ns (clkgen bench on a copy with tests/faults/clkgen_phase2_own_done.patch, tt, slow and fast, schematic). The bench now also prints the shortest stretch in which a phase's switches are both on, against the 40 ns that a stage memory needs to settle. On the design it reads 42.6 ns at slow and 45.4 ns at fast, and 1.1 to 4.4 ns with the slip (`signoff sim signoff/keipipe.toml clkgen --corner tt,slow,fast`).

## Whole converter and benches

- **No operating point with the clocks made on chip.** The sha and a stage with the clock generator found no operating point through gmin and source stepping, and ngspice's default pseudo-transient (100 ns steps for 10 us) then hung for 20 minutes. The same circuit with its phases from DC sources converged. Starting from zero with ramped supplies and uic worked but took 2 us to wake, because the bias cell's PMOS gate line (about 6 pF) follows vdd up and its 4 uA feed pulls it back slowly. The bias feed was raised from 4 to 20 uA, so the block lines now wake in about 500 ns. The transient benches ask for a 3 us pseudo-transient (optran), which leaves the sha settled at 2.7 V. A 1 us one did not, and the sha's held current stayed at zero for four periods. The stability bench holds the phases at DC instead, one block in hold at a time with its upstream blocks tracking.
- **Held gates with no DC path.** A held gate is tied only through its open switch, so an operating point with a block in hold is singular. A 1 Tohm shunt on every node (rshunt) gives it a path and moves a 2 pF hold capacitor by under 1 uV in a period.
- **Co-simulation time reversal.** ngspice steps back after Icarus has advanced past a clock edge, and the Icarus interface reports a time reversal of a few picoseconds. The logic does not step back, so its outputs move up to that much early, which is far below a clock period.
- **Stages recover slowly from a dead start.** A stage that holds in the operating point has its V-I gates at 0 V. Once its input is live, its residue error halves only about once a period (31, 2.3, 1.0, 0.46 uA at tt and 2.7 V), so some node of the doubler settles with a time constant near 140 ns. In steady conversion the errors are in the tens of nA, but the same node may explain why the static point one period after a full-scale step read one code low at tt. The transient benches therefore give the blocks eight periods to wake before their first measured point. The slow node is not identified yet.
- **Operating point lost to stepping.** In the first CI run the sha_line deck at typical found no operating point: gmin and source stepping failed and left NaN in the comparators' latch sources, and the pseudo-transient that followed started from them and stopped at once. The transient benches now skip the stepping (`optran 0 0 0`) and go straight to the 3 us pseudo-transient.
- **Newton failures at comparator decisions.** In the same run 19 of 40 mismatch runs of the comparator bench, and the static run at slow, stopped with the time step too small, each 3 to 5 ns after a latch edge, where a decision steers a doubler's DAC. ngspice named a doubler's V-I drain (hp) or the reference input (iref). The dynamic run at typical stopped the same way at stage 5. Fifteen of the failing comparator runs were replayed outside the project with one change each: looser reltol, trap integration, a 0.25 ns step limit, itl4 = 100, a stronger gmin or shunt left 4 to 15 of the 15 failing; a copy of the kit's models with induced gate noise off (swign = 0) left 12, ideal resistors in place of rppd 4 and ideal capacitors in place of cmim 3. A capacitor from every circuit node to ground (cshunt) left 3 at 1 fF and 1 at 10 fF; at 30 fF, with abstol 1e-10 A and vntol 10 uV in the converter benches, none failed, and all 40 comparator runs then gave a value. The sign-off settings carry cshunt = 30 fF, about the wiring each net will have once drawn, which is small beside the picofarads of the precision nodes but slows the logic somewhat. The replays show that they remain without the rppd and cmim models and without the noise node, and that capacitance on the circuit nodes removes them. Their mechanism is in the entry on a latch's regeneration below.
- **Second operating-point pass at fast.** With the logic co-simulated, ngspice alternates the analog operating point with the logic's evaluation until the logic's outputs stop changing. In the second CI run the static and overrange decks at fast found the first analog solution, but the second pass, started from it, met a singular matrix at stage 6's doubler reference and stopped. Starting the transients with no operating point (uic) avoided it, but the converter then did not wake in time: static at fast read an INL of 103 LSB and overrange read code 128 at 160 uA. `.option noopalter` keeps the first solution. The logic's outputs drive only the recorded code nodes, so no analog node depends on the second pass.
- **XSPICE lowers trtol for the whole circuit.** With the logic's bridges in the deck, ngspice set trtol to 1 and the static run slowed from about 30 to 120 s a period. `set xtrtol` keeps the configured value.
- **Runs stopped where a latch regenerates from near balance.** The static deck at slow, started at code 0's centre (0.25 uA) and otherwise as in the first cut, stopped at 113.6 ns with the time step too small and no cause recorded. The node is the flash's middle comparator. In the first period the pipeline is dead, so the fanout's copies carry almost no current, and this comparator latched with nothing to unbalance it: its latch nodes stayed equal within 0.1 mV from the latch edge at 102 ns until its PMOS pair came on at 112 ns. It then regenerated from rounding with a time constant of 0.33 ns, and the step that ngspice took across it was 0.50 ns. For gear integration the Newton matrix of a latch's differential mode is singular at a step of 1.5 time constants, which is 0.50 ns here; ngspice accepted that point and no step from it, down to 1e-21 s, converged. The same happened in the dynamic deck at tt with reltol 1e-3 and trtol 50 (at the fall of p1, where the clock generator's predrivers, keeper pairs and p1 switched within one 0.57 ns step; without the logic ngspice named iref), and in comparator samples whose hi comparator regenerated slowly on its NMOS pair until its PMOS pair came on 4 ns after lat (samples 9 and 11, trapezoidal integration, trtol 7; samples 2 and 3 with trtol 7 and abstol 0.1 nA, vntol 10 uV). Tighter Newton tolerances at the same truncation tolerance (reltol 1e-4, trtol 70) stopped sample 9 at the same instant, and a smaller trtol carried it through, so the step size is the cause. The settings now keep the time step smaller across such latches. The product of reltol and trtol sets the truncation tolerance. At 0.002 to 0.003 none of the project's benches stopped in these runs (the single-comparator test of the chatter entry below still stopped at fast under trtol 3), and at 0.006 to 0.007 runs stopped now and then: sha_line at 2.7 V 6 ns after a fall of clk (gear at ngspice's defaults, ngspice naming clk), the start-up bench in the ramp at tt (gear and trapezoidal integration at the defaults), and comparator samples 9 and 11 (trapezoidal). The block benches and the start-up bench therefore keep gear with reltol 1e-4 and trtol 20 (0.002), as the first cut's block benches did. The comparator bench, where half the decisions start near balance, takes trapezoidal integration, singular at two time constants, with reltol 1e-3 and trtol 3. static and dynamic, whose comparators seldom decide near balance, take trapezoidal integration at the default reltol and trtol, with which static ran at every corner and dynamic at tt; trtol 3 cost 40% more iterations in static at slow (77049 against 54714). The pseudo-transient of the converter benches keeps its 1 ns steps, because in 10 ns steps a latch left balanced stopped it at slow from the low-end start. The first cut's looser abstol and vntol are gone: under trapezoidal integration they let the same failure through (samples 2 and 3). These settings make the failure less likely and cannot rule it out, and a run that meets it still stops with an error rather than giving a figure.
- **The block benches cost more than the whole converter.** sha_line and residue held the sha, stage 1 and a whole stage 2 with four comparators for 4.2 us after a 3 us pseudo-transient. At tt sha_line took 21621 time points, 8833 rejected points and 110137 Newton iterations, with 84% of its time in the model evaluation (rusage, commit 568a859). 85% of the time points fell in the 14 ns after each clock edge, where the steps went down to 4 ps, and the rest of each period was stepped at the 1 ns limit, so a larger step limit could not help. The sha's held current is read before stage 1 latches and never reaches stage 2, so sha_line now ends the sha in stage 1's doubler with the comparators' input diodes in place of the comparators (benches/stage_load.spice) and ends stage 1 in a next stage's input diodes. residue keeps stage 1 whole and loads it with stage 2 in the same form, which presents the same input node. With the first cut's tolerances kept, sha_line at tt takes 95071 iterations and 231 s on a similarly loaded machine, and its figures move by under 0.0001 uA and 0.001% (table below).
- **The stability bench spent its time on operating points.** Each of its 24 AC runs needs its own operating point, found by gmin stepping in about 19 s. The comparators play no part in the common-mode loops, so the bench now feeds the doublers' copies into the comparators' input diodes and sets the DAC to the decision that both comparators reach at either end of the range. The twelve margins at tt agree with the first cut's within 0.01°, and the run takes about 155 s instead of about 800 s.
- **Comparator decisions chatter near the threshold.** In the first cut's comparator bench one sample decided 1 at 10 uA, then 0 at 11 and 12 uA, with its threshold near 12.5 uA. The cause is the time step, not the comparator. A step longer than the singular step of the entry above does not only stop a run: where Newton still converges, the implicit integrator's growth factor for the latch's differential mode has changed sign and the latch resolves to the wrong side. One comparator with ideal 24 uA input currents, fed alternating differences from ±1.6 down to ±0.05 uA (stage-input scale) one decision a period, decided every one correctly at tt, slow and fast with gear, reltol 1e-4 and trtol 20. With the first cut's converter settings (reltol 3e-4, trtol 50, abstol 0.1 nA, vntol 10 uV) it decided 7 of the 24 wrongly at fast, up to ±0.2 uA, and stopped at tt (scratch decks, `--corner tt,slow,fast`). The comparator bench now reads 0.5 uA steps with trapezoidal integration and trtol 3, and its 40 mismatch samples at tt show no chatter (chatter_ua 0 in every sample; hi sigma 2.66 uA, lo sigma 2.44 uA). The same single-comparator test under trtol 3 still stopped at fast, so a finer ramp or another corner could meet the failure again; a run that meets it stops and gives no figure.
- **Start-up takes 10.6 periods at tt.** The start-up bench ramps vdd and vddd from 0 V in 1 us with the clock and iref running and the input at code 128's centre, and releases the logic's reset when vddd is up. vdd reaches 99% of 3.3 V at 1.09 us. valid rises 4.6 periods later, the codes read 127 until 1.95 us, then 131, 130 and 129, and stay within one code of the settled 129 from the read at 2.15 us, 10.6 periods after vdd (`signoff sim signoff/keipipe.toml startup --corner tt`, schematic). That read carries the sample taken 5.6 periods after vdd: five periods are the pipeline's latency, and the samples before it fall while the bias lines still settle after the ramp (+1.8% at 1.2 us and +0.2% at 1.4 us in the bias bench at tt). After the clock had stopped for 5 us, the codes were right from the first read (0.5 periods). The settled code for code 128's centre is 129 here, while the static run reads 128 at that input, which is not explained yet. In the ramp every latch resolves from balance while the supplies rise; trapezoidal integration at the default tolerances stopped at 1.56 us (with a 10 ns step limit) and 1.00 us (5 ns limit), gear at the default tolerances at 0.96 us, where the clock generator's input level shifter flipped slowly with vddd at 1.03 V. Gear with reltol 3e-4 and trtol 20 ran through, so the bench keeps those.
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
