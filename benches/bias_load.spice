* BIAS LOADS
* Each block's ibias diode with the gates that share its node, sized as in the block's cell.
* The gates of the tails and copies are lumped into one device of the same length and total width.

.subckt sha_bias_load line vss
xdiode line line vss vss sg13_hv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xgates vss line vss vss sg13_hv_nmos w=462u l=2u ng=66 ad=87.78p as=88.62p pd=489.3u ps=496.04u
.ends sha_bias_load

.subckt doubler_bias_load line vss
* series halves of the 20 um diode
xdiode_top line line mid vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
xdiode_bot mid line vss vss sg13_hv_nmos w=12.8u l=10u ng=5 ad=2.816p as=2.816p pd=17.56u ps=17.56u
xgates vss line vss vss sg13_hv_nmos w=215.04u l=10u ng=42 ad=40.86p as=41.88p pd=228.2u ps=232.9u
.ends doubler_bias_load

.subckt fanout_bias_load line vss
xdiode line line vss vss sg13_hv_nmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xgates vss line vss vss sg13_hv_nmos w=266u l=8u ng=17 ad=50.54p as=53.1p pd=274.6u ps=291.2u
.ends fanout_bias_load

.subckt ccmp_bias_load line vss
xdiode line line vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgates vss line vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
.ends ccmp_bias_load

* The DAC gate line: the twelve units of the six stages, each two series 40.96/10 halves
.subckt dac_line_load line vss
xgates vss line vss vss sg13_hv_nmos w=983.04u l=10u ng=384 ad=186.78p as=205.21p pd=1129u ps=1266.2u
.ends dac_line_load

* The input diode of the comparator whose input node the threshold sink pulls on
.subckt threshold_load vdd line
xdiode line line vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
.ends threshold_load
