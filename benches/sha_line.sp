keipipe sha_line: held current of the sample-and-hold over full scale
.include benches/fixture.spice
.include benches/next_input.spice
.include benches/photodiode.spice
.include benches/stage_load.spice
* Only listed cells are supplied, and a configuration that lists these drops the copies.
.include cells/doubler.spice
.include cells/bias.spice
.include cells/clkgen.spice

* PHOTOCURRENT STAIRCASE
* 0 to 128 uA in 4 uA steps, one a period, each moving 10 ns after the sample before it.
* The first step rests for eight periods while the blocks wake from the operating point.
ipd vbench inp pwl(
+ 0n 0u 860n 0u 862n 4u 960n 4u 962n 8u 1060n 8u
+ 1062n 12u 1160n 12u 1162n 16u 1260n 16u 1262n 20u 1360n 20u
+ 1362n 24u 1460n 24u 1462n 28u 1560n 28u 1562n 32u 1660n 32u
+ 1662n 36u 1760n 36u 1762n 40u 1860n 40u 1862n 44u 1960n 44u
+ 1962n 48u 2060n 48u 2062n 52u 2160n 52u 2162n 56u 2260n 56u
+ 2262n 60u 2360n 60u 2362n 64u 2460n 64u 2462n 68u 2560n 68u
+ 2562n 72u 2660n 72u 2662n 76u 2760n 76u 2762n 80u 2860n 80u
+ 2862n 84u 2960n 84u 2962n 88u 3060n 88u 3062n 92u 3160n 92u
+ 3162n 96u 3260n 96u 3262n 100u 3360n 100u 3362n 104u 3460n 104u
+ 3462n 108u 3560n 108u 3562n 112u 3660n 112u 3662n 116u 3760n 116u
+ 3762n 120u 3860n 120u 3862n 124u 3960n 124u 3962n 128u)

* CLOCKS AND BIAS
xclkgen vdd 0 vddd clk p1 p1b p2 p2b clkgen
xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15
+ thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias

* SAMPLE-AND-HOLD INTO STAGE 1
* The sha's held current is read before stage 1 latches, so stage 1's comparators and stage 2
* play no part in it. Stage 1 is its doubler with the comparators' input diodes, and its output
* ends in a next stage's input diodes.
xsha vdd 0 inp inn shap shan p1 p1b bsha shaloop shaloop sha
vheldp shap s0p 0
vheldn shan s0n 0
cws0p s0p 0 15f
cws0n s0n 0 15f
xstage1 vdd 0 s0p s0n s1p s1n p2 p2b bd1 bdac thr1 thr2 stage_load sink_units=2
cws1p s1p 0 15f
cws1n s1n 0 15f
xnext s1p s1n 0 next_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) i(vheldp) i(vheldn) @ipd[current]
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
tran 1n 4180n 0 4n
rusage all
wrdata sha_line.dat v(clk) i(vheldp) i(vheldn) @ipd[current]
.endc
.end
