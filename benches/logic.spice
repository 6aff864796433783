* CORRECTION LOGIC
* keipipe_correct runs in Icarus inside ngspice. Icarus starts every input at 0, so rst_n is held
* low over the first edges, until reset_end from the deck. One threshold at vddd/2 keeps X out of
* the logic, and the bridge and co-simulation delays are set because their defaults are 1 ns.
vreset rst_n 0 pwl(0 0 {reset_end} 0 {reset_end + 0.5e-9} {vddd})
* The operating point takes the first analog solution and does not alternate with the logic:
* the logic's outputs drive only the recorded code nodes, and a second pass, started from the
* first solution, met a singular matrix and stopped at fast (doc/design_notes.md).
.option noopalter
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/keipipe_correct.vvp"] delay=10p
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
abridge_in [clk rst_n raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0]
+ [d_clk d_rst_n d_raw14 d_raw13 d_raw12 d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0] to_logic
alogic [d_clk d_rst_n d_raw14 d_raw13 d_raw12 d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] logic
abridge_out [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid] to_analog

* LOGIC INPUT LOADS
* A standard-cell input and about 100 um of wire on each raw bit
craw14 raw14 0 20f
craw13 raw13 0 20f
craw12 raw12 0 20f
craw11 raw11 0 20f
craw10 raw10 0 20f
craw9 raw9 0 20f
craw8 raw8 0 20f
craw7 raw7 0 20f
craw6 raw6 0 20f
craw5 raw5 0 20f
craw4 raw4 0 20f
craw3 raw3 0 20f
craw2 raw2 0 20f
craw1 raw1 0 20f
craw0 raw0 0 20f
