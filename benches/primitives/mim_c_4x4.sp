four-group MIM test array, each group against the other three groups and VSS at AC ground

* one copy of the array for each group, driven alone
vc1 n1 0 dc 0 ac 1
xc1 n1 0 0 0 0 mim_4x4_g4
vc2 n2 0 dc 0 ac 1
xc2 0 n2 0 0 0 mim_4x4_g4
vc3 n3 0 dc 0 ac 1
xc3 0 0 n3 0 0 mim_4x4_g4
vc4 n4 0 dc 0 ac 1
xc4 0 0 0 n4 0 mim_4x4_g4

.ac lin 1 10k 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata mim_c.dat i(vc1) i(vc2) i(vc3) i(vc4)
.endc
.end
