.subckt keipipe vdd vss vddd inp inn iref clk raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
* BIAS AND CLOCKS
xbias vdd vss iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias
xclkgen vdd vss vddd clk p1 p1b p2 p2b clkgen

* SAMPLE-AND-HOLD
xsha vdd vss inp inn s0p s0n p1 p1b bsha shaloop shaloop sha

* STAGES
* Odd stages track on p2 and even stages on p1. Each stage's comparators latch on its own phb.
xstage1 vdd vss s0p s0n s1p s1n p2 p2b bd1 bdac bc1 bc2 thr1 thr2 hi1 lo1 stage sink_units=2
xstage2 vdd vss s1p s1n s2p s2n p1 p1b bd2 bdac bc3 bc4 thr3 thr4 hi2 lo2 stage
xstage3 vdd vss s2p s2n s3p s3n p2 p2b bd3 bdac bc5 bc6 thr5 thr6 hi3 lo3 stage
xstage4 vdd vss s3p s3n s4p s4n p1 p1b bd4 bdac bc7 bc8 thr7 thr8 hi4 lo4 stage
xstage5 vdd vss s4p s4n s5p s5n p2 p2b bd5 bdac bc9 bc10 thr9 thr10 hi5 lo5 stage
xstage6 vdd vss s5p s5n s6p s6n p1 p1b bd6 bdac bc11 bc12 thr11 thr12 hi6 lo6 stage

* FLASH
xflash vdd vss s6p s6n p2b bfan bc13 bc14 bc15 thr13 thr14 f2 f1 f0 flash

* LEVEL SHIFTERS
xshift14 vdd vss vddd hi1 raw14 lshift
xshift13 vdd vss vddd lo1 raw13 lshift
xshift12 vdd vss vddd hi2 raw12 lshift
xshift11 vdd vss vddd lo2 raw11 lshift
xshift10 vdd vss vddd hi3 raw10 lshift
xshift9 vdd vss vddd lo3 raw9 lshift
xshift8 vdd vss vddd hi4 raw8 lshift
xshift7 vdd vss vddd lo4 raw7 lshift
xshift6 vdd vss vddd hi5 raw6 lshift
xshift5 vdd vss vddd lo5 raw5 lshift
xshift4 vdd vss vddd hi6 raw4 lshift
xshift3 vdd vss vddd lo6 raw3 lshift
xshift2 vdd vss vddd f2 raw2 lshift
xshift1 vdd vss vddd f1 raw1 lshift
xshift0 vdd vss vddd f0 raw0 lshift

* WIRE LOADS
* Estimated at 0.1 fF/um of Metal2: about 150 um between neighbouring blocks, 1.5 mm for each clock phase
* and 1 mm for a bias line.
cws0p s0p vss 15f
cws0n s0n vss 15f
cws1p s1p vss 15f
cws1n s1n vss 15f
cws2p s2p vss 15f
cws2n s2n vss 15f
cws3p s3p vss 15f
cws3n s3n vss 15f
cws4p s4p vss 15f
cws4n s4n vss 15f
cws5p s5p vss 15f
cws5n s5n vss 15f
cws6p s6p vss 15f
cws6n s6n vss 15f
cwp1 p1 vss 150f
cwp1b p1b vss 150f
cwp2 p2 vss 150f
cwp2b p2b vss 150f
cwbsha bsha vss 100f
cwbd1 bd1 vss 100f
cwbd2 bd2 vss 100f
cwbd3 bd3 vss 100f
cwbd4 bd4 vss 100f
cwbd5 bd5 vss 100f
cwbd6 bd6 vss 100f
cwbdac bdac vss 150f
cwbfan bfan vss 100f
cwbc1 bc1 vss 100f
cwbc2 bc2 vss 100f
cwbc3 bc3 vss 100f
cwbc4 bc4 vss 100f
cwbc5 bc5 vss 100f
cwbc6 bc6 vss 100f
cwbc7 bc7 vss 100f
cwbc8 bc8 vss 100f
cwbc9 bc9 vss 100f
cwbc10 bc10 vss 100f
cwbc11 bc11 vss 100f
cwbc12 bc12 vss 100f
cwbc13 bc13 vss 100f
cwbc14 bc14 vss 100f
cwbc15 bc15 vss 100f
cwthr1 thr1 vss 100f
cwthr2 thr2 vss 100f
cwthr3 thr3 vss 100f
cwthr4 thr4 vss 100f
cwthr5 thr5 vss 100f
cwthr6 thr6 vss 100f
cwthr7 thr7 vss 100f
cwthr8 thr8 vss 100f
cwthr9 thr9 vss 100f
cwthr10 thr10 vss 100f
cwthr11 thr11 vss 100f
cwthr12 thr12 vss 100f
cwthr13 thr13 vss 100f
cwthr14 thr14 vss 100f
cwhi1 hi1 vss 10f
cwlo1 lo1 vss 10f
cwhi2 hi2 vss 10f
cwlo2 lo2 vss 10f
cwhi3 hi3 vss 10f
cwlo3 lo3 vss 10f
cwhi4 hi4 vss 10f
cwlo4 lo4 vss 10f
cwhi5 hi5 vss 10f
cwlo5 lo5 vss 10f
cwhi6 hi6 vss 10f
cwlo6 lo6 vss 10f
cwf2 f2 vss 10f
cwf1 f1 vss 10f
cwf0 f0 vss 10f
cwshaloop shaloop vss 5f
.ends keipipe
