* SUPPLIES
* The photodiode and the reference sources hang from their own bench supply, so the currents
* of vdd and vddd belong to the macro alone.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* CLOCK
* clk starts high, so that the sha tracks in the operating point and wakes in the first period.
vclock clocksource 0 pulse({vddd} 0 50n 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100

* LOGIC RESET
* Released after the first clock edges, in the decks that co-simulate the logic
.param reset_end=250n

* REFERENCE CURRENT
iref vbench iref 20u
rref vbench iref 100meg
cref iref 0 1p
