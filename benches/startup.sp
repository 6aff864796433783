keipipe startup: power-up from zero supply at mid-scale, then the clock stopped for 5 us
.include benches/photodiode.spice
.include benches/logic.spice
.include cells/stage.spice
.include cells/flash.spice
.include cells/keipipe.spice

* SUPPLIES
* vdd and vddd ramp from 0 V between 100 ns and 1.1 us, each through 1 ohm onto 1 nF of
* decoupling. The bench supply of the photodiode and the references is up from the start.
vsupply supply 0 pwl(0 0 100n 0 1100n {vdd})
rsupply supply vdd 1
cdecouple vdd 0 1n
vcore core 0 pwl(0 0 100n 0 1100n {vddd})
rcore core vddd 1
cdecouple_core vddd 0 1n
vbench vbench 0 {vdd}

* CLOCK
* The 10 MHz clock swings to the core supply as it ramps. enable falls while the clock is low
* after its fall at 2.55 us and returns 5 us later, before the rise at 7.6 us, so the clock
* stops low without a runt pulse. A gate made the clock's edges between the sources' breakpoints,
* where the co-simulated logic met time reversals that ngspice reports as errors.
* The low half-periods come from two pulse trains of fixed length, before and after the stop,
* because a running train would set four breakpoints a period through the stop and keep its
* time step below 1 ns there.
vlowbefore lowbefore 0 pulse(0 1 50n 0.5n 0.5n 49.5n 100n 26)
vlowafter lowafter 0 pulse(0 1 7550n 0.5n 0.5n 49.5n 100n 14)
venable enable 0 pwl(0 1 2560n 1 2560.5n 0 7560n 0 7560.5n 1)
bclock clockdrive 0 v=v(core)*(1-v(lowbefore)-v(lowafter))*v(enable)
rclock clockdrive clk 100

* LOGIC RESET
* Released once vddd is up
.param reset_end=1100n

* REFERENCE CURRENT
iref vbench iref 20u
rref vbench iref 100meg
cref iref 0 1p

* PHOTOCURRENT
* Code centre 128 (64.25 uA) throughout
ipd vbench inp 64.25u

* CONVERTER
xkeipipe vdd 0 vddd inp inn iref clk raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 keipipe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(vdd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
* Every node starts at 0 V with the supplies, so the operating point needs no pseudo-transient.
* Every latch resolves from balance as the supplies come up, and at ngspice's default tolerances
* the run stopped in the ramp, so this bench keeps the block benches' reltol and trtol
* (doc/design_notes.md). Trapezoidal integration, singular at two time constants of a
* regenerating latch where gear is at 1.5, takes fewer iterations at the same tolerances.
* A 10 ns step limit lets the stopped clock pass in large steps.
option method=trap reltol=1e-4 trtol=20
set xtrtol=20
tran 1n 8900n 0 10n
rusage all
wrdata startup.dat v(clk) v(vdd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
.endc
.end
