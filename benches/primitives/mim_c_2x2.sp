one-group MIM test array, its capacitance against VSS

vc n1 0 dc 0 ac 1
xc n1 0 mim_2x2_g1

.ac lin 1 10k 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata mim_c.dat i(vc)
.endc
.end
