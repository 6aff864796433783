keipipe offset: input-referred offset and stage-1 DAC steps of the sha and stages 1 and 2
.include benches/fixture.spice
.include benches/next_input.spice
.include benches/photodiode.spice
.include cells/stage.spice

* PHOTOCURRENT
* Mid-scale for three samples while the blocks wake, then five points on each side of
* stage 1's thresholds, 5 uA apart from 6 to 26 uA, so that either transition lies inside
* for a comparator offset up to 10 uA, then two samples at zero input. Each step comes
* 10 ns after the sample before it.
ipd vbench inp pwl(
+ 0n 64u 260n 64u 262n 38u 360n 38u 362n 43u 460n 43u
+ 462n 48u 560n 48u 562n 53u 660n 53u 662n 58u 760n 58u
+ 762n 70u 860n 70u 862n 75u 960n 75u 962n 80u 1060n 80u
+ 1062n 85u 1160n 85u 1162n 90u 1260n 90u 1262n 64u)

* CLOCKS AND BIAS
xclkgen vdd 0 vddd clk p1 p1b p2 p2b clkgen
xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15
+ thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias

* SAMPLE-AND-HOLD, STAGES 1 AND 2, AND STAGE 2'S LOAD
xsha vdd 0 inp inn shap shan p1 p1b bsha shaloop shaloop sha
vheldp shap s0p 0
vheldn shan s0n 0
cws0p s0p 0 15f
cws0n s0n 0 15f
xstage1 vdd 0 s0p s0n stage1p stage1n p2 p2b bd1 bdac bc1 bc2 thr1 thr2 hi1 lo1 stage sink_units=2
vres1p stage1p s1p 0
vres1n stage1n s1n 0
cws1p s1p 0 15f
cws1n s1n 0 15f
xstage2 vdd 0 s1p s1n stage2p stage2n p1 p1b bd2 bdac bc3 bc4 thr3 thr4 hi2 lo2 stage
vres2p stage2p s2p 0
vres2n stage2n s2n 0
cws2p s2p 0 15f
cws2n s2n 0 15f
xnext s2p s2n 0 next_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) @ipd[current] i(vheldp) i(vheldn) i(vres1p) i(vres1n) i(vres2p) i(vres2n) v(hi1) v(lo1) v(hi2) v(lo2)
* The block benches keep the first cut's tolerances, with which their figures were recorded
* (doc/design_notes.md).
option reltol=1e-4 trtol=20
* Stepping finds no operating point with the clocks made on chip, and its failed attempts can leave
* NaN in the latches, so a 3 us pseudo-transient alone, at the starting levels of the
* sources, settles it. A 4 ns step limit cuts the run time by an eighth and moved no
* figure by more than 4 nA. 2 ns steps in the pseudo-transient moved none by more than 1 nA
* in two samples.
optran 0 0 0 2n 3u 0
tran 1n 1610n 0 4n
rusage all
wrdata offset.dat v(clk) @ipd[current] i(vheldp) i(vheldn) i(vres1p) i(vres1n) i(vres2p) i(vres2n) v(hi1) v(lo1) v(hi2) v(lo2)
.endc
.end
