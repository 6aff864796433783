Design review
=============

The plan was reviewed before design work by reviewers who read only the specification and the plan.
They worked concrete cases through it and reported faults they could show. A second reading of the
plan later added case 13, a reading of the first cut's netlists against the kit's mismatch
coefficients (hv NMOS 7 mV·um and 0.5%, hv PMOS 4.5 mV·um and 0.4%) cases 14 to 16, a review of
the first cut's benches cases 17 to 25, and a review of the split sinks, the shared DAC line and
the settled sha by a reviewer who had no part in them cases 26 to 31. The table keeps each finding, what we changed, and
the bench or run that covers it. A bench named in signoff/pending does not yet meet its limit,
and a part named there is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The sha delivered 100 uA per side into a stage with a 90 uA tail. PMOS loads can only add
       current, so with +20 uA held both input nodes rose until the sha's output cascodes left
       saturation.
     - serious
     - The stage's common-mode loop drives NMOS sinks that remove the upstream excess (140 uA from
       the sha, 224 uA from a stage, against a 96 uA tail). The sha's loop drives PMOS loads.
     - residue and static at every corner
   * - 2
     - One DAC fed the output and both comparator copies. At +20 uA stage 1's output carried
       −24 uA while its copies carried +40 uA, so stage 2 decided +1 and the code could not fall
       below 192.
     - serious
     - One output pair per doubler. The comparators take quarter-size live copies of the stage's
       own input. The DAC adds into the output mirror's input.
     - static at every corner
   * - 3
     - A full-scale sine clips with the budgeted +1.5% gain and +1.5 uA offset, and SINAD falls to
       about 39 dB.
     - serious
     - Both SINAD benches run at −0.5 dBFS (±60.4 uA).
     - dynamic; model (not built yet)
   * - 4
     - With Ie = 100 uA the sha's PMOS loads carried 4 uA at 128 uA of photocurrent and none at
       136 uA, after which the input ran to vdd and took 1.9 us to recover.
     - serious
     - sha Ie of 140 uA, so the loads keep about 44 uA at 128 uA. The input node stays in range up
       to 160 uA.
     - sha_line to 128 uA; static (160 uA and back at the end of its run, rows
       overrange_full_scale and overrange_recovery)
   * - 5
     - The V-I drains sat 1.4 V away from the I-V drains at fast, giving +0.7% gain per block and a
       2.2 LSB step at stage 1's transitions.
     - serious
     - Both pairs are cascoded alike, so their drains match.
     - residue at every corner, and at 2.7 V and 3.6 V at typical
   * - 6
     - The signal-dependent switch charge differs between the held gates (about +0.25% gain per
       stage). At slow the held gates sit near 1.55 V and the NMOS half of the switch is off.
     - serious
     - Half-size dummy switches on every held gate. The remainder falls in the 0.1% stage-gain
       budget and is checked at slow.
     - residue and sha_line at slow (−40 °C, 2.7 V), and at typical process with 2.7 V
   * - 7
     - A stage's DAC kept its last decision while the stage tracked. A 0 to 128 uA burst edge
       drove one side to −58 uA, cut off the output and pulled the next input to ground.
     - serious
     - The DAC sits at mid scale while its stage tracks, and every branch keeps 16 uA in every
       phase for inputs 25% over range. Stage Ie is 96 uA.
     - static (full-scale step in the run, row static_step_recovery; 160 uA and back)
   * - 8
     - The ±1 LSB endpoint budget did not close, and the static points sat on code edges, so
       quantization alone spanned a code.
     - serious
     - Static points at code centres. An analog error budget of 0.5 LSB against the endpoint line.
     - static at every corner
   * - 9
     - The photodiode node settled through the common-mode loop, whose delay moved with the signal
       (HD2 near −40 dBc at 1 MHz).
     - serious
     - A cap_cmim matched to the photodiode on inn inside the sha. Loop transconductance of at
       least 2 mS at the lowest load current and 60° of margin at the highest.
     - stability; dynamic; model (not built yet)
   * - 10
     - A 0.2% mirror needs about 460 um² of gate per device, and three full-size copies on the
       precision node settled 0.1% in 63 ns against a 40 ns budget.
     - serious
     - Quarter-size comparator copies, so only the V-I gates and the output mirror load the
       precision node. The comparator row is referred to the stage input.
     - residue at every corner, read 3 ns before the end of each hold; comparator over 40 mismatch
       samples; a recorded mismatch run of residue (not made yet, listed in signoff/pending)
   * - 11
     - The distortion allowance did not follow from the static allocations.
     - minor
     - Distortion derived from the tightened static budget (about −58 dBc).
     - model (not built yet)
   * - 12
     - A circuit fault on the static row would add an hour of CPU time to CI.
     - minor
     - Planted circuit faults aim at block rows, and the transistor sine uses 64 samples.
     - CI wall time in the README; faults (not built yet)
   * - 13
     - All sixteen static points at −59.75 + 8k uA share their low four code bits, so stages 5 and
       6 always decide 0 and the flash always sees +16 uA. A flash stuck at one level would miss
       every odd code while static still passed.
     - serious
     - The end points stay, and the inner fourteen move to code centres whose low four bits all
       differ (codes 25 to 230). The static bench counts the decisions of stages 5 and 6 and the
       sides of the flash's middle threshold that it sees.
     - static (rows static_stage5_decisions, static_stage6_decisions, static_flash_middle_sides)
   * - 14
     - The doubler's common-mode sinks (6/0.5, 3 um²) carried 44 uA in stage 1 and 128 uA in
       stages 2 to 6, and their mismatch adds straight to the signal. A 30-seed DC run of one pair
       gave 2.28 and 4.02 uA sigma, about 3.2 uA at the input, and with the sha about 4 uA.
     - serious
     - Long fixed sinks on their own bias line take 30 or 121 uA (sink_units = 2 or 8), and the
       loop drives small long sinks at about 9 uA.
     - offset (rows offset_sigma and offset_sigma_aim, 20 samples in CI); stability
   * - 15
     - Each stage's DAC units mirrored that stage's own bias line, whose PMOS mirror in the bias
       cell differs by about 0.7% sigma from line to line, so the DAC step at ±16 uA moved by
       about 0.22 uA sigma.
     - serious
     - One DAC line from a diode in the bias cell feeds the units of all six stages, so its own
       error is a gain error common to every stage.
     - offset (rows dac_step_sigma and dac_step_lo_sigma, 20 samples in CI)
   * - 16
     - The offset rows run without mismatch, where symmetry leaves them reading the bench's
       leakage through rmid and rpd (about −0.02 uA). They cannot fail.
     - serious
     - The README says so beside them, and the offset bench gates offset over mismatch.
     - offset; README
   * - 17
     - The step-recovery figure compared the first code after the full-scale step with the code
       one period later, while a node with a time constant near 140 ns may still be settling, so
       it read about half the real error.
     - minor
     - The static run holds code 248 for nine periods, and the first code after the step is
       compared with the code of the same input eight periods later.
     - static (row static_step_recovery)
   * - 18
     - CI took 2868 s on 8 cores against an aim of 30 minutes, and the block benches, which held
       the sha, stage 1 and a whole stage 2 for 4.2 us, cost more than the whole converter. 85% of
       their time points fell in the 14 ns after each clock edge, so a larger step limit could not
       help.
     - serious
     - sha_line ends stage 1 in its doubler with the comparators' input diodes, residue loads
       stage 1 with stage 2 in the same form, and the stability bench feeds the copies into those
       diodes. Figures moved by under 0.0001 uA and 0.001%. Step limits between clock edges,
       shorter pseudo-transient steps and a clock without breakpoints in the stop took CI to
       2620 s, and dynamic's single run of 1243 s still misses 20 minutes (signoff/pending).
       The comparator's two passes, the block benches' reltol of 1e-3 at the same truncation
       tolerance and static's 2 ns pseudo-transient steps take about 1900 s more from the CPU time
       of a CI run, and move no figure by more than 0.0004 uA.
     - CI wall time and run times in the README
   * - 19
     - The block benches ran with trtol 20 and cshunt 30 fF and the converter benches with reltol
       3e-4 and trtol 50, and no run compared them with ngspice's defaults. The looser pair let a
       time step grow past the point where a latch's Newton matrix is singular.
     - serious
     - sha_line and residue at the defaults agree with their own settings within 0.0001 uA and
       0.0011%. The converter benches dropped the looser settings, and each long bench keeps a
       truncation tolerance (reltol times trtol) of 0.002 to 0.003.
     - doc/design_notes.md, run time and latch entries
   * - 20
     - The comparator bench read offsets in 2 uA steps, and one sample decided 1 at 10 uA and 0 at
       11 and 12 uA.
     - serious
     - The chatter came from the time step. Past the singular step the integrator's growth factor
       for the latch's differential mode changes sign and the latch resolves to the wrong side. The
       bench reads 0.5 uA steps with trapezoidal integration and trtol 3, and 40 samples show no
       chatter.
     - comparator (rows comparator_offset_sigma and comparator_lo_offset_sigma)
   * - 21
     - After a dead start a stage's residue error halved only once a period, from a node with a time
       constant near 140 ns, and the step-recovery figure compared the first code with the code
       one period later (case 17).
     - serious
     - The node was the doubler's tail bias line vt, which the tail units' first track lifts by
       50 mV through their gate charge. Its diode now runs at 40 uA, and the residue error after a
       dead start is under 0.03 uA from the seventh period.
     - wake (make wake); static (row static_step_recovery)
   * - 22
     - The lowest common-mode loop margin was 62.1° on the schematic, and drawing adds capacitance
       on loopout and loopin.
     - serious
     - The sha's loop amplifier and loads were resized and the doubler's loop takes a 7.5 kOhm,
       10.4 pF lag network. Every loop keeps at least 65° on the schematic before drawing.
     - stability at tt, slow and fast with the extracted sha (row cm_loop_phase_margin)
   * - 23
     - No bench started the converter from zero supply, and the bias cell once had a second stable
       state.
     - serious
     - The start-up bench ramps vdd and vddd from 0 V in 1 us with the clock and iref running and
       then stops the clock for 5 us. It found the doublers' cascode gate line settling with
       400 ns, whose replica now runs at 40 uA through a quarter of the resistance, and the codes
       at code 128's centre stay within one code from 7.6 periods after vdd at tt.
     - startup (rows startup_periods and restart_periods)
   * - 24
     - The front end's noise was about 0.16 uA rms at the input against the 0.1 uA budgeted, which
       leaves the model under 2 dB of SINAD margin.
     - serious
     - The sha's hold capacitance went to about 4.45 pF a side with stronger pairs and longer output
       mirrors. The settling of the input after a full-scale step limits the hold capacitance. The
       estimate is now 0.146 uA rms at tt, and the aim of 0.125 uA is not reached.
     - make noise (records/noise.toml); doc/design_notes.md, noise estimate
   * - 25
     - The static deck at slow, started at code 0's centre, stopped at 114 ns with the time step
       too small, while the same deck started at 1.25 uA ran through.
     - serious
     - The flash's middle comparator latched from balance in the dead first period and regenerated
       with 0.33 ns, and ngspice took a 0.50 ns step across it. The converter benches keep a smaller
       truncation tolerance and 1 ns steps in the pseudo-transient, and static starts at 0.25 uA at
       every corner.
     - static at tt, slow and fast (first point 0.25 uA)
   * - 26
     - The six stages' DAC units hang on one 32 uA diode, about 10,650 um² of gate (about 33 pF)
       against 0.12 mS, so the line settles with about 280 ns after power-up. The units come within
       1% of their current 13.4 periods after vdd at slow, and at code 230's centre the codes come
       within one code only after 16.6 periods. The start-up bench reads code 128's centre, where
       every stage decides 0 and the line's error cancels.
     - serious
     - The diode is four DAC units at 128 uA, at the units' density, on a 4x PMOS source with a
       PMOS diode of its own, so vbp carries no new gate. The line settles with about 100 ns. The
       unit is within 0.21% of its settled current 500 ns after vdd at tt, slow and fast, and at
       code 230's centre the codes come within one code 8.56 periods after vdd at slow. The bias
       cell draws 116 uA more. The locked start-up row at slow reads 9.56 periods against 8.57
       before, still within 10, and the cause of that period is not shown yet.
     - bias (row bias_dac_wake_error, figure dac_error_pct); a scratch copy of startup at code
       230's centre at slow; doc/design_notes.md, Bias
   * - 27
     - The bias bench connected 40 nodes to the bias cell, which now has 41 ports, so ngspice
       stopped and the bias rows gave no value.
     - serious
     - The bench connects the DAC line with the gates of the twelve units as its load.
     - bias (rows bias_line_error and bias_threshold_error)
   * - 28
     - The first held sample after a full-scale step is 0.464 uA low at slow on the extracted sha
       (0.39% of the step) against the 0.1% of the plan, and an input step during the hold moves
       the held current that stage 1 takes by −0.29 uA for a step of −111.5 uA.
     - serious
     - The settling is the trade recorded against the hold capacitance. The held side now has its
       own cascode lines and a filtered tail gate, and off copies of the track switches give each
       held gate the same stripe capacitance from both inputs. The same step moves the held current
       by −0.059 uA on the extracted sha at tt. The settling still reads the first sample after the
       step down one code high at slow and fast, which sets the INL at 1 LSB there, and about 1 uA
       off at ss, 85 °C and 2.7 V, where static misses (signoff/pending, static_hot_2v7).
     - static (row static_inl); doc/design_notes.md
   * - 29
     - The sha's output cascodes keep 0.099 V beyond their saturation voltage at slow, and 0.078 V
       at 160 uA, against the 0.1 V that the other devices keep.
     - minor
     - None. Their drains are stage 1's input, and no row moved.
     - sha_line and residue at slow
   * - 30
     - At 160 uA stage 2's low-side input node falls to 38 mV while stage 1 tracks, with its fixed
       sinks in triode, beyond the 25% over range that the plan covers.
     - minor
     - The first code after the return from 160 uA read two codes high at fast. In a copy of the
       static run at fast stage 2's inputs stayed above 0.97 V. The cause was the common-mode
       loops of stages 3 to 6, which over range drove loopout to 1.6 to 1.8 V, so their loop
       sinks held both inputs down for about a period after the return and stage 6 handed the
       flash 57 to 71 uA per side. A PMOS clamp from loopout to ground, gated by vref, now holds
       loopout near 1.25 V, and the return reads 0 codes at tt, slow and fast
       (doc/design_notes.md).
     - static (row overrange_recovery)
   * - 31
     - In the stability bench a holding block's gates sit near 0 V, so the held side carries no
       current. With the gates tied to their inputs through 1 GOhm the margins at fast are the
       same, and at slow the bench's hold case reads about 12° below the tracking case.
     - minor
     - None. The bench errs on the safe side.
     - stability
   * - 32
     - At slow the codes came within one code of the settled code 10.58 periods after vdd, over the
       10 allowed. The held side's PMOS cascode line, which slewed for about 600 ns, was taken for
       the cause, but a four times stronger replica on it changed no code.
     - serious
     - The sha's common-mode reference vref settled with about 200 ns after power-up (10 uA into
       46 kOhm and 2 pF), and the inputs' common mode followed it. Its replica now runs 40 uA into
       a quarter of the resistance, and the start-up row at slow reads 8.58 periods on the
       extracted sha (doc/design_notes.md).
     - startup (row startup_periods) at tt, slow and fast
   * - 33
     - The README gave the start-up row without its mid-scale input, which hides the wake, and
       the transistor SINAD without saying the transient is noiseless.
     - minor
     - The README names both and adds SINAD with the noise estimate.
     - startup, dynamic
