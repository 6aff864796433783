.subckt bias vdd vss iref sha doubler1 doubler2 doubler3 doubler4 doubler5 doubler6 fanout ccmp1 ccmp2 ccmp3 ccmp4 ccmp5 ccmp6 ccmp7 ccmp8 ccmp9 ccmp10 ccmp11 ccmp12 ccmp13 ccmp14 ccmp15 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 dac

* REFERENCE DIODE
* 17.5 kOhm lifts the cascode gate so that the main device keeps 0.3 V across it
XRref iref vbn vss rppd w=0.5u l=33.8u
* Five threshold units, 80/4 at 1 uA/sq under an 80/1 cascode
XMrefcas vbn iref nref vss sg13_hv_nmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
XMrefmain nref vbn vss vss sg13_hv_nmos w=80u l=4u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u

* PMOS DIODE
* Five threshold units feed 20 uA to the PMOS diode. The PMOS gate line carries about 5 pF
* and is pulled up with vdd at power-up, so the feed sets how fast the block lines wake.
XMfeedmain nfeed vbn vss vss sg13_hv_nmos w=80u l=4u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
XMfeedcas vcp iref nfeed vss sg13_hv_nmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
* 15 kOhm leaves 0.3 V across every PMOS main device
XRpd vbp vcp vss rppd w=0.5u l=29.1u
* Ten fingers, two block lines at their density
XMpdcas vbp vcp pdc vdd sg13_hv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMpdmain pdc vbp vdd vdd sg13_hv_pmos w=100u l=2u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* BLOCK LINES
* Five fingers each, 50/2 mains and 50/0.5 cascodes at low density for the 0.6 V compliance
XMmsha pmsha vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcsha sha vcp pmsha vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmdoubler1 pmdoubler1 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcdoubler1 doubler1 vcp pmdoubler1 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmdoubler2 pmdoubler2 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcdoubler2 doubler2 vcp pmdoubler2 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmdoubler3 pmdoubler3 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcdoubler3 doubler3 vcp pmdoubler3 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmdoubler4 pmdoubler4 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcdoubler4 doubler4 vcp pmdoubler4 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmdoubler5 pmdoubler5 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcdoubler5 doubler5 vcp pmdoubler5 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmdoubler6 pmdoubler6 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcdoubler6 doubler6 vcp pmdoubler6 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmfanout pmfanout vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcfanout fanout vcp pmfanout vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp1 pmccmp1 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp1 ccmp1 vcp pmccmp1 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp2 pmccmp2 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp2 ccmp2 vcp pmccmp2 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp3 pmccmp3 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp3 ccmp3 vcp pmccmp3 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp4 pmccmp4 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp4 ccmp4 vcp pmccmp4 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp5 pmccmp5 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp5 ccmp5 vcp pmccmp5 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp6 pmccmp6 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp6 ccmp6 vcp pmccmp6 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp7 pmccmp7 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp7 ccmp7 vcp pmccmp7 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp8 pmccmp8 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp8 ccmp8 vcp pmccmp8 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp9 pmccmp9 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp9 ccmp9 vcp pmccmp9 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp10 pmccmp10 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp10 ccmp10 vcp pmccmp10 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp11 pmccmp11 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp11 ccmp11 vcp pmccmp11 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp12 pmccmp12 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp12 ccmp12 vcp pmccmp12 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp13 pmccmp13 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp13 ccmp13 vcp pmccmp13 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp14 pmccmp14 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp14 ccmp14 vcp pmccmp14 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMmccmp15 pmccmp15 vbp vdd vdd sg13_hv_pmos w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMcccmp15 ccmp15 vcp pmccmp15 vdd sg13_hv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u

* DAC REFERENCE
* One 128 uA line into a diode of four DAC units. Its gate line feeds the units of all six
* stages, so that an error of this line is a gain error common to every stage. The line carries
* the gates of sixteen units (about 40 pF), and four units at the units' density settle it with
* about 100 ns where one unit took about 370 ns. The source has its own PMOS diode so that its
* gates stay off vbp.
* Five threshold units, 20 uA as the block lines' feed
XMdacfeedmain ndacfeed vbn vss vss sg13_hv_nmos w=80u l=4u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
XMdacfeedcas vcpdac iref ndacfeed vss sg13_hv_nmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
* 15 kOhm, 0.3 V across the PMOS main devices
XRpddac vbpdac vcpdac vss rppd w=0.5u l=29.1u
* Two block lines at their density, as the PMOS diode
XMpddaccas vbpdac vcpdac pddc vdd sg13_hv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMpddacmain pddc vbpdac vdd vdd sg13_hv_pmos w=100u l=2u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
* 64 fingers at 2 uA each, the density of the diode above
XMmdac pmdac vbpdac vdd vdd sg13_hv_pmos w=640u l=2u ng=64 ad=121.6p as=124.6p pd=664.32u ps=684.92u
XMcdac dac vcpdac pmdac vdd sg13_hv_pmos w=640u l=0.5u ng=64 ad=121.6p as=124.6p pd=664.32u ps=684.92u
* Four DAC units in one stack, 32 uA each
XMdac_top dac dac dac_mid vss sg13_hv_nmos w=163.84u l=10u ng=64 ad=31.1296p as=31.8976p pd=188.16u ps=193.88u
XMdac_bot dac_mid dac vss vss sg13_hv_nmos w=163.84u l=10u ng=64 ad=31.1296p as=31.8976p pd=188.16u ps=193.88u

* THRESHOLD LINES
* One unit each, 16/4 mains (64 um2, about 1% sigma) and 16/1 cascodes
XMmthr1 nmthr1 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr1 thr1 iref nmthr1 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr2 nmthr2 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr2 thr2 iref nmthr2 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr3 nmthr3 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr3 thr3 iref nmthr3 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr4 nmthr4 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr4 thr4 iref nmthr4 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr5 nmthr5 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr5 thr5 iref nmthr5 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr6 nmthr6 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr6 thr6 iref nmthr6 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr7 nmthr7 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr7 thr7 iref nmthr7 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr8 nmthr8 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr8 thr8 iref nmthr8 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr9 nmthr9 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr9 thr9 iref nmthr9 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr10 nmthr10 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr10 thr10 iref nmthr10 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr11 nmthr11 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr11 thr11 iref nmthr11 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmthr12 nmthr12 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMcthr12 thr12 iref nmthr12 vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* Two units each
XMmthr13 nmthr13 vbn vss vss sg13_hv_nmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMcthr13 thr13 iref nmthr13 vss sg13_hv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMmthr14 nmthr14 vbn vss vss sg13_hv_nmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMcthr14 thr14 iref nmthr14 vss sg13_hv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

.ends bias
