.subckt sha vdd vss inp inn outp outn ph phb ibias loopout loopin

* BIAS
* 7/2 is one finger of the tails, so every sink is a whole number of 10 uA units
XMbias ibias ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMsinkp vbp ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMsinkc vcasp ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* 10/2 sources for 10 uA at 0.3 V saturation voltage
XMbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsrcref vref vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsrccas vcasn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* CM REFERENCE
* Replica of two I-V fingers at their current density, on 42 kOhm so that the tails sit near 0.42 V
XMrefdiode vref vref rtail vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XRtail rtail vss vss rppd w=0.5u l=81.7u
* 2 pF keeps the sense pair's gate coupling off vref, which otherwise costs 10 degrees of phase margin.
* Drawn as two units, each half the capacitance of one 36.5 um square with its perimeter.
XCref1 vref vss cap_cmim w=25.79u l=25.79u
XCref2 vref vss cap_cmim w=25.79u l=25.79u

* NMOS CASCODE BIAS
* Replica of one cascode finger on 75 kOhm, for pair drains near 0.8 V
XMcasdiode vcasn vcasn rcas vss sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRcas rcas vss vss rppd w=0.5u l=147u

* PMOS CASCODE BIAS
* Replica of two cascode fingers below 45 kOhm, for about 0.45 V across each mirror device
XRcasp vdd rcasp vss rppd w=0.5u l=87.5u
XMcasp vcasp vcasp rcasp vdd sg13_hv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* TAILS
* 28 units, 280 uA each, with 0.2 V of margin at slow
XMtailiv tailiv ibias vss vss sg13_hv_nmos w=196u l=2u ng=28 ad=37.24p as=39.34p pd=206.64u ps=221.24u
XMtailvi tailvi ibias vss vss sg13_hv_nmos w=196u l=2u ng=28 ad=37.24p as=39.34p pd=206.64u ps=221.24u

* I-V PAIR
* 224/1 for gm of 1.9 mS at 140 uA, so the input settles to 0.1% in about 50 ns
XMivp ivdp inp tailiv vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMivn ivdn inn tailiv vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
* 112/1 cascodes, long for gain because they set how well the V-I drains follow
XMivcp inp vcasn ivdp vss sg13_hv_nmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u
XMivcn inn vcasn ivdn vss sg13_hv_nmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u

* TRACK SWITCHES
* 4/0.45 and 8/0.4 settle the held gate in a few ns and inject little charge
XMswnp inp ph holdp vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMswpp inp phb holdp vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMswnn inn ph holdn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMswpn inn phb holdn vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Half-size dummies, clocked in antiphase
XMdmnp holdp phb holdp vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdmpp holdp ph holdp vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdmnn holdn phb holdn vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdmpn holdn ph holdn vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* HOLD CAPACITORS
* 1.3 pF, plus 0.7 pF of V-I gate, for 2 pF per held gate.
* Two units a side, drawn as a common-centroid checkerboard.
XChp1 holdp vss cap_cmim w=20.84u l=20.84u
XChp2 holdp vss cap_cmim w=20.84u l=20.84u
XChn1 holdn vss cap_cmim w=20.84u l=20.84u
XChn2 holdn vss cap_cmim w=20.84u l=20.84u

* V-I PAIR
* Same devices and cascodes as the I-V pair
XMvip vidp holdp tailvi vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMvin vidn holdn tailvi vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMvicp mirp vcasn vidp vss sg13_hv_nmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u
XMvicn mirn vcasn vidn vss sg13_hv_nmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u

* OUTPUT MIRRORS
* 112/1 keeps the saturation voltage below 0.3 V at 188 uA
XMmirp pcp mirp vdd vdd sg13_hv_pmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u
XMmirn pcn mirn vdd vdd sg13_hv_pmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u
XMoutp pop mirp vdd vdd sg13_hv_pmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u
XMoutn pon mirn vdd vdd sg13_hv_pmos w=112u l=1u ng=14 ad=21.28p as=23.68p pd=117.32u ps=133.92u
* 224/1 cascodes, wide for headroom at fast and long to hold the output ratio
XMmircp mirp vcasp pcp vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMmircn mirn vcasp pcn vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMoutcp outp vcasp pop vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMoutcn outn vcasp pon vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u

* CM AMPLIFIER
* 20/1 sense devices near weak inversion for gm
XMsensep vdd inp atail vss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMsensen vdd inn atail vss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMrefp loopout vref atail vss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMrefn loopout vref atail vss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* 80 uA tail, eight units
XMatail atail ibias vss vss sg13_hv_nmos w=56u l=2u ng=8 ad=10.64p as=12.74p pd=59.04u ps=73.64u
* 30 uA carries most of the reference side, so the diode takes a sixth of the load current and the loop keeps 2 mS at 44 uA of load
XMfix loopout vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
* 8/0.5, one sixth of a load
XMlddiode loopout loopout vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CM LOADS
* 48/0.5 carries 108 uA with 0.25 V margin, and is short to keep the loopout pole well above the 19 MHz crossover
XMloadp loadcp loopin vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u
XMloadn loadcn loopin vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u
* 72/0.5 cascodes keep the load current flat over the 0.2 V input swing. Eight fingers, so that
* the layout splits each into two equal units.
XMloadcp inp vcasp loadcp vdd sg13_hv_pmos w=72u l=0.5u ng=8 ad=13.68p as=16.38p pd=75.04u ps=93.64u
XMloadcn inn vcasp loadcn vdd sg13_hv_pmos w=72u l=0.5u ng=8 ad=13.68p as=16.38p pd=75.04u ps=93.64u

* MATCHING CAPACITOR
* 10 pF in two halves of four 28.81 um units, the largest the layout generator draws, with the
* capacitance of the 57.68 um squares they replace. The halves are interleaved as a checkerboard.
XCmatch1a inn vdd cap_cmim w=28.81u l=28.81u
XCmatch1b inn vdd cap_cmim w=28.81u l=28.81u
XCmatch1c inn vdd cap_cmim w=28.81u l=28.81u
XCmatch1d inn vdd cap_cmim w=28.81u l=28.81u
XCmatch2a inn vdd cap_cmim w=28.81u l=28.81u
XCmatch2b inn vdd cap_cmim w=28.81u l=28.81u
XCmatch2c inn vdd cap_cmim w=28.81u l=28.81u
XCmatch2d inn vdd cap_cmim w=28.81u l=28.81u

.ends sha
