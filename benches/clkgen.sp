keipipe clkgen: non-overlap of the phases into the whole macro's clock load
.include benches/clock_load.spice

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vclock clocksource 0 pulse({vddd} 0 50n 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100

* CLOCK GENERATOR AND ITS LOAD
* The switch channels sit near the levels of the sha's and the stages' input nodes.
xclkgen vdd 0 vddd clk p1 p1b p2 p2b clkgen
vshanode shanode 0 1.2
vstagenode stagenode 0 1.4
xloads vdd 0 p1 p1b p2 p2b shanode stagenode phase_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(p1) v(p1b) v(p2) v(p2b)
* The keepers are bistable, so the operating point comes from a short pseudo-transient.
optran 0 0 0 1n 200n 0
tran 1n 500n
wrdata clkgen.dat v(clk) v(p1) v(p1b) v(p2) v(p2b)
.endc
.end
