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
* input rests at start_hi for 3 periods and climbs in 8 steps across the hi threshold, then
* from start_lo in 8 steps across the lo threshold. Each step comes 10 ns after a latch.
* A first pass takes 2 uA steps from +8 and -24 uA. A second pass takes 0.5 uA steps from
* 1 uA below the last 2 uA step read as 0 to 1 uA above the next, so the two passes together
* read each trip point in 0.5 uA steps, as a single ramp from +8 to +24 uA would.
.param start_hi=8 start_lo=-24 step=2
.csparam start_hi={start_hi}
.csparam start_lo={start_lo}
.csparam step={step}
.csparam half={vdd/2}
iinp vbench s0p pwl(
+ 0n {(140 + start_hi/2)*1u} 258n {(140 + start_hi/2)*1u} 260n {(140 + (start_hi + 1*step)/2)*1u}
+ 358n {(140 + (start_hi + 1*step)/2)*1u} 360n {(140 + (start_hi + 2*step)/2)*1u}
+ 458n {(140 + (start_hi + 2*step)/2)*1u} 460n {(140 + (start_hi + 3*step)/2)*1u}
+ 558n {(140 + (start_hi + 3*step)/2)*1u} 560n {(140 + (start_hi + 4*step)/2)*1u}
+ 658n {(140 + (start_hi + 4*step)/2)*1u} 660n {(140 + (start_hi + 5*step)/2)*1u}
+ 758n {(140 + (start_hi + 5*step)/2)*1u} 760n {(140 + (start_hi + 6*step)/2)*1u}
+ 858n {(140 + (start_hi + 6*step)/2)*1u} 860n {(140 + (start_hi + 7*step)/2)*1u}
+ 958n {(140 + (start_hi + 7*step)/2)*1u} 960n {(140 + (start_hi + 8*step)/2)*1u}
+ 1058n {(140 + (start_hi + 8*step)/2)*1u} 1060n {(140 + start_lo/2)*1u}
+ 1158n {(140 + start_lo/2)*1u} 1160n {(140 + (start_lo + 1*step)/2)*1u}
+ 1258n {(140 + (start_lo + 1*step)/2)*1u} 1260n {(140 + (start_lo + 2*step)/2)*1u}
+ 1358n {(140 + (start_lo + 2*step)/2)*1u} 1360n {(140 + (start_lo + 3*step)/2)*1u}
+ 1458n {(140 + (start_lo + 3*step)/2)*1u} 1460n {(140 + (start_lo + 4*step)/2)*1u}
+ 1558n {(140 + (start_lo + 4*step)/2)*1u} 1560n {(140 + (start_lo + 5*step)/2)*1u}
+ 1658n {(140 + (start_lo + 5*step)/2)*1u} 1660n {(140 + (start_lo + 6*step)/2)*1u}
+ 1758n {(140 + (start_lo + 6*step)/2)*1u} 1760n {(140 + (start_lo + 7*step)/2)*1u}
+ 1858n {(140 + (start_lo + 7*step)/2)*1u} 1860n {(140 + (start_lo + 8*step)/2)*1u})
iinn vbench s0n pwl(
+ 0n {(140 - start_hi/2)*1u} 258n {(140 - start_hi/2)*1u} 260n {(140 - (start_hi + 1*step)/2)*1u}
+ 358n {(140 - (start_hi + 1*step)/2)*1u} 360n {(140 - (start_hi + 2*step)/2)*1u}
+ 458n {(140 - (start_hi + 2*step)/2)*1u} 460n {(140 - (start_hi + 3*step)/2)*1u}
+ 558n {(140 - (start_hi + 3*step)/2)*1u} 560n {(140 - (start_hi + 4*step)/2)*1u}
+ 658n {(140 - (start_hi + 4*step)/2)*1u} 660n {(140 - (start_hi + 5*step)/2)*1u}
+ 758n {(140 - (start_hi + 5*step)/2)*1u} 760n {(140 - (start_hi + 6*step)/2)*1u}
+ 858n {(140 - (start_hi + 6*step)/2)*1u} 860n {(140 - (start_hi + 7*step)/2)*1u}
+ 958n {(140 - (start_hi + 7*step)/2)*1u} 960n {(140 - (start_hi + 8*step)/2)*1u}
+ 1058n {(140 - (start_hi + 8*step)/2)*1u} 1060n {(140 - start_lo/2)*1u}
+ 1158n {(140 - start_lo/2)*1u} 1160n {(140 - (start_lo + 1*step)/2)*1u}
+ 1258n {(140 - (start_lo + 1*step)/2)*1u} 1260n {(140 - (start_lo + 2*step)/2)*1u}
+ 1358n {(140 - (start_lo + 2*step)/2)*1u} 1360n {(140 - (start_lo + 3*step)/2)*1u}
+ 1458n {(140 - (start_lo + 3*step)/2)*1u} 1460n {(140 - (start_lo + 4*step)/2)*1u}
+ 1558n {(140 - (start_lo + 4*step)/2)*1u} 1560n {(140 - (start_lo + 5*step)/2)*1u}
+ 1658n {(140 - (start_lo + 5*step)/2)*1u} 1660n {(140 - (start_lo + 6*step)/2)*1u}
+ 1758n {(140 - (start_lo + 6*step)/2)*1u} 1760n {(140 - (start_lo + 7*step)/2)*1u}
+ 1858n {(140 - (start_lo + 7*step)/2)*1u} 1860n {(140 - (start_lo + 8*step)/2)*1u})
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

* COARSE PASS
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
* each period.
tran 1n 2050n 0 5n
rusage all
wrdata comparator_coarse.dat v(ph) @iinp[current] @iinn[current] v(hi) v(lo)

* CROSSINGS
* Each decision is read from 37 to 47 ns after its latch. The window holds at least one point
* at the 5 ns step limit. A condition of if loses its spaces, so each level is taken by let first.
let zeros_hi = 0
let zeros_lo = 0
let n = 0
while n < 9
  let read_hi = 290e-9 + n * 100e-9
  let read_lo = 1190e-9 + n * 100e-9
  let level_hi = vecmax(v(hi) * (time gt read_hi - 5e-9) * (time lt read_hi + 5e-9))
  let level_lo = vecmax(v(lo) * (time gt read_lo - 5e-9) * (time lt read_lo + 5e-9))
  if level_hi < half
    let zeros_hi = zeros_hi + 1
  end
  if level_lo < half
    let zeros_lo = zeros_lo + 1
  end
  let n = n + 1
end
* The last step read as 0 is start + step * (zeros - 1).
let fine_hi = start_hi + step * (zeros_hi - 1.5)
let fine_lo = start_lo + step * (zeros_lo - 1.5)

* FINE PASS
* The mismatch draw stays across alterparam and reset. The save list does not, and a source's
* current that is not saved reads as its last value.
alterparam start_hi = $&fine_hi
alterparam start_lo = $&fine_lo
alterparam step = 0.5
reset
save v(ph) @iinp[current] @iinn[current] v(hi) v(lo)
optran 0 0 0 10n 3u 0
option method=trap trtol=3
tran 1n 2050n 0 5n
rusage all
wrdata comparator_fine.dat v(ph) @iinp[current] @iinn[current] v(hi) v(lo)
.endc
.end
