* STAGE AS A LOAD
* A stage whose outputs are not measured: its own doubler, with each comparator replaced by the
* input diodes that its copies and threshold sinks feed. The input node is the stage's. The
* decision is held at 0, so the DAC sits at mid scale in both phases. Wire loads as in
* cells/stage.spice.
.subckt stage_load vdd vss inp inn outp outn ph phb bdoubler bdac thrhi thrlo sink_units=8
xdoubler vdd vss inp inn outp outn c1p thrhi thrlo c2n ph phb vss vdd bdoubler bdac loop loop doubler sink_units={sink_units}
xhi_p c1p c1p vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xhi_n thrhi thrhi vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xlo_p thrlo thrlo vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xlo_n c2n c2n vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
cw1 c1p vss 8f
cw2 thrhi vss 8f
cw3 thrlo vss 8f
cw4 c2n vss 8f
cw7 loop vss 5f
.ends stage_load
