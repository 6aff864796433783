keipipe residue: stage-1 residue gain in each segment
.include benches/fixture.spice
.include benches/next_input.spice
.include benches/photodiode.spice
.include cells/stage.spice
.include benches/stage_load.spice

* PHOTOCURRENT STAIRCASE
* 2 to 126 uA in 4 uA steps, so no point sits on a comparator threshold. The first step
* rests for eight periods while the blocks wake from the operating point.
ipd vbench inp pwl(
+ 0n 2u 860n 2u 862n 6u 960n 6u 962n 10u 1060n 10u
+ 1062n 14u 1160n 14u 1162n 18u 1260n 18u 1262n 22u 1360n 22u
+ 1362n 26u 1460n 26u 1462n 30u 1560n 30u 1562n 34u 1660n 34u
+ 1662n 38u 1760n 38u 1762n 42u 1860n 42u 1862n 46u 1960n 46u
+ 1962n 50u 2060n 50u 2062n 54u 2160n 54u 2162n 58u 2260n 58u
+ 2262n 62u 2360n 62u 2362n 66u 2460n 66u 2462n 70u 2560n 70u
+ 2562n 74u 2660n 74u 2662n 78u 2760n 78u 2762n 82u 2860n 82u
+ 2862n 86u 2960n 86u 2962n 90u 3060n 90u 3062n 94u 3160n 94u
+ 3162n 98u 3260n 98u 3262n 102u 3360n 102u 3362n 106u 3460n 106u
+ 3462n 110u 3560n 110u 3562n 114u 3660n 114u 3662n 118u 3760n 118u
+ 3762n 122u 3860n 122u 3862n 126u)

* CLOCKS AND BIAS
xclkgen vdd 0 vddd clk p1 p1b p2 p2b clkgen
xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15
+ thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias

* SAMPLE-AND-HOLD, STAGE 1 AND ITS LOAD
xsha vdd 0 inp inn shap shan p1 p1b bsha shaloop shaloop sha
vinp shap s0p 0
vinn shan s0n 0
cws0p s0p 0 15f
cws0n s0n 0 15f
xstage1 vdd 0 s0p s0n stage1p stage1n p2 p2b bd1 bdac bc1 bc2 thr1 thr2 hi1 lo1 stage sink_units=2
voutp stage1p s1p 0
voutn stage1n s1n 0
cws1p s1p 0 15f
cws1n s1n 0 15f
* Stage 2 only loads stage 1, so it is its doubler with the comparators' input diodes.
xstage2 vdd 0 s1p s1n s2p s2n p1 p1b bd2 bdac thr3 thr4 stage_load
cws2p s2p 0 15f
cws2n s2n 0 15f
xnext s2p s2n 0 next_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) @ipd[current] i(vinp) i(vinn) i(voutp) i(voutn) v(hi1) v(lo1)
* The block benches keep the first cut's truncation tolerance, the product of reltol and trtol
* (0.002). At ngspice's defaults (0.007) sha_line at 2.7 V stopped 6 ns after a fall of clk,
* where ngspice named clk (doc/design_notes.md). Taken as reltol 1e-3 and trtol 2 rather than
* 1e-4 and 20, and with 2 ns steps in the pseudo-transient below, it took 8% fewer Newton
* iterations.
option reltol=1e-3 trtol=2
* Stepping finds no operating point with the clocks made on chip, and its failed attempts can leave
* NaN in the latches, so a 3 us pseudo-transient alone, at the starting levels of the
* sources, settles it. Its latches start balanced, and in 10 ns steps one of them stopped it
* (doc/design_notes.md). It takes 2 ns steps, as dynamic and offset do.
optran 0 0 0 2n 3u 0
* A 4 ns step limit in place of the 1 ns output step lets the step grow between clock edges.
tran 1n 4080n 0 4n
rusage all
wrdata residue.dat v(clk) @ipd[current] i(vinp) i(vinn) i(voutp) i(voutn) v(hi1) v(lo1)
.endc
.end
