# keipipe design

keipipe converts a monitor-photodiode current of 0 to 128 uA, taken against a 64 uA mid-scale current, into an 8-bit code at 10 MS/s. Full scale is ±64 uA differential and one LSB is 0.5 uA. Every analog device is sg13_hv on vdd (2.7 to 3.6 V). The correction logic runs on vddd (1.08 to 1.32 V).

The signal passes through a sample-and-hold (sha), six 1.5-bit stages and a 2-bit flash. Each stage is a doubler with two latched current comparators (ccmp). The flash is a fanout with three ccmps. Fifteen level shifters (lshift) bring the decisions to vddd, where keipipe_correct aligns and adds them.

## Conventions

- Signals between analog blocks are differential current pairs. The sending block sources them from cascoded PMOS outputs, and the receiving block takes them into its NMOS I-V diode pair.
- The differential current of a pair is (p − n). Its common mode is the mean of the two.
- Comparator inputs are sourced by the ccmp. The doubler's and fanout's copy devices and the threshold sinks of the bias cell are NMOS drains that pull current out of them.
- Every bias line of a block (ibias) is 10 uA, sourced by the bias cell into an NMOS diode in the block. Threshold lines are NMOS sinks in the bias cell.
- The DAC units of all six stages share one gate line (dac) from a diode of four DAC units at 128 uA in the bias cell, so that an error of that line is a gain error common to every stage. The diode's PMOS source has a PMOS diode of its own, off vbp. The units' sources and that diode's source return on their own vss strap once drawn, because 1 mV of ground difference moves a unit by 0.33 to 0.40% (fast to slow).
- Clocks and decisions in the analog domain swing from vss to vdd.
- Matched devices are drawn as separate instances, because copies made with m share one mismatch draw.
- Every device has ad, as, pd and ps. Nets between blocks carry estimated wire loads in the hierarchy cells.

## Leaf cells

| Cell | Ports | Behaviour |
|---|---|---|
| sha | vdd vss inp inn outp outn ph phb ibias loopout loopin | Tracks while ph is high and holds on its fall. The photodiode sources 0 to 160 uA into inp and the mid-scale current 64 uA into inn. Outputs source 140 uA ± half the held differential current per side. A 10 pF cap_cmim from inn to vdd matches the photodiode. |
| doubler | vdd vss inp inn outp outn c1p c1n c2p c2n ph phb dhi dlo ibias dacbias loopout loopin | Inputs take 140 or 224 uA common mode, of which fixed sinks take 30 uA (sink_units = 2) or 120 uA (sink_units = 8) and the common-mode loop about 9 uA. While ph is high the output is 2(inp − inn) and the DAC sits at mid scale. While ph is low it holds 2(inp − inn) − 64·d uA, with d from dhi and dlo below. Output common mode is 224 uA per side. c1 and c2 are quarter-size copies of the I-V diode currents. |
| fanout | vdd vss inp inn c1p c1n c2p c2n c3p c3n ibias | Takes stage 6's output (224 uA common mode) and gives three quarter-size copies to the flash comparators. |
| ccmp | vdd vss inp inn lat q qb ibias | q is high when more current is drawn from inp than from inn. Resets while lat is low, decides on its rise, and holds q until the next rise. |
| clkgen | vdd vss vddd clk p1 p1b p2 p2b | p1 is high while clk is high and p2 while clk is low, with at least 2 ns of non-overlap. p1b and p2b are their complements. |
| bias | vdd vss iref sha doubler1..doubler6 fanout ccmp1..ccmp15 thr1..thr14 dac | iref is 20 uA from outside. Each block line is 10 uA. thr1 to thr12 sink 4 uA and thr13, thr14 sink 8 uA. dac is the gate line of a diode of four DAC units at 128 uA, which is 32 uA a unit. |
| lshift | vdd vss vddd a y | y follows a, moved from the vdd domain to the vddd domain. |

The loopout and loopin ports carry the common-mode loop from its error amplifier to the devices that it drives. The hierarchy cells join them. The stability bench breaks the loop there.

The doubler's decision d is +1 when dhi and dlo are both high, −1 when both are low, and 0 otherwise.

## Hierarchy cells

| Cell | Ports | Contents |
|---|---|---|
| stage | vdd vss inp inn outp outn ph phb bdoubler bdac bhi blo thrhi thrlo hi lo | A doubler and two ccmps, latched on phb. The hi comparator trips at +16 uA and the lo comparator at −16 uA of stage input. Its parameter sink_units (default 8) passes to the doubler, and stage 1 takes 2. |
| flash | vdd vss inp inn lat bfanout b1 b2 b3 thr1 thr3 f2 f1 f0 | A fanout and three ccmps, latched on lat, tripping at +32, 0 and −32 uA. |
| keipipe | vdd vss vddd inp inn iref clk raw14 .. raw0 | The analog macro. |

A threshold of +16 uA at the stage input is 4 uA at copy scale, so thrhi sinks 4 uA from the hi comparator's inn and thrlo sinks 4 uA from the lo comparator's inp. The flash does the same with 8 uA on its outer comparators.

## Raw bits and timing

| Bits | Source | Latched at | Captured by the logic at |
|---|---|---|---|
| raw14, raw13 | stage 1 hi, lo | fall of p2 | falling edge of clk |
| raw12, raw11 | stage 2 hi, lo | fall of p1 | rising edge of clk |
| raw10, raw9 | stage 3 hi, lo | fall of p2 | falling edge |
| raw8, raw7 | stage 4 hi, lo | fall of p1 | rising edge |
| raw6, raw5 | stage 5 hi, lo | fall of p2 | falling edge |
| raw4, raw3 | stage 6 hi, lo | fall of p1 | rising edge |
| raw2, raw1, raw0 | flash +32, 0, −32 | fall of p2 | falling edge |

The sha tracks on p1, stages 1, 3 and 5 on p2, and stages 2, 4 and 6 on p1. The sample is taken at the fall of p1, and the flash decides 3.5 periods later. Each capture sits half a period after its launch.

With b_k = hi_k + lo_k for stage k and f = raw2 + raw1 + raw0, the code is

    code = 64·b1 + 32·b2 + 16·b3 + 8·b4 + 4·b5 + 2·b6 + f

which runs from 0 to 255. Code c covers inputs from −64 + 0.5c to −63.5 + 0.5c uA.

## Layout of the sha

The sha is drawn by layout/sha.tcl in Magic from the kit's generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd), and `make all` writes build/gds/sha.gds. The cell is 232 by 457 um. Every transistor is split into units of whole fingers, each unit a generated device with its own guard ring, and a matched device always into equal units. The unit sizes sit in one table at the top of the script.

The transistors lie in nineteen rows, PMOS above NMOS, each centred on the cell's vertical axis:

| Rows | Devices | Arrangement |
|---|---|---|
| pmir1, pmir2 | output mirrors Mmirp, Moutp, Moutn, Mmirn | 5-finger units, mirp outp outn mirn above mirn outn outp mirp |
| pmirc | their cascodes | 14-finger units, mircp outcp outcn mircn mircn outcn outcp mircp |
| pload | CM loads and load cascodes | A B B A of 6- and 4-finger units |
| pmisc | Mcasph, Mcasp, Msrccash, Msrccas, Mbp, Msrcref, Mfix, Mlddiode | one unit each |
| nmisc | Mrefdiode, Mcasdiode, Mcasdiodeh, CM amplifier | sense and reference devices as 4-finger units, sp rp sn rn rn sn rp sp |
| ivc | I-V cascodes | A B B A of 14-finger units |
| iv1 to iv4 | I-V pair | 14-finger units, A B B A and B A A B in turn |
| nbias | Msinkch, Mbias, Msinkp, Matail, Msinkc | Matail in two units |
| tail | both tails | A B B A of 14-finger units |
| vic | V-I cascodes | A B B A of 14-finger units |
| vi1 to vi4 | V-I pair | 14-finger units, A B B A and B A A B in turn |
| switch | transmission gates, their dummies and their off copies from the other input | mirror images about the axis, PMOS outside |

Every matched row ends in dummies of one or two fingers whose gates, drains and sources are tied to the guard ring. LVS drops them as shorted devices, so the schematic does not list them.

Gates leave each unit upward or downward on metal2 from the gate strap, drains and sources leave the other way, and both land on metal3 tracks beside the row. Each row has its own tracks, so that the stubs of two facing rows never meet, and metal4 trunks join a net's tracks across rows. Trunks run in lanes beside the rows, p nets on the left and n nets in the mirrored lane on the right. inp and inn have a lane on each side. vss and vdd run as wide metal4 lanes down both edges, and every row's outer guard rings reach them on metal1. vss tracks lie between the held gates' tracks and the input tracks. The held side's bias lines (vcasnh, vcasph and biasvi) take the tracks nearest their rows, with a vss or vdd track between them and the input side's lines.

The capacitors sit below the rows in two rows of units around one horizontal gap. The four hold capacitor units form a checkerboard in the middle (holdp at bottom left and top right), flanked by the eight units of the matching capacitor, whose two halves are also a checkerboard. Each unit's top plate reaches a metal3 wire in the gap by a topmetal1 tab and a via stack. holdp and holdn come down the axis on two metal4 trunks 3 um apart. Bottom plates are joined by metal5 straps. The reference capacitor's two units are at the bottom, between the two units of the tail gate's filter capacitor, whose wire runs below theirs to biasvi's lane. The six rppd resistors stand as straight bars outside the supply lanes, each with one end on its net's track. The filter resistor's other end reaches biasvi's lane, which continues below the rows to the filter capacitor.

| Port | Layer | Place |
|---|---|---|
| vdd, vss | metal4 | outer lanes, top |
| inp, inn | metal4 | innermost lanes, at the I-V row |
| outp, outn, loopin, loopout | metal4 | lanes, top edge of the rows |
| ibias, ph, phb | metal4 | lanes, bottom edge of the rows |

The layout differs from the first schematic in two ways, both kept in cells/sha.spice so that LVS compares like with like. The capacitors are listed as the units that are drawn, each sized for the capacitance of the square it replaces (area and perimeter), because the generator draws at most 30 um a side. The load cascodes have eight fingers of 9 um instead of nine of 8 um, so that each splits into two equal units.

Extraction is capacitance only and mismatch is drawn per instance, so no simulation sees where a unit lies. The script therefore prints the area-weighted centroid of both halves of every matched group into build/layout/centroids.txt, and `make test` fails when any pair of centroids lies more than 0.5 um apart (tests/test_centroids.py). In the present layout every pair coincides.

On sha_line the extracted sha gives these figures (`signoff run signoff/sha.toml -j 1`, SIGNOFF PASS):

| Corner | Line error | Gain error | Offset |
|---|---|---|---|
| tt | 0.0147 uA | −0.015% | −0.083 uA |
| slow | 0.0141 uA | −0.066% | −0.063 uA |
| fast | 0.0244 uA | +0.033% | −0.082 uA |

Its schematic gives 0.0094 uA, −0.015% and −0.040 uA at tt (`signoff sim signoff/sha.toml sha_line --corner tt --schematic`). The offsets are those of corners without mismatch, so symmetry makes them small. The settled schematic's DC mismatch run gave 0.85 uA of offset sigma (doc/design_notes.md), and no mismatch run of the present layout has been made.
