keipipe wake: stage-1 residue in each period after a dead start
.include benches/fixture.spice
.include benches/next_input.spice
.include benches/photodiode.spice
.include cells/stage.spice

* PHOTOCURRENT
* 30 uA from the start, so stage 1 holds -68 uA (d = -1) in every period. Stage 1 holds in
* the operating point with its V-I gates at 0 V and first tracks in the first period.
ipd vbench inp 30u

* CLOCKS AND BIAS
xclkgen vdd 0 vddd clk p1 p1b p2 p2b clkgen
xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15
+ thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias

* SAMPLE-AND-HOLD, STAGE 1 AND ITS LOAD
xsha vdd 0 inp inn s0p s0n p1 p1b bsha shaloop shaloop sha
cws0p s0p 0 15f
cws0n s0n 0 15f
xstage1 vdd 0 s0p s0n stage1p stage1n p2 p2b bd1 bdac bc1 bc2 thr1 thr2 hi1 lo1 stage sink_units=2
voutp stage1p s1p 0
voutn stage1n s1n 0
cws1p s1p 0 15f
cws1n s1n 0 15f
xstage2 vdd 0 s1p s1n s2p s2n p1 p1b bd2 bdac bc3 bc4 thr3 thr4 hi2 lo2 stage
cws2p s2p 0 15f
cws2n s2n 0 15f
xnext s2p s2n 0 next_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) i(voutp) i(voutn)
* The block benches keep the first cut's tolerances, with which their figures were recorded
* (doc/design_notes.md).
option reltol=1e-4 trtol=20
* Stepping finds no operating point with the clocks made on chip, and its failed attempts can leave
* NaN in the latches, so a 3 us pseudo-transient alone, at the starting levels of the
* sources, settles it.
optran 0 0 0 1n 3u 0
tran 1n 2000n
wrdata wake.dat v(clk) i(voutp) i(voutn)
.endc
.end
