keipipe bias: block and threshold line currents after a power-up from zero supply
.include benches/bias_load.spice

* SUPPLIES AND REFERENCE
* vdd ramps from 0 V over 1 us through 1 ohm onto its decoupling, while iref runs from the
* bench supply.
vsupply supply 0 pwl(0 0 100n 0 1100n {vdd})
rsupply supply vdd 1
cdecouple vdd 0 1n
vbench vbench 0 {vdd}
iref vbench iref 20u
rref vbench iref 100meg
cref iref 0 1p

* BIAS CELL
xbias vdd 0 iref sha_line doubler1_line doubler2_line doubler3_line doubler4_line doubler5_line doubler6_line fanout_line ccmp1_line ccmp2_line ccmp3_line ccmp4_line ccmp5_line ccmp6_line ccmp7_line ccmp8_line ccmp9_line ccmp10_line ccmp11_line ccmp12_line ccmp13_line ccmp14_line ccmp15_line thr1_line thr2_line thr3_line thr4_line thr5_line thr6_line thr7_line thr8_line thr9_line thr10_line thr11_line thr12_line thr13_line thr14_line dac_line bias

* LOADS
* Each line feeds its block's diode through a 0 V source that reads its current, and each
* threshold line sinks from a comparator's input diode.
vsha sha_line sha_input 0
xsha_load sha_input 0 sha_bias_load
cwsha sha_line 0 100f
vdoubler1 doubler1_line doubler1_input 0
xdoubler1_load doubler1_input 0 doubler_bias_load
cwdoubler1 doubler1_line 0 100f
vdoubler2 doubler2_line doubler2_input 0
xdoubler2_load doubler2_input 0 doubler_bias_load
cwdoubler2 doubler2_line 0 100f
vdoubler3 doubler3_line doubler3_input 0
xdoubler3_load doubler3_input 0 doubler_bias_load
cwdoubler3 doubler3_line 0 100f
vdoubler4 doubler4_line doubler4_input 0
xdoubler4_load doubler4_input 0 doubler_bias_load
cwdoubler4 doubler4_line 0 100f
vdoubler5 doubler5_line doubler5_input 0
xdoubler5_load doubler5_input 0 doubler_bias_load
cwdoubler5 doubler5_line 0 100f
vdoubler6 doubler6_line doubler6_input 0
xdoubler6_load doubler6_input 0 doubler_bias_load
cwdoubler6 doubler6_line 0 100f
vfanout fanout_line fanout_input 0
xfanout_load fanout_input 0 fanout_bias_load
cwfanout fanout_line 0 100f
vccmp1 ccmp1_line ccmp1_input 0
xccmp1_load ccmp1_input 0 ccmp_bias_load
cwccmp1 ccmp1_line 0 100f
vccmp2 ccmp2_line ccmp2_input 0
xccmp2_load ccmp2_input 0 ccmp_bias_load
cwccmp2 ccmp2_line 0 100f
vccmp3 ccmp3_line ccmp3_input 0
xccmp3_load ccmp3_input 0 ccmp_bias_load
cwccmp3 ccmp3_line 0 100f
vccmp4 ccmp4_line ccmp4_input 0
xccmp4_load ccmp4_input 0 ccmp_bias_load
cwccmp4 ccmp4_line 0 100f
vccmp5 ccmp5_line ccmp5_input 0
xccmp5_load ccmp5_input 0 ccmp_bias_load
cwccmp5 ccmp5_line 0 100f
vccmp6 ccmp6_line ccmp6_input 0
xccmp6_load ccmp6_input 0 ccmp_bias_load
cwccmp6 ccmp6_line 0 100f
vccmp7 ccmp7_line ccmp7_input 0
xccmp7_load ccmp7_input 0 ccmp_bias_load
cwccmp7 ccmp7_line 0 100f
vccmp8 ccmp8_line ccmp8_input 0
xccmp8_load ccmp8_input 0 ccmp_bias_load
cwccmp8 ccmp8_line 0 100f
vccmp9 ccmp9_line ccmp9_input 0
xccmp9_load ccmp9_input 0 ccmp_bias_load
cwccmp9 ccmp9_line 0 100f
vccmp10 ccmp10_line ccmp10_input 0
xccmp10_load ccmp10_input 0 ccmp_bias_load
cwccmp10 ccmp10_line 0 100f
vccmp11 ccmp11_line ccmp11_input 0
xccmp11_load ccmp11_input 0 ccmp_bias_load
cwccmp11 ccmp11_line 0 100f
vccmp12 ccmp12_line ccmp12_input 0
xccmp12_load ccmp12_input 0 ccmp_bias_load
cwccmp12 ccmp12_line 0 100f
vccmp13 ccmp13_line ccmp13_input 0
xccmp13_load ccmp13_input 0 ccmp_bias_load
cwccmp13 ccmp13_line 0 100f
vccmp14 ccmp14_line ccmp14_input 0
xccmp14_load ccmp14_input 0 ccmp_bias_load
cwccmp14 ccmp14_line 0 100f
vccmp15 ccmp15_line ccmp15_input 0
xccmp15_load ccmp15_input 0 ccmp_bias_load
cwccmp15 ccmp15_line 0 100f
vthr1 thr1_input thr1_line 0
xthr1_load vdd thr1_input threshold_load
cwthr1 thr1_line 0 100f
vthr2 thr2_input thr2_line 0
xthr2_load vdd thr2_input threshold_load
cwthr2 thr2_line 0 100f
vthr3 thr3_input thr3_line 0
xthr3_load vdd thr3_input threshold_load
cwthr3 thr3_line 0 100f
vthr4 thr4_input thr4_line 0
xthr4_load vdd thr4_input threshold_load
cwthr4 thr4_line 0 100f
vthr5 thr5_input thr5_line 0
xthr5_load vdd thr5_input threshold_load
cwthr5 thr5_line 0 100f
vthr6 thr6_input thr6_line 0
xthr6_load vdd thr6_input threshold_load
cwthr6 thr6_line 0 100f
vthr7 thr7_input thr7_line 0
xthr7_load vdd thr7_input threshold_load
cwthr7 thr7_line 0 100f
vthr8 thr8_input thr8_line 0
xthr8_load vdd thr8_input threshold_load
cwthr8 thr8_line 0 100f
vthr9 thr9_input thr9_line 0
xthr9_load vdd thr9_input threshold_load
cwthr9 thr9_line 0 100f
vthr10 thr10_input thr10_line 0
xthr10_load vdd thr10_input threshold_load
cwthr10 thr10_line 0 100f
vthr11 thr11_input thr11_line 0
xthr11_load vdd thr11_input threshold_load
cwthr11 thr11_line 0 100f
vthr12 thr12_input thr12_line 0
xthr12_load vdd thr12_input threshold_load
cwthr12 thr12_line 0 100f
vthr13 thr13_input thr13_line 0
xthr13_load vdd thr13_input threshold_load
cwthr13 thr13_line 0 100f
vthr14 thr14_input thr14_line 0
xthr14_load vdd thr14_input threshold_load
cwthr14 thr14_line 0 100f

* DAC LINE
* The gates of eleven DAC units lumped into one device, and a twelfth unit whose current is read
* with its drain where a stage's steering switch holds it
xdac_gates 0 dac_line 0 0 sg13_hv_nmos w=901.12u l=10u ng=352 ad=171.21p as=188.11p pd=1034.88u ps=1160.72u
xdac_top dac_drain dac_line dac_mid 0 sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
xdac_bot dac_mid dac_line 0 0 sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
vdacread dac_supply dac_drain 0
vdac_supply dac_supply 0 0.8
cwdac dac_line 0 300f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) i(vsha) i(vdoubler1) i(vdoubler2) i(vdoubler3) i(vdoubler4) i(vdoubler5) i(vdoubler6) i(vfanout) i(vccmp1) i(vccmp2) i(vccmp3) i(vccmp4) i(vccmp5) i(vccmp6) i(vccmp7) i(vccmp8) i(vccmp9) i(vccmp10) i(vccmp11) i(vccmp12) i(vccmp13) i(vccmp14) i(vccmp15) i(vthr1) i(vthr2) i(vthr3) i(vthr4) i(vthr5) i(vthr6) i(vthr7) i(vthr8) i(vthr9) i(vthr10) i(vthr11) i(vthr12) i(vthr13) i(vthr14) i(vdacread)
tran 1n 4u
wrdata bias.dat v(vdd) i(vsha) i(vdoubler1) i(vdoubler2) i(vdoubler3) i(vdoubler4) i(vdoubler5) i(vdoubler6) i(vfanout) i(vccmp1) i(vccmp2) i(vccmp3) i(vccmp4) i(vccmp5) i(vccmp6) i(vccmp7) i(vccmp8) i(vccmp9) i(vccmp10) i(vccmp11) i(vccmp12) i(vccmp13) i(vccmp14) i(vccmp15) i(vthr1) i(vthr2) i(vthr3) i(vthr4) i(vthr5) i(vthr6) i(vthr7) i(vthr8) i(vthr9) i(vthr10) i(vthr11) i(vthr12) i(vthr13) i(vthr14) i(vdacread)
.endc
.end
