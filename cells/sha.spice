.subckt sha vdd vss inp inn outp outn ph phb ibias loopout loopin

* BIAS
* 7/2 is one finger of the tails, so every sink is a whole number of 10 uA units
XMbias ibias ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMsinkp vbp ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMsinkc vcasp ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* Sits on the filtered tail gate, so that the held side's PMOS cascode line misses the input's kicks
XMsinkch vcasph biasvi vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* 10/2 sources for 10 uA at 0.3 V saturation voltage, four of them for the 40 uA of vref
XMbp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsrcref vref vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMsrccas vcasn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsrccash vcasnh vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* CM REFERENCE
* Replica of sixteen I-V fingers at their current density, on 11.5 kOhm so that the tails sit near
* 0.46 V. At 10 uA on 46 kOhm vref and the inputs' common mode settled with about 200 ns after
* power-up, and a drifting input common mode upset the codes for ten periods.
XMrefdiode vref vref rtail vss sg13_hv_nmos w=256u l=2u ng=16 ad=48.64p as=53.44p pd=262.1u ps=294.7u
XRtail rtail vss vss rppd w=0.5u l=22.4u
* 2 pF keeps the sense pair's gate coupling off vref. Drawn as two units, each half the capacitance
* of one 36.5 um square with its perimeter.
XCref1 vref vss cap_cmim w=25.79u l=25.79u
XCref2 vref vss cap_cmim w=25.79u l=25.79u

* NMOS CASCODE BIAS
* Replica of two cascode fingers on 75 kOhm, for pair drains near 0.8 V. The I-V cascodes' sources
* follow the input and kick their gate line by about 4 mV on a full-scale step, so the V-I cascodes
* take vcasnh from an identical replica of their own.
XMcasdiode vcasn vcasn rcas vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XRcas rcas vss vss rppd w=0.5u l=147u
XMcasdiodeh vcasnh vcasnh rcash vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XRcash rcash vss vss rppd w=0.5u l=147u

* PMOS CASCODE BIAS
* Replica of two cascode fingers below 75 kOhm. The output mirrors run near 0.45 V of overdrive and
* need 0.6 V across them at fast, and the load cascodes still keep 0.3 V of margin at slow.
* The load cascodes keep vcasp, and the output mirror cascodes take vcasph from a second replica.
XRcasp vdd rcasp vss rppd w=0.5u l=146u
XMcasp vcasp vcasp rcasp vdd sg13_hv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XRcasph vdd rcasph vss rppd w=0.5u l=146u
XMcasph vcasph vcasph rcasph vdd sg13_hv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* TAILS
* 28 units, 280 uA each, with 0.2 V of margin at slow
XMtailiv tailiv ibias vss vss sg13_hv_nmos w=196u l=2u ng=28 ad=37.24p as=39.34p pd=206.64u ps=221.24u
* The V-I tail's gate hangs on ibias through 33 kOhm and 2 pF (about 150 ns with the gate), so that
* the I-V tail's drain kick on ibias reaches the held pair filtered. No DC current flows in the
* resistor, so the tails stay matched.
XRfilt ibias biasvi vss rppd w=0.5u l=64u
XCfilt1 biasvi vss cap_cmim w=25.79u l=25.79u
XCfilt2 biasvi vss cap_cmim w=25.79u l=25.79u
XMtailvi tailvi biasvi vss vss sg13_hv_nmos w=196u l=2u ng=28 ad=37.24p as=39.34p pd=206.64u ps=221.24u

* I-V PAIR
* 896/2 for 2.3 mS at 140 uA. The area (1800 um2) and L = 2 um hold the two pairs' offset near 0.8 uA
* sigma, and 8 um fingers keep the gate-resistance noise low.
XMivp ivdp inp tailiv vss sg13_hv_nmos w=896u l=2u ng=112 ad=170.2p as=172.6p pd=938.6u ps=955.2u
XMivn ivdn inn tailiv vss sg13_hv_nmos w=896u l=2u ng=112 ad=170.2p as=172.6p pd=938.6u ps=955.2u
* 224/1 cascodes, so that the V-I drains follow and the pair keeps 0.1 V of margin at fast
XMivcp inp vcasn ivdp vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.6u ps=251.2u
XMivcn inn vcasn ivdn vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.6u ps=251.2u

* TRACK SWITCHES
* 16/0.45 and 32/0.4. At slow the held gates sit near 1.4 V, where the NMOS is nearly off, and a smaller
* PMOS left the held gate lagging the input by 7 ns.
XMswnp inp ph holdp vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMswpp inp phb holdp vdd sg13_hv_pmos w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMswnn inn ph holdn vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMswpn inn phb holdn vdd sg13_hv_pmos w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* Off copies of the switches from the other input. The drawn switches put about 9 fF of stripe
* capacitance between each held gate and its own input, and these make it common to both sides.
XMcrossnp inp vss holdn vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcrosspp inp vdd holdn vdd sg13_hv_pmos w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMcrossnn inn vss holdp vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcrosspn inn vdd holdp vdd sg13_hv_pmos w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* Half-size dummies, clocked in antiphase
XMdmnp holdp phb holdp vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdmpp holdp ph holdp vdd sg13_hv_pmos w=16u l=0.4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMdmnn holdn phb holdn vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMdmpn holdn ph holdn vdd sg13_hv_pmos w=16u l=0.4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* HOLD CAPACITORS
* 1.5 pF in two units beside about 3 pF of V-I gate. More capacitance cuts the held kT/C noise, but the
* charge it shares with the input at each sample then takes longer to settle than a full-scale step allows.
XChp1 holdp vss cap_cmim w=22.4u l=22.4u
XChp2 holdp vss cap_cmim w=22.4u l=22.4u
XChn1 holdn vss cap_cmim w=22.4u l=22.4u
XChn2 holdn vss cap_cmim w=22.4u l=22.4u

* V-I PAIR
* Same devices and cascodes as the I-V pair
XMvip vidp holdp tailvi vss sg13_hv_nmos w=896u l=2u ng=112 ad=170.2p as=172.6p pd=938.6u ps=955.2u
XMvin vidn holdn tailvi vss sg13_hv_nmos w=896u l=2u ng=112 ad=170.2p as=172.6p pd=938.6u ps=955.2u
XMvicp mirp vcasnh vidp vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.6u ps=251.2u
XMvicn mirn vcasnh vidn vss sg13_hv_nmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.6u ps=251.2u

* OUTPUT MIRRORS
* 120/5 at 0.45 V of overdrive cut the mirrors' noise by a third and their offset from 1.3 to 0.25 uA
* sigma against 112/1
XMmirp pcp mirp vdd vdd sg13_hv_pmos w=120u l=5u ng=10 ad=22.8p as=26.4p pd=123.8u ps=148.4u
XMmirn pcn mirn vdd vdd sg13_hv_pmos w=120u l=5u ng=10 ad=22.8p as=26.4p pd=123.8u ps=148.4u
XMoutp pop mirp vdd vdd sg13_hv_pmos w=120u l=5u ng=10 ad=22.8p as=26.4p pd=123.8u ps=148.4u
XMoutn pon mirn vdd vdd sg13_hv_pmos w=120u l=5u ng=10 ad=22.8p as=26.4p pd=123.8u ps=148.4u
* 224/1 cascodes, wide for headroom at fast and long to hold the output ratio
XMmircp mirp vcasph pcp vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMmircn mirn vcasph pcn vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMoutcp outp vcasph pop vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u
XMoutcn outn vcasph pon vdd sg13_hv_pmos w=224u l=1u ng=28 ad=42.56p as=44.96p pd=234.64u ps=251.24u

* CM AMPLIFIER
* 80/1 pairs near weak inversion for a loop transconductance above 2 mS at every corner
XMsensep vdd inp atail vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XMsensen vdd inn atail vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XMrefp loopout vref atail vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XMrefn loopout vref atail vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
* 200 uA tail, twenty units
XMatail atail ibias vss vss sg13_hv_nmos w=140u l=2u ng=20 ad=26.6p as=28.7p pd=147.6u ps=162.2u
* 70 uA keeps the amplifier near balance at 128 uA of photocurrent, where the pair drains have least margin
XMfix loopout vbp vdd vdd sg13_hv_pmos w=70u l=2u ng=7 ad=14.8p as=14.8p pd=82.96u ps=82.96u
* 48/1, half a load, so that the loopout pole stays well above the 15 MHz crossover
XMlddiode loopout loopout vdd vdd sg13_hv_pmos w=48u l=1u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u

* CM LOADS
* 96/1 carries up to 108 uA. The area and L = 1 um keep the pair's mismatch near 0.4 uA.
XMloadp loadcp loopin vdd vdd sg13_hv_pmos w=96u l=1u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u
XMloadn loadcn loopin vdd vdd sg13_hv_pmos w=96u l=1u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u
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
