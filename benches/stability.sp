keipipe stability: common-mode loop gain of the sha and of a doubler at both load cases
.include benches/photodiode.spice
.include benches/next_input.spice
.include cells/stage.spice
.include benches/stage_load.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
iref vbench iref 20u
rref vbench iref 100meg
cref iref 0 1p
xbias vdd 0 iref bsha bd1 bd2 bd3 bd4 bd5 bd6 bfan bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 bc11 bc12 bc13 bc14 bc15
+ thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 bdac bias

* PHASES
* The clocks are held, one block at a time in hold (held = 1, 2 or 3) or all tracking (held = 0).
* The blocks upstream of a holding block keep tracking, so that it is fed as in operation.
.param held=0 photo=0
vph1 ph1 0 {held == 1 ? 0 : vdd}
vphb1 phb1 0 {held == 1 ? vdd : 0}
vph2 ph2 0 {held == 2 ? 0 : vdd}
vphb2 phb2 0 {held == 2 ? vdd : 0}
vph3 ph3 0 {held == 3 ? 0 : vdd}
vphb3 phb3 0 {held == 3 ? vdd : 0}
vtrack track 0 {vdd}
vtrackb trackb 0 0

* PHOTOCURRENT
* The sha's loads carry the most current at no photocurrent and the least at 128 uA.
ipd vbench inp {photo}

* DECISIONS
* The comparators play no part in the loops, so each doubler's copies feed the comparators' input
* diodes, and its DAC takes the decision that both comparators reach at either end of the range.
* A bistable latch held at DC also keeps Newton from finding the operating point directly.
vdecision decision 0 {photo > 64u ? vdd : 0}

* LOOP BREAKS
* Loop k opens between its amplifier (out_k) and the devices it drives (in_k). A 0 V source
* carries the voltage injection and a current source the current injection. Their AC
* magnitudes are switched on one at a time.
.param v1=0 i1=0 v2=0 i2=0 v3=0 i3=0
vbreak1 in_1 out_1 dc 0 ac {v1}
ibreak1 0 out_1 dc 0 ac {i1}
vbreak2 in_2 out_2 dc 0 ac {v2}
ibreak2 0 out_2 dc 0 ac {i2}
vbreak3 in_3 out_3 dc 0 ac {v3}
ibreak3 0 out_3 dc 0 ac {i3}

* LOOP 1, SAMPLE-AND-HOLD
xsha vdd 0 inp inn s0p s0n ph1 phb1 bsha out_1 in_1 sha
cws0p s0p 0 15f
cws0n s0n 0 15f

* LOOP 2, DOUBLER OF STAGE 1
* Fed by the sha at 140 uA a side, so its sinks carry the least current.
xdoubler1 vdd 0 s0p s0n s1p s1n c1p thr1 thr2 c2n ph2 phb2 decision decision bd1 bdac out_2 in_2 doubler sink_units=2
xhi1_p c1p c1p vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xhi1_n thr1 thr1 vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xlo1_p thr2 thr2 vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xlo1_n c2n c2n vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
cws1p s1p 0 15f
cws1n s1n 0 15f
xstage2 vdd 0 s1p s1n s2p s2n track trackb bd2 bdac thr3 thr4 stage_load
cws2p s2p 0 15f
cws2n s2n 0 15f

* LOOP 3, DOUBLER OF STAGE 3
* Fed by stage 2 at 224 uA a side, so its sinks carry the most current.
xdoubler3 vdd 0 s2p s2n s3p s3n c5p thr5 thr6 c6n ph3 phb3 decision decision bd3 bdac out_3 in_3 doubler
xhi3_p c5p c5p vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xhi3_n thr5 thr5 vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xlo3_p thr6 thr6 vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xlo3_n c6n c6n vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
cws3p s3p 0 15f
cws3n s3n 0 15f
xstage4 vdd 0 s3p s3n s4p s4n track trackb bd4 bdac thr7 thr8 stage_load
cws4p s4p 0 15f
cws4n s4n 0 15f
xnext s4p s4n 0 next_input

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach k 1 2
  foreach photo 0 128u
    alterparam photo = $photo
    foreach held 0 $k
      alterparam held = $held
      alterparam v{$k} = 1
      reset
      ac dec 20 10k 10g
      wrdata stability_{$k}_{$photo}_{$held}_v.dat v(in_{$k}) v(out_{$k})
      alterparam v{$k} = 0
      alterparam i{$k} = 1
      reset
      ac dec 20 10k 10g
      wrdata stability_{$k}_{$photo}_{$held}_i.dat i(vbreak{$k})
      alterparam i{$k} = 0
    end
  end
end
* Stage 3's doubler takes stage 2's tracking output, four times the input, so it runs at
* mid-scale. With 0 or 128 uA of photocurrent one of its inputs fell to 0.15 V and its
* sinks left saturation.
foreach k 3
  foreach photo 64u
    alterparam photo = $photo
    foreach held 0 $k
      alterparam held = $held
      alterparam v{$k} = 1
      reset
      ac dec 20 10k 10g
      wrdata stability_{$k}_{$photo}_{$held}_v.dat v(in_{$k}) v(out_{$k})
      alterparam v{$k} = 0
      alterparam i{$k} = 1
      reset
      ac dec 20 10k 10g
      wrdata stability_{$k}_{$photo}_{$held}_i.dat i(vbreak{$k})
      alterparam i{$k} = 0
    end
  end
end
.endc
.end
