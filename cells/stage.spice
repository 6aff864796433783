.subckt stage vdd vss inp inn outp outn ph phb bdoubler bdac bhi blo thrhi thrlo hi lo sink_units=8
* MEMORY AND COPIES
* The hi comparator's inn and the lo comparator's inp carry the 4 uA threshold sinks, so those nets take the threshold ports' names.
xdoubler vdd vss inp inn outp outn c1p thrhi thrlo c2n ph phb hi lo bdoubler bdac loop loop doubler sink_units={sink_units}

* COMPARATORS
xhi vdd vss c1p thrhi phb hi hib bhi ccmp
xlo vdd vss thrlo c2n phb lo lob blo ccmp

* WIRE LOADS
* Estimated at 0.1 fF/um of Metal2 over 50 to 100 um between the doubler and its comparators.
cw1 c1p vss 8f
cw2 thrhi vss 8f
cw3 thrlo vss 8f
cw4 c2n vss 8f
cw5 hi vss 10f
cw6 lo vss 10f
cw7 loop vss 5f
.ends stage
