Design review
=============

The plan was reviewed before design work by reviewers who read only the specification and the plan.
They worked concrete cases through it and reported faults they could show. A second reading of the
plan later added case 13, a reading of the first cut's netlists against the kit's mismatch
coefficients (hv NMOS 7 mV·um and 0.5%, hv PMOS 4.5 mV·um and 0.4%) cases 14 to 16, and a
review of the first cut's benches case 17. The table keeps each finding, what we changed, and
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
