* CLOCK LOADS
* The gates that one block hangs on its phase lines, sized as in cells/sha.spice, cells/doubler.spice
* and cells/ccmp.spice. Switch channels sit at the level of the signal node they connect (node).
* The steering gates run with dhi high and dlo low, so they switch with the phases.

.subckt sha_clock_load vdd vss ph phb node
xswitch_np node ph node vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswitch_nn node ph node vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswitch_pp node phb node vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xswitch_pn node phb node vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdummy_np node phb node vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdummy_nn node phb node vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdummy_pp node ph node vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdummy_pn node ph node vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends sha_clock_load

.subckt doubler_clock_load vdd vss ph phb node
* track switches and dummies
xswitch_np node ph node vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xswitch_nn node ph node vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xswitch_pp node phb node vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswitch_pn node phb node vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdummy_np node phb node vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdummy_nn node phb node vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdummy_pp node ph node vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdummy_pn node ph node vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* steering gates and the switches they drive
xnanda_p1 sel_ap vdd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnanda_p2 sel_ap phb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnanda_n1 sel_ap vdd nanda_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnanda_n2 nanda_mid phb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinva_p sel_an sel_ap vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinva_n sel_an sel_ap vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnorb_p1 norb_mid vss vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnorb_p2 sel_bp ph norb_mid vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnorb_n1 sel_bp vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnorb_n2 sel_bp ph vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvb_p sel_bn sel_bp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinvb_n sel_bn sel_bp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer_ap vss sel_ap vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsteer_an vss sel_an vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsteer_bp vss sel_bp vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsteer_bn vss sel_bn vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends doubler_clock_load

.subckt ccmp_clock_load vdd vss lat
xlat_inverter_p lat_b lat vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlat_inverter_n lat_b lat vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset vss lat_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdelay1_p lat_d lat_b vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdelay1_n lat_d lat_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdelay2_p enable_b lat_d vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdelay2_n enable_b lat_d vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenable vdd enable_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends ccmp_clock_load

* KEIPIPE'S PHASE LINES
* The sha and stages 2, 4 and 6 on p1 and p1b, stages 1, 3 and 5 on p2 and p2b. Stage
* comparators latch on their stage's phb and the flash on p2b. Wire loads as in cells/keipipe.spice.
.subckt phase_loads vdd vss p1 p1b p2 p2b shanode stagenode
xsha vdd vss p1 p1b shanode sha_clock_load
xdoubler2 vdd vss p1 p1b stagenode doubler_clock_load
xdoubler4 vdd vss p1 p1b stagenode doubler_clock_load
xdoubler6 vdd vss p1 p1b stagenode doubler_clock_load
xdoubler1 vdd vss p2 p2b stagenode doubler_clock_load
xdoubler3 vdd vss p2 p2b stagenode doubler_clock_load
xdoubler5 vdd vss p2 p2b stagenode doubler_clock_load
xhi2 vdd vss p1b ccmp_clock_load
xlo2 vdd vss p1b ccmp_clock_load
xhi4 vdd vss p1b ccmp_clock_load
xlo4 vdd vss p1b ccmp_clock_load
xhi6 vdd vss p1b ccmp_clock_load
xlo6 vdd vss p1b ccmp_clock_load
xhi1 vdd vss p2b ccmp_clock_load
xlo1 vdd vss p2b ccmp_clock_load
xhi3 vdd vss p2b ccmp_clock_load
xlo3 vdd vss p2b ccmp_clock_load
xhi5 vdd vss p2b ccmp_clock_load
xlo5 vdd vss p2b ccmp_clock_load
xflash1 vdd vss p2b ccmp_clock_load
xflash2 vdd vss p2b ccmp_clock_load
xflash3 vdd vss p2b ccmp_clock_load
cwp1 p1 vss 150f
cwp1b p1b vss 150f
cwp2 p2 vss 150f
cwp2b p2b vss 150f
.ends phase_loads
