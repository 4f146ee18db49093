coupling between the hold capacitors of srlpf4, and what their met5 cover adds to each

* one copy for each pair: the first group driven, the second held at 0 V through a sense source,
* the others on 1 TOhm to ground so that the operating point exists
vd12 d12 0 dc 0 ac 1
vs12 s12 0 dc 0
rf12_3 f12_3 0 1t
rf12_4 f12_4 0 1t
x12 d12 s12 f12_3 f12_4 0 mim_8x10_g4
vd13 d13 0 dc 0 ac 1
vs13 s13 0 dc 0
rf13_2 f13_2 0 1t
rf13_4 f13_4 0 1t
x13 d13 f13_2 s13 f13_4 0 mim_8x10_g4
vd14 d14 0 dc 0 ac 1
vs14 s14 0 dc 0
rf14_2 f14_2 0 1t
rf14_3 f14_3 0 1t
x14 d14 f14_2 f14_3 s14 0 mim_8x10_g4
vd23 d23 0 dc 0 ac 1
vs23 s23 0 dc 0
rf23_1 f23_1 0 1t
rf23_4 f23_4 0 1t
x23 f23_1 d23 s23 f23_4 0 mim_8x10_g4
vd24 d24 0 dc 0 ac 1
vs24 s24 0 dc 0
rf24_1 f24_1 0 1t
rf24_3 f24_3 0 1t
x24 f24_1 d24 f24_3 s24 0 mim_8x10_g4
vd34 d34 0 dc 0 ac 1
vs34 s34 0 dc 0
rf34_1 f34_1 0 1t
rf34_2 f34_2 0 1t
x34 f34_1 f34_2 d34 s34 0 mim_8x10_g4

* one copy for each group driven alone, the others floating
ve1 e1 0 dc 0 ac 1
rg1_2 g1_2 0 1t
rg1_3 g1_3 0 1t
rg1_4 g1_4 0 1t
xe1 e1 g1_2 g1_3 g1_4 0 mim_8x10_g4
ve2 e2 0 dc 0 ac 1
rg2_1 g2_1 0 1t
rg2_3 g2_3 0 1t
rg2_4 g2_4 0 1t
xe2 g2_1 e2 g2_3 g2_4 0 mim_8x10_g4
ve3 e3 0 dc 0 ac 1
rg3_1 g3_1 0 1t
rg3_2 g3_2 0 1t
rg3_4 g3_4 0 1t
xe3 g3_1 g3_2 e3 g3_4 0 mim_8x10_g4
ve4 e4 0 dc 0 ac 1
rg4_1 g4_1 0 1t
rg4_2 g4_2 0 1t
rg4_3 g4_3 0 1t
xe4 g4_1 g4_2 g4_3 e4 0 mim_8x10_g4

* each group against the others and VSS at AC ground, with the cover and without it
vc1 nc1 0 dc 0 ac 1
xc1 nc1 0 0 0 0 mim_8x10_g4
vc2 nc2 0 dc 0 ac 1
xc2 0 nc2 0 0 0 mim_8x10_g4
vc3 nc3 0 dc 0 ac 1
xc3 0 0 nc3 0 0 mim_8x10_g4
vc4 nc4 0 dc 0 ac 1
xc4 0 0 0 nc4 0 mim_8x10_g4
vo1 no1 0 dc 0 ac 1
xo1 no1 0 0 0 0 mim_8x10_g4_open
vo2 no2 0 dc 0 ac 1
xo2 0 no2 0 0 0 mim_8x10_g4_open
vo3 no3 0 dc 0 ac 1
xo3 0 0 no3 0 0 mim_8x10_g4_open
vo4 no4 0 dc 0 ac 1
xo4 0 0 0 no4 0 mim_8x10_g4_open

.ac lin 1 10k 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata mim_coupling.dat i(vd12) i(vs12) i(vd13) i(vs13) i(vd14) i(vs14) i(vd23) i(vs23) i(vd24) i(vs24) i(vd34) i(vs34) i(ve1) i(ve2) i(ve3) i(ve4) i(vc1) i(vc2) i(vc3) i(vc4) i(vo1) i(vo2) i(vo3) i(vo4)
.endc
.end
