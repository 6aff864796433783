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
* input rests at +8 uA for 3 periods, climbs to +24 uA across the hi threshold, then from
* -24 to -8 uA across the lo threshold, in 0.5 uA steps that come 10 ns after each latch.
iinp vbench s0p pwl(
+ 0n 144u 258n 144u 260n 144.25u 358n 144.25u 360n 144.5u 458n 144.5u 460n 144.75u 558n 144.75u
+ 560n 145u 658n 145u 660n 145.25u 758n 145.25u 760n 145.5u 858n 145.5u 860n 145.75u
+ 958n 145.75u 960n 146u 1058n 146u 1060n 146.25u 1158n 146.25u 1160n 146.5u 1258n 146.5u
+ 1260n 146.75u 1358n 146.75u 1360n 147u 1458n 147u 1460n 147.25u 1558n 147.25u 1560n 147.5u
+ 1658n 147.5u 1660n 147.75u 1758n 147.75u 1760n 148u 1858n 148u 1860n 148.25u 1958n 148.25u
+ 1960n 148.5u 2058n 148.5u 2060n 148.75u 2158n 148.75u 2160n 149u 2258n 149u 2260n 149.25u
+ 2358n 149.25u 2360n 149.5u 2458n 149.5u 2460n 149.75u 2558n 149.75u 2560n 150u 2658n 150u
+ 2660n 150.25u 2758n 150.25u 2760n 150.5u 2858n 150.5u 2860n 150.75u 2958n 150.75u 2960n 151u
+ 3058n 151u 3060n 151.25u 3158n 151.25u 3160n 151.5u 3258n 151.5u 3260n 151.75u 3358n 151.75u
+ 3360n 152u 3458n 152u 3460n 128u 3558n 128u 3560n 128.25u 3658n 128.25u 3660n 128.5u
+ 3758n 128.5u 3760n 128.75u 3858n 128.75u 3860n 129u 3958n 129u 3960n 129.25u 4058n 129.25u
+ 4060n 129.5u 4158n 129.5u 4160n 129.75u 4258n 129.75u 4260n 130u 4358n 130u 4360n 130.25u
+ 4458n 130.25u 4460n 130.5u 4558n 130.5u 4560n 130.75u 4658n 130.75u 4660n 131u 4758n 131u
+ 4760n 131.25u 4858n 131.25u 4860n 131.5u 4958n 131.5u 4960n 131.75u 5058n 131.75u 5060n 132u
+ 5158n 132u 5160n 132.25u 5258n 132.25u 5260n 132.5u 5358n 132.5u 5360n 132.75u 5458n 132.75u
+ 5460n 133u 5558n 133u 5560n 133.25u 5658n 133.25u 5660n 133.5u 5758n 133.5u 5760n 133.75u
+ 5858n 133.75u 5860n 134u 5958n 134u 5960n 134.25u 6058n 134.25u 6060n 134.5u 6158n 134.5u
+ 6160n 134.75u 6258n 134.75u 6260n 135u 6358n 135u 6360n 135.25u 6458n 135.25u 6460n 135.5u
+ 6558n 135.5u 6560n 135.75u 6658n 135.75u 6660n 136u)
iinn vbench s0n pwl(
+ 0n 136u 258n 136u 260n 135.75u 358n 135.75u 360n 135.5u 458n 135.5u 460n 135.25u 558n 135.25u
+ 560n 135u 658n 135u 660n 134.75u 758n 134.75u 760n 134.5u 858n 134.5u 860n 134.25u
+ 958n 134.25u 960n 134u 1058n 134u 1060n 133.75u 1158n 133.75u 1160n 133.5u 1258n 133.5u
+ 1260n 133.25u 1358n 133.25u 1360n 133u 1458n 133u 1460n 132.75u 1558n 132.75u 1560n 132.5u
+ 1658n 132.5u 1660n 132.25u 1758n 132.25u 1760n 132u 1858n 132u 1860n 131.75u 1958n 131.75u
+ 1960n 131.5u 2058n 131.5u 2060n 131.25u 2158n 131.25u 2160n 131u 2258n 131u 2260n 130.75u
+ 2358n 130.75u 2360n 130.5u 2458n 130.5u 2460n 130.25u 2558n 130.25u 2560n 130u 2658n 130u
+ 2660n 129.75u 2758n 129.75u 2760n 129.5u 2858n 129.5u 2860n 129.25u 2958n 129.25u 2960n 129u
+ 3058n 129u 3060n 128.75u 3158n 128.75u 3160n 128.5u 3258n 128.5u 3260n 128.25u 3358n 128.25u
+ 3360n 128u 3458n 128u 3460n 152u 3558n 152u 3560n 151.75u 3658n 151.75u 3660n 151.5u
+ 3758n 151.5u 3760n 151.25u 3858n 151.25u 3860n 151u 3958n 151u 3960n 150.75u 4058n 150.75u
+ 4060n 150.5u 4158n 150.5u 4160n 150.25u 4258n 150.25u 4260n 150u 4358n 150u 4360n 149.75u
+ 4458n 149.75u 4460n 149.5u 4558n 149.5u 4560n 149.25u 4658n 149.25u 4660n 149u 4758n 149u
+ 4760n 148.75u 4858n 148.75u 4860n 148.5u 4958n 148.5u 4960n 148.25u 5058n 148.25u 5060n 148u
+ 5158n 148u 5160n 147.75u 5258n 147.75u 5260n 147.5u 5358n 147.5u 5360n 147.25u 5458n 147.25u
+ 5460n 147u 5558n 147u 5560n 146.75u 5658n 146.75u 5660n 146.5u 5758n 146.5u 5760n 146.25u
+ 5858n 146.25u 5860n 146u 5958n 146u 5960n 145.75u 6058n 145.75u 6060n 145.5u 6158n 145.5u
+ 6160n 145.25u 6258n 145.25u 6260n 145u 6358n 145u 6360n 144.75u 6458n 144.75u 6460n 144.5u
+ 6558n 144.5u 6560n 144.25u 6658n 144.25u 6660n 144u)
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
* sources, settles it. With its phases from the bench it has no clock generator or sha to wake,
* and 10 ns steps, which take a quarter of the iterations of 1 ns steps, served 53 samples.
optran 0 0 0 10n 3u 0
* The bench reads decisions, which trapezoidal integration resolves in a third fewer iterations
* than gear. Half the decisions start near balance, and a latch that regenerates slowly on its
* NMOS pair speeds up fourfold when its PMOS pair comes on. With trtol 7 the step then reached
* twice the new time constant, where the trapezoidal Newton matrix is singular, in 2 of 13
* samples, so this bench takes trtol 3 (doc/design_notes.md).
option method=trap trtol=3
* A 5 ns step limit in place of the 1 ns output step lets the step grow in the quiet half of
* each period. It moved no trip point in 40 samples.
tran 1n 6850n 0 5n
rusage all
wrdata comparator.dat v(ph) @iinp[current] @iinn[current] v(hi) v(lo)
.endc
.end
