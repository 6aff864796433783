.subckt doubler vdd vss inp inn outp outn c1p c1n c2p c2n ph phb dhi dlo ibias dacbias loopout loopin sink_units=8

* BIAS
* ibias diode, L 20 um, drawn as two series halves within the model's 10 um limit so
* that the lower half works in triode. The DAC units share the same construction.
Xbias_top ibias ibias bias_mid vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
Xbias_bot bias_mid ibias vss vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
* 10 uA copies for the PMOS and output cascode bias
Xpbias_top vpb ibias pbias_mid vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
Xpbias_bot pbias_mid ibias vss vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
Xcbias_top vcp ibias cbias_mid vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
Xcbias_bot cbias_mid ibias vss vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
* PMOS bias diode, wide so that its copies need little headroom
Xpdiode vpb vpb vdd vdd sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* output cascode bias, a cascode replica at mirror density over a narrow device in
* triode, so the mirror devices keep about 0.4 V whatever their threshold
Xcdrop vcp_mid vcp vdd vdd sg13_hv_pmos w=1u l=1.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcdiode vcp vcp vcp_mid vdd sg13_hv_pmos w=7.1u l=1u ng=1 ad=2.414p as=2.414p pd=14.88u ps=14.88u
* tail bias diode at the density of a 96 uA tail unit. The tails' 8 pF of gate took 140 ns
* to recover on 10 uA after the V-I pair's first track, so the diode runs at 40 uA.
Xtsource vt vpb vdd vdd sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xtdiode vt vt vss vss sg13_hv_nmos w=38.4u l=4u ng=4 ad=7.296p as=10.18p pd=39.92u ps=59.72u
* fixed sink bias, one 15 uA sink unit
Xfsource vf vpb vdd vdd sg13_hv_pmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
Xfdiode vf vf vss vss sg13_hv_nmos w=11u l=8u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u
* tail reference (10.5k) and cascode gate. The replica runs at three times the cascode
* density, so the drains sit 10k x 40 uA plus one overdrive above the tail node. At 10 uA
* through 82k the cascode gates (about 6 pF) took 400 ns to settle after power-up, so the
* replica runs at 40 uA through a quarter of the resistance.
Xnsource vcn vpb vdd vdd sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xndiode vcn vcn vr2 vss sg13_hv_nmos w=11.2u l=2u ng=2 ad=2.128p as=3.808p pd=11.96u ps=23.76u
Xrmargin vr2 vref vss rppd w=0.5e-6 l=19.25e-6
Xrref vref vss vss rppd w=0.5e-6 l=20.25e-6
* bypass the reference and the cascode gates against the sense pair's gate coupling
Xcref vref vss cap_cmim w=26e-6 l=26e-6
Xccas vcn vss cap_cmim w=36e-6 l=36e-6

* I-V PAIR
* I-V diodes, W/L 16 for 0.33 V overdrive at Ie, L 3 um trades matching against settling
Xiv_p dp inp vs vss sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
Xiv_n dn inn vs vss sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
* cascodes, so that the I-V drains sit where the V-I drains do
Xivc_p inp vcn dp vss sg13_hv_nmos w=80u l=2u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.12u
Xivc_n inn vcn dn vss sg13_hv_nmos w=80u l=2u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.12u
* quarter-size copies for the comparators, one finger of the I-V device each
Xcopy1_p e1p inp vs vss sg13_hv_nmos w=12u l=3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xcopy1_n e1n inn vs vss sg13_hv_nmos w=12u l=3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xcopy2_p e2p inp vs vss sg13_hv_nmos w=12u l=3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xcopy2_n e2n inn vs vss sg13_hv_nmos w=12u l=3u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* copy cascodes, one finger of the I-V cascode each
Xcopyc1_p c1p vcn e1p vss sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
Xcopyc1_n c1n vcn e1n vss sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
Xcopyc2_p c2p vcn e2p vss sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
Xcopyc2_n c2n vcn e2n vss sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* I-V tail, three 96 uA units (2Ie for the diodes, Ie for the copies)
Xivt1 vs vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u
Xivt2 vs vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u
Xivt3 vs vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u

* SWITCHES
* transmission gates, small for low charge. The PMOS is twice the NMOS because at
* slow the held gates sit near 1.5 V and only the PMOS conducts.
Xswn_p inp ph gp vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xswp_p inp phb gp vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xswn_n inn ph gn vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xswp_n inn phb gn vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* half-size dummies on the held gates
Xdmn_p gp phb gp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdmp_p gp ph gp vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdmn_n gn phb gn vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdmp_n gn ph gn vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* V-I PAIR
* two copies of the I-V device per side hold twice the I-V current
Xvi1_p hp gp vsh vss sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
Xvi2_p hp gp vsh vss sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
Xvi1_n hn gn vsh vss sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
Xvi2_n hn gn vsh vss sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
* cascodes at twice the I-V cascode
Xvic_p ap vcn hp vss sg13_hv_nmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163.04u ps=203.64u
Xvic_n an vcn hn vss sg13_hv_nmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163.04u ps=203.64u
* V-I tail, four 96 uA units
Xvit1 vsh vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u
Xvit2 vsh vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u
Xvit3 vsh vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u
Xvit4 vsh vt vss vss sg13_hv_nmos w=92u l=4u ng=4 ad=17.48p as=24.38p pd=93.52u ps=140.12u

* OUTPUT MIRROR
* mirror pairs, W/L 120 for headroom at 384 uA, L 2 um for 0.2% matching
Xmin_p mp ap vdd vdd sg13_hv_pmos w=240u l=2u ng=8 ad=45.6p as=54.6p pd=243.04u ps=303.64u
Xmout_p op ap vdd vdd sg13_hv_pmos w=240u l=2u ng=8 ad=45.6p as=54.6p pd=243.04u ps=303.64u
Xmin_n mn an vdd vdd sg13_hv_pmos w=240u l=2u ng=8 ad=45.6p as=54.6p pd=243.04u ps=303.64u
Xmout_n on an vdd vdd sg13_hv_pmos w=240u l=2u ng=8 ad=45.6p as=54.6p pd=243.04u ps=303.64u
* cascodes, L 1 um so that the mirror ratio holds against the output voltage
Xmcin_p ap vcp mp vdd sg13_hv_pmos w=160u l=1u ng=8 ad=30.4p as=36.4p pd=163.04u ps=203.64u
Xmcout_p outp vcp op vdd sg13_hv_pmos w=160u l=1u ng=8 ad=30.4p as=36.4p pd=163.04u ps=203.64u
Xmcin_n an vcp mn vdd sg13_hv_pmos w=160u l=1u ng=8 ad=30.4p as=36.4p pd=163.04u ps=203.64u
Xmcout_n outn vcp on vdd sg13_hv_pmos w=160u l=1u ng=8 ad=30.4p as=36.4p pd=163.04u ps=203.64u

* DAC
* 32 uA units on the DAC line that all six stages share, L 20 um for 0.05 uA matching
Xdaca_top dac_a dacbias daca_mid vss sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
Xdaca_bot daca_mid dacbias vss vss sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
Xdacb_top dac_b dacbias dacb_mid vss sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
Xdacb_bot dacb_mid dacbias vss vss sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
* steering switches, small since each carries one 32 uA unit
Xsta_p steer_ap sel_ap dac_a vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xsta_n steer_an sel_an dac_a vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xstb_p steer_bp sel_bp dac_b vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xstb_n steer_bn sel_bn dac_b vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cascodes above the switches at I-V cascode density
Xdca_p ap vcn steer_ap vss sg13_hv_nmos w=26.7u l=2u ng=1 ad=9.078p as=9.078p pd=54.08u ps=54.08u
Xdca_n an vcn steer_an vss sg13_hv_nmos w=26.7u l=2u ng=1 ad=9.078p as=9.078p pd=54.08u ps=54.08u
Xdcb_p ap vcn steer_bp vss sg13_hv_nmos w=26.7u l=2u ng=1 ad=9.078p as=9.078p pd=54.08u ps=54.08u
Xdcb_n an vcn steer_bn vss sg13_hv_nmos w=26.7u l=2u ng=1 ad=9.078p as=9.078p pd=54.08u ps=54.08u

* STEERING LOGIC
* unit A to the n side when dhi and phb, minimum gates
Xnanda_p1 sel_ap dhi vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnanda_p2 sel_ap phb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnanda_n1 sel_ap dhi nanda_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xnanda_n2 nanda_mid phb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xinva_p sel_an sel_ap vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xinva_n sel_an sel_ap vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* unit B to the n side when dlo or ph, series PMOS doubled
Xnorb_p1 norb_mid dlo vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xnorb_p2 sel_bp ph norb_mid vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xnorb_n1 sel_bp dlo vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xnorb_n2 sel_bp ph vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xinvb_p sel_bn sel_bp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xinvb_n sel_bn sel_bp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* COMMON-MODE LOOP
* amplifier tail, fourteen PMOS bias units (140 uA)
Xatail amp_tail vpb vdd vdd sg13_hv_pmos w=140u l=1u ng=14 ad=26.6p as=29.6p pd=145.32u ps=165.92u
* sense pair in moderate inversion for transconductance, its unused half into a diode
Xsense_s amp_dump vs amp_tail vdd sg13_hv_pmos w=60u l=0.4u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
Xsense_r loopout vref amp_tail vdd sg13_hv_pmos w=60u l=0.4u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
Xdump amp_dump amp_dump vss vss sg13_hv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* fixed sink takes 67 of the 70 uA, so the diode runs near 3 uA
Xfixed loopout vt vss vss sg13_hv_nmos w=33.3u l=2u ng=1 ad=11.32p as=11.32p pd=67.28u ps=67.28u
Xdiode loopout loopout vss vss sg13_hv_nmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* windup clamp, a PMOS on its own well. Over range an input side takes up to 448 uA, loopout
* ran to 1.8 V and the loop sinks held both inputs down for a period after the return. 40/1
* holds loopout near 1.25 V at fast and carries about 1.3 uA there at its normal level, which
* the loop supplies.
Xclamp vss vref loopout loopout sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* lag network, 7.5 kOhm and 10.4 pF, so the gain above 2 MHz is a ninth of the DC gain
Xlag loopout lag_mid vss rppd w=0.5e-6 l=14.6e-6
Xclag lag_mid vss cap_cmim w=83.3e-6 l=83.3e-6

* INPUT SINKS
* Their mismatch adds straight to the signal, so most of the upstream excess goes to long
* fixed sinks of 15 uA units and the loop drives only about 9 uA. sink_units is 2 behind the
* sha (140 uA inputs) and 8 behind a stage (224 uA inputs), and must be even.
Xfix_p sink_p vf vss vss sg13_hv_nmos w={sink_units*11u} l=8u ng={sink_units} ad={sink_units*2.09p}
+ as={7.48p+(sink_units/2-1)*4.18p} pd={sink_units*11.38u} ps={45.36u+(sink_units/2-1)*22.76u}
Xfix_n sink_n vf vss vss sg13_hv_nmos w={sink_units*11u} l=8u ng={sink_units} ad={sink_units*2.09p}
+ as={7.48p+(sink_units/2-1)*4.18p} pd={sink_units*11.38u} ps={45.36u+(sink_units/2-1)*22.76u}
* loop sinks, three diode units each, long and narrow for low gm and small gate area
Xsink_p sink_p loopin vss vss sg13_hv_nmos w=4.5u l=3u ng=3 ad=1.08p as=1.08p pd=7.44u ps=7.44u
Xsink_n sink_n loopin vss vss sg13_hv_nmos w=4.5u l=3u ng=3 ad=1.08p as=1.08p pd=7.44u ps=7.44u
Xsinkc_p inp vcn sink_p vss sg13_hv_nmos w=19u l=1u ng=2 ad=3.61p as=6.46p pd=19.76u ps=39.36u
Xsinkc_n inn vcn sink_n vss sg13_hv_nmos w=19u l=1u ng=2 ad=3.61p as=6.46p pd=19.76u ps=39.36u

.ends
