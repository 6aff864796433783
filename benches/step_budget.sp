keipipe step_budget: DC mismatch of the DAC units, the V-I to I-V ratio and the output mirror

* GATE LINE
* 128 uA into a diode of four 20 um units, as in the bias cell. Every unit below keeps the
* W/L of 2.048, so all of them run near 32 uA on this line.
vdd vdd 0 {vdd}
iline vdd dac 128u
xdiode_top dac dac diode_mid 0 sg13_hv_nmos w=163.84u l=10u ng=64 ad=31.1296p as=31.8976p pd=188.16u ps=193.88u
xdiode_bot diode_mid dac 0 0 sg13_hv_nmos w=163.84u l=10u ng=64 ad=31.1296p as=31.8976p pd=188.16u ps=193.88u

* UNITS
* Drains at 0.8 V, where a stage's steering switch holds them
vdrain drain 0 0.8

* 20 um, two 40.96/10 devices (the present unit)
va20 drain a20 0
xa20_1 a20 dac a20_m 0 sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
xa20_2 a20_m dac 0 0 sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
vb20 drain b20 0
xb20_1 b20 dac b20_m 0 sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u
xb20_2 b20_m dac 0 0 sg13_hv_nmos w=40.96u l=10u ng=16 ad=7.7824p as=8.5504p pd=47.04u ps=52.76u

* 30 um, three 61.44/10 devices
va30 drain a30 0
xa30_1 a30 dac a30_m1 0 sg13_hv_nmos w=61.44u l=10u ng=24 ad=11.6736p as=12.4416p pd=70.56u ps=76.28u
xa30_2 a30_m1 dac a30_m2 0 sg13_hv_nmos w=61.44u l=10u ng=24 ad=11.6736p as=12.4416p pd=70.56u ps=76.28u
xa30_3 a30_m2 dac 0 0 sg13_hv_nmos w=61.44u l=10u ng=24 ad=11.6736p as=12.4416p pd=70.56u ps=76.28u
vb30 drain b30 0
xb30_1 b30 dac b30_m1 0 sg13_hv_nmos w=61.44u l=10u ng=24 ad=11.6736p as=12.4416p pd=70.56u ps=76.28u
xb30_2 b30_m1 dac b30_m2 0 sg13_hv_nmos w=61.44u l=10u ng=24 ad=11.6736p as=12.4416p pd=70.56u ps=76.28u
xb30_3 b30_m2 dac 0 0 sg13_hv_nmos w=61.44u l=10u ng=24 ad=11.6736p as=12.4416p pd=70.56u ps=76.28u

* 40 um, four 81.92/10 devices
va40 drain a40 0
xa40_1 a40 dac a40_m1 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
xa40_2 a40_m1 dac a40_m2 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
xa40_3 a40_m2 dac a40_m3 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
xa40_4 a40_m3 dac 0 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
vb40 drain b40 0
xb40_1 b40 dac b40_m1 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
xb40_2 b40_m1 dac b40_m2 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
xb40_3 b40_m2 dac b40_m3 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u
xb40_4 b40_m3 dac 0 0 sg13_hv_nmos w=81.92u l=10u ng=32 ad=15.5648p as=16.3328p pd=94.08u ps=99.8u

* V-I TO I-V GAIN
* One I-V diode and the two V-I devices that copy it, as in a doubler side. Its input steps from
* 96 to 112 uA, a quarter of stage 2's swing. The V-I drains sit at 1.2 V, near the diode's own.
iiv vdd iv 96u
xiv iv iv 0 0 sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
vvi1 vi_drain vi1 0
xvi1 vi1 iv 0 0 sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
vvi2 vi_drain vi2 0
xvi2 vi2 iv 0 0 sg13_hv_nmos w=48u l=3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
vvi_drain vi_drain 0 1.2

* OUTPUT MIRROR GAIN
* One side's 240/2 pair, whose input steps from 224 to 256 uA as a DAC unit moves onto it. The
* output drain sits 1.2 V below vdd, near the input's own.
imirror mirror_in 0 224u
xmin mirror_in mirror_in vdd vdd sg13_hv_pmos w=240u l=2u ng=8 ad=45.6p as=54.6p pd=243.04u ps=303.64u
vmout mirror_drain mirror_out 0
xmout mirror_out mirror_in vdd vdd sg13_hv_pmos w=240u l=2u ng=8 ad=45.6p as=54.6p pd=243.04u ps=303.64u
vmirror_drain mirror_drain 0 {vdd-1.2}

.control
set num_threads=1

* UNITS
op
let pair20 = 1e6*(i(va20) - i(vb20))
let pair30 = 1e6*(i(va30) - i(vb30))
let pair40 = 1e6*(i(va40) - i(vb40))
let unit20 = 1e6*i(va20)
let unit40 = 1e6*i(va40)
echo "unit20_ua = $&unit20"
echo "unit40_ua = $&unit40"
echo "pair20_ua = $&pair20"
echo "pair30_ua = $&pair30"
echo "pair40_ua = $&pair40"
let gate = v(dac)
let iv_gate = v(iv)
let mirror_gate = v(mirror_in)
let vi_low = i(vvi1) + i(vvi2)
let mirror_low = -i(vmout)
set gate_before = $&gate
set iv_before = $&iv_gate
set mirror_before = $&mirror_gate
set vi_before = $&vi_low
set mirror_out_before = $&mirror_low

* GM/I
* From a 1% step of each current, for the Pelgrom estimate
alter iline dc = 129.28u
alter iiv dc = 96.96u
alter imirror dc = 226.24u
op
let gm_over_i = 0.01/(v(dac) - $gate_before)
let iv_gm_over_i = 0.01/(v(iv) - $iv_before)
let mirror_gm_over_i = 0.01/($mirror_before - v(mirror_in))
echo "gm_over_i_per_v = $&gm_over_i"
echo "iv_gm_over_i_per_v = $&iv_gm_over_i"
echo "mirror_gm_over_i_per_v = $&mirror_gm_over_i"

* GAINS
* The change of the output against the change of the input, as a stage's gain sees it
alter iline dc = 128u
alter iiv dc = 112u
alter imirror dc = 256u
op
let vi_gain_pct = 100*((i(vvi1) + i(vvi2) - $vi_before)/32u - 1)
let mirror_gain_pct = 100*((-i(vmout) - $mirror_out_before)/32u - 1)
echo "vi_gain_pct = $&vi_gain_pct"
echo "mirror_gain_pct = $&mirror_gain_pct"
.endc
.end
