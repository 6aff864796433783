keipipe dynamic: 64 coherent samples of a sine near 1 MHz at -0.5 dBFS
.include benches/fixture.spice
.include benches/photodiode.spice
.include benches/logic.spice
.include cells/stage.spice
.include cells/flash.spice
.include cells/keipipe.spice

* PHOTOCURRENT
* 7 cycles in 64 samples at 10 MS/s is 1.09375 MHz. A peak of 60.42 uA is -0.5 dBFS.
ipd vbench inp sin(64u 60.42u 1.09375meg 0 0 20)

* CONVERTER
xkeipipe vdd 0 vddd inp inn iref clk raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 keipipe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) @ipd[current] v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(vdd) v(vddd) i(vdd) i(vddd)
* Stepping finds no operating point with the clocks made on chip, and its failed attempts can leave
* NaN in the latches, so a 3 us pseudo-transient alone, at the starting levels of the
* sources, settles it. Its latches start balanced, and in 10 ns steps one of them stopped the
* static bench at slow from the low-end start (doc/design_notes.md). This bench runs at tt from
* mid-scale, where 2 ns steps left SINAD and power where 1 ns steps put them.
optran 0 0 0 2n 3u 0
* The bench reads codes, which trapezoidal integration resolves in a third fewer iterations than
* gear. Its comparators seldom decide near balance, so it keeps ngspice's default trtol, which
* ran every corner, where trtol 3 costs 40% more (doc/design_notes.md). A 5 ns step limit in
* place of the 1 ns output step lets the step grow between clock edges.
option method=trap
tran 1n 7400n 0 5n
rusage all
wrdata dynamic.dat v(clk) @ipd[current] v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(vdd) v(vddd) i(vdd) i(vddd)
.endc
.end
