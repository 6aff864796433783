keipipe comparator: stage-1 comparator offsets referred to the stage input
.include benches/fixture.spice
.include benches/next_input.spice
.include cells/stage.spice

* PHASES
* The stage's own phases come from the bench with 0.5 ns edges through 100 ohm. The stage
* tracks from the start and its comparators latch at each fall of ph (48 ns, then every 100 ns).
vph phsource 0 pulse({vdd} 0 48n 0.5n 0.5n 49.5n 100n)
vphb phbsource 0 pulse(0 {vdd} 48n 0.5n 0.5n 49.5n 100n)
rph phsource ph 100
rphb phbsource phb 100
cph ph 0 300f
cphb phb 0 300f

* BIAS
xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15
+ thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias

* STAGE INPUT
* The sha's outputs are replaced by 140 uA a side from 100 Mohm and 0.3 pF. The differential
* input rests at +8 uA for 6 periods, climbs to +24 uA across the hi threshold, then from
* -24 to -8 uA across the lo threshold, in 2 uA steps that come 10 ns after each latch.
iinp vbench s0p pwl(
+ 0n 144u 658n 144u 660n 145u 758n 145u 760n 146u 858n 146u
+ 860n 147u 958n 147u 960n 148u 1058n 148u 1060n 149u 1158n 149u
+ 1160n 150u 1258n 150u 1260n 151u 1358n 151u 1360n 152u 1458n 152u
+ 1460n 128u 1558n 128u 1560n 129u 1658n 129u 1660n 130u 1758n 130u
+ 1760n 131u 1858n 131u 1860n 132u 1958n 132u 1960n 133u 2058n 133u
+ 2060n 134u 2158n 134u 2160n 135u 2258n 135u 2260n 136u)
iinn vbench s0n pwl(
+ 0n 136u 658n 136u 660n 135u 758n 135u 760n 134u 858n 134u
+ 860n 133u 958n 133u 960n 132u 1058n 132u 1060n 131u 1158n 131u
+ 1160n 130u 1258n 130u 1260n 129u 1358n 129u 1360n 128u 1458n 128u
+ 1460n 152u 1558n 152u 1560n 151u 1658n 151u 1660n 150u 1758n 150u
+ 1760n 149u 1858n 149u 1860n 148u 1958n 148u 1960n 147u 2058n 147u
+ 2060n 146u 2158n 146u 2160n 145u 2258n 145u 2260n 144u)
rinp vbench s0p 100meg
rinn vbench s0n 100meg
cinp s0p 0 0.3p
cinn s0n 0 0.3p

* STAGE 1 AND ITS LOAD
xstage1 vdd 0 s0p s0n s1p s1n ph phb bd1 bdac bc1 bc2 thr1 thr2 hi lo stage sink_units=2
cws1p s1p 0 15f
cws1n s1n 0 15f
xnext s1p s1n 0 next_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(ph) @iinp[current] @iinn[current] v(hi) v(lo)
* Stepping finds no operating point with a held gate floating, and its failed attempts can leave
* NaN in the latches, so a 3 us pseudo-transient alone, at the starting levels of the
* sources, settles it.
optran 0 0 0 1n 3u 0
* The bench reads codes or decisions, so Newton and time-step tolerances looser than the
* block benches' serve it and halve the run time. With the 30 fF node capacitors of the
* sign-off settings, abstol 0.1 nA and vntol 10 uV keep Newton from failing at a comparator's
* decision (doc/design_notes.md).
option reltol=3e-4 trtol=50 abstol=1e-10 vntol=1e-5
tran 1n 2450n
wrdata comparator.dat v(ph) @iinp[current] @iinn[current] v(hi) v(lo)
.endc
.end
