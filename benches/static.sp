keipipe static: sixteen DC points at code centres, a full-scale step and an over-range input
.include benches/fixture.spice
.include benches/photodiode.spice
.include benches/logic.spice
.include cells/stage.spice
.include cells/flash.spice
.include cells/keipipe.spice

* PHOTOCURRENT
* The run starts at code 0's centre (0.25 uA), so that the converter comes up from the low end,
* and rests there eight periods while the blocks wake from the operating point. The static points
* follow: code centres 8 and 248 at the ends, then 25, 42, 59, 76, 93, 110, 127, 128, 145, 162,
* 179, 196, 213 and 230, whose low four bits all differ, so that stages 5 and 6 make all three
* decisions and the flash sees both sides of its middle threshold. The move from 8 to 248 is the
* full-scale step, and 248 holds nine periods so that the code of the same input is known eight
* periods after the first one. Every other point lasts one period. The run ends over range:
* 160 uA for five periods, then code 230's centre again for four.
ipd vbench inp pwl(
+ 0n 0.25u 760n 0.25u 762n 4.25u 860n 4.25u 862n 124.25u 1760n 124.25u 1762n 12.75u
+ 1860n 12.75u 1862n 21.25u 1960n 21.25u 1962n 29.75u 2060n 29.75u 2062n 38.25u
+ 2160n 38.25u 2162n 46.75u 2260n 46.75u 2262n 55.25u 2360n 55.25u 2362n 63.75u
+ 2460n 63.75u 2462n 64.25u 2560n 64.25u 2562n 72.75u 2660n 72.75u 2662n 81.25u
+ 2760n 81.25u 2762n 89.75u 2860n 89.75u 2862n 98.25u 2960n 98.25u 2962n 106.75u
+ 3060n 106.75u 3062n 115.25u 3160n 115.25u 3162n 160u 3660n 160u 3662n 115.25u)

* CONVERTER
xkeipipe vdd 0 vddd inp inn iref clk raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 keipipe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) @ipd[current] v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
* Stepping finds no operating point with the clocks made on chip, and its failed attempts can leave
* NaN in the latches, so a 3 us pseudo-transient alone, at the starting levels of the
* sources, settles it. Its latches start balanced, and in 10 ns steps one of them stopped it at
* slow from the low-end start, so it takes 2 ns steps here, with which every corner ran through
* and read the codes of 1 ns steps (doc/design_notes.md).
optran 0 0 0 2n 3u 0
* The bench reads codes, which trapezoidal integration resolves in a third fewer iterations than
* gear. Its comparators seldom decide near balance, so it keeps ngspice's default trtol, which
* ran every corner, where trtol 3 costs 40% more (doc/design_notes.md). A 5 ns step limit in
* place of the 1 ns output step lets the step grow between clock edges.
option method=trap
tran 1n 4600n 0 5n
rusage all
wrdata static.dat v(clk) @ipd[current] v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
.endc
.end
