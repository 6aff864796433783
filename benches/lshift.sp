keipipe lshift: delay of a level shifter from a comparator's output into the logic

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* DRIVER
* The comparator's output NAND, with its other input high, drives a from a 0.5 ns edge.
vdecision decision_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rdecision decision_source decision 100
xnand_p1 a decision vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_p2 a vdd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_n1 a decision nand_mid 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand_n2 nand_mid vdd 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwa a 0 10f

* LEVEL SHIFTER AND ITS LOAD
* A standard-cell input and about 100 um of wire, as on every raw bit
xshift vdd 0 vddd a y lshift
cy y 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(a) v(y)
tran 0.05n 300n
wrdata lshift.dat v(a) v(y)
.endc
.end
