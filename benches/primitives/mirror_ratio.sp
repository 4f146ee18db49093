current mirror ratio at the reference's drain voltage and at both ends of the output range

* every cell three times: its outputs held at IN's voltage by a follower, at the low end of the
* op amps' output range, and at the high end; the current in each output's source is its figure
vvdd vdd 0 {vdd}
vvss vss 0 0
* output range ends: nmos 0.25 and 1.5 V, pmos the same below vdd
vnlo nlo 0 0.25
vnhi nhi 0 1.5
vplo plo 0 {vdd-1.5}
vphi phi 0 {vdd-0.25}
* an ideal cascode bias, 0.3 V beyond IN, which keeps both cascode and mirror fingers saturated
vncas ncas 0 0.3
vpcas pcas 0 -0.3

* mirror_n_r1_2_w0p5_l4_f2: 1 uA into 1 unit
iref_n_r1_2_w0p5_l4_f2 vdd in_n_r1_2_w0p5_l4_f2 1u
x_n_r1_2_w0p5_l4_f2 in_n_r1_2_w0p5_l4_f2 out1_n_r1_2_w0p5_l4_f2 vss mirror_n_r1_2_w0p5_l4_f2
efollow_n_r1_2_w0p5_l4_f2 follow_n_r1_2_w0p5_l4_f2 0 in_n_r1_2_w0p5_l4_f2 0 1
vo1_n_r1_2_w0p5_l4_f2 follow_n_r1_2_w0p5_l4_f2 out1_n_r1_2_w0p5_l4_f2 0
iref_n_r1_2_w0p5_l4_f2lo vdd in_n_r1_2_w0p5_l4_f2lo 1u
x_n_r1_2_w0p5_l4_f2lo in_n_r1_2_w0p5_l4_f2lo out1_n_r1_2_w0p5_l4_f2lo vss mirror_n_r1_2_w0p5_l4_f2
vo1_n_r1_2_w0p5_l4_f2lo nlo out1_n_r1_2_w0p5_l4_f2lo 0
iref_n_r1_2_w0p5_l4_f2hi vdd in_n_r1_2_w0p5_l4_f2hi 1u
x_n_r1_2_w0p5_l4_f2hi in_n_r1_2_w0p5_l4_f2hi out1_n_r1_2_w0p5_l4_f2hi vss mirror_n_r1_2_w0p5_l4_f2
vo1_n_r1_2_w0p5_l4_f2hi nhi out1_n_r1_2_w0p5_l4_f2hi 0

* mirror_n_r4_2_w0p5_l4_f1: 1 uA into 4 units
iref_n_r4_2_w0p5_l4_f1 vdd in_n_r4_2_w0p5_l4_f1 1u
x_n_r4_2_w0p5_l4_f1 in_n_r4_2_w0p5_l4_f1 out1_n_r4_2_w0p5_l4_f1 vss mirror_n_r4_2_w0p5_l4_f1
efollow_n_r4_2_w0p5_l4_f1 follow_n_r4_2_w0p5_l4_f1 0 in_n_r4_2_w0p5_l4_f1 0 1
vo1_n_r4_2_w0p5_l4_f1 follow_n_r4_2_w0p5_l4_f1 out1_n_r4_2_w0p5_l4_f1 0
iref_n_r4_2_w0p5_l4_f1lo vdd in_n_r4_2_w0p5_l4_f1lo 1u
x_n_r4_2_w0p5_l4_f1lo in_n_r4_2_w0p5_l4_f1lo out1_n_r4_2_w0p5_l4_f1lo vss mirror_n_r4_2_w0p5_l4_f1
vo1_n_r4_2_w0p5_l4_f1lo nlo out1_n_r4_2_w0p5_l4_f1lo 0
iref_n_r4_2_w0p5_l4_f1hi vdd in_n_r4_2_w0p5_l4_f1hi 1u
x_n_r4_2_w0p5_l4_f1hi in_n_r4_2_w0p5_l4_f1hi out1_n_r4_2_w0p5_l4_f1hi vss mirror_n_r4_2_w0p5_l4_f1
vo1_n_r4_2_w0p5_l4_f1hi nhi out1_n_r4_2_w0p5_l4_f1hi 0

* mirror_n_r1_1_w0p5_l4_f4_c1: 2 uA into 1 unit
iref_n_r1_1_w0p5_l4_f4_c1 vdd in_n_r1_1_w0p5_l4_f4_c1 2u
x_n_r1_1_w0p5_l4_f4_c1 in_n_r1_1_w0p5_l4_f4_c1 out1_n_r1_1_w0p5_l4_f4_c1 vcas_n_r1_1_w0p5_l4_f4_c1 vss mirror_n_r1_1_w0p5_l4_f4_c1
ecas_n_r1_1_w0p5_l4_f4_c1 vcas_n_r1_1_w0p5_l4_f4_c1 ncas in_n_r1_1_w0p5_l4_f4_c1 0 1
efollow_n_r1_1_w0p5_l4_f4_c1 follow_n_r1_1_w0p5_l4_f4_c1 0 in_n_r1_1_w0p5_l4_f4_c1 0 1
vo1_n_r1_1_w0p5_l4_f4_c1 follow_n_r1_1_w0p5_l4_f4_c1 out1_n_r1_1_w0p5_l4_f4_c1 0
iref_n_r1_1_w0p5_l4_f4_c1lo vdd in_n_r1_1_w0p5_l4_f4_c1lo 2u
x_n_r1_1_w0p5_l4_f4_c1lo in_n_r1_1_w0p5_l4_f4_c1lo out1_n_r1_1_w0p5_l4_f4_c1lo vcas_n_r1_1_w0p5_l4_f4_c1lo vss mirror_n_r1_1_w0p5_l4_f4_c1
ecas_n_r1_1_w0p5_l4_f4_c1lo vcas_n_r1_1_w0p5_l4_f4_c1lo ncas in_n_r1_1_w0p5_l4_f4_c1lo 0 1
vo1_n_r1_1_w0p5_l4_f4_c1lo nlo out1_n_r1_1_w0p5_l4_f4_c1lo 0
iref_n_r1_1_w0p5_l4_f4_c1hi vdd in_n_r1_1_w0p5_l4_f4_c1hi 2u
x_n_r1_1_w0p5_l4_f4_c1hi in_n_r1_1_w0p5_l4_f4_c1hi out1_n_r1_1_w0p5_l4_f4_c1hi vcas_n_r1_1_w0p5_l4_f4_c1hi vss mirror_n_r1_1_w0p5_l4_f4_c1
ecas_n_r1_1_w0p5_l4_f4_c1hi vcas_n_r1_1_w0p5_l4_f4_c1hi ncas in_n_r1_1_w0p5_l4_f4_c1hi 0 1
vo1_n_r1_1_w0p5_l4_f4_c1hi nhi out1_n_r1_1_w0p5_l4_f4_c1hi 0

* mirror_p_r1_2_2_w1_l3_f2: 1 uA into 1 unit
iref_p_r1_2_2_w1_l3_f2 in_p_r1_2_2_w1_l3_f2 0 1u
x_p_r1_2_2_w1_l3_f2 in_p_r1_2_2_w1_l3_f2 out1_p_r1_2_2_w1_l3_f2 out2_p_r1_2_2_w1_l3_f2 vdd mirror_p_r1_2_2_w1_l3_f2
efollow_p_r1_2_2_w1_l3_f2 follow_p_r1_2_2_w1_l3_f2 0 in_p_r1_2_2_w1_l3_f2 0 1
vo1_p_r1_2_2_w1_l3_f2 follow_p_r1_2_2_w1_l3_f2 out1_p_r1_2_2_w1_l3_f2 0
vo2_p_r1_2_2_w1_l3_f2 follow_p_r1_2_2_w1_l3_f2 out2_p_r1_2_2_w1_l3_f2 0
iref_p_r1_2_2_w1_l3_f2lo in_p_r1_2_2_w1_l3_f2lo 0 1u
x_p_r1_2_2_w1_l3_f2lo in_p_r1_2_2_w1_l3_f2lo out1_p_r1_2_2_w1_l3_f2lo out2_p_r1_2_2_w1_l3_f2lo vdd mirror_p_r1_2_2_w1_l3_f2
vo1_p_r1_2_2_w1_l3_f2lo plo out1_p_r1_2_2_w1_l3_f2lo 0
vo2_p_r1_2_2_w1_l3_f2lo plo out2_p_r1_2_2_w1_l3_f2lo 0
iref_p_r1_2_2_w1_l3_f2hi in_p_r1_2_2_w1_l3_f2hi 0 1u
x_p_r1_2_2_w1_l3_f2hi in_p_r1_2_2_w1_l3_f2hi out1_p_r1_2_2_w1_l3_f2hi out2_p_r1_2_2_w1_l3_f2hi vdd mirror_p_r1_2_2_w1_l3_f2
vo1_p_r1_2_2_w1_l3_f2hi phi out1_p_r1_2_2_w1_l3_f2hi 0
vo2_p_r1_2_2_w1_l3_f2hi phi out2_p_r1_2_2_w1_l3_f2hi 0

* mirror_p_r4_2_w1_l3_f1: 1 uA into 4 units
iref_p_r4_2_w1_l3_f1 in_p_r4_2_w1_l3_f1 0 1u
x_p_r4_2_w1_l3_f1 in_p_r4_2_w1_l3_f1 out1_p_r4_2_w1_l3_f1 vdd mirror_p_r4_2_w1_l3_f1
efollow_p_r4_2_w1_l3_f1 follow_p_r4_2_w1_l3_f1 0 in_p_r4_2_w1_l3_f1 0 1
vo1_p_r4_2_w1_l3_f1 follow_p_r4_2_w1_l3_f1 out1_p_r4_2_w1_l3_f1 0
iref_p_r4_2_w1_l3_f1lo in_p_r4_2_w1_l3_f1lo 0 1u
x_p_r4_2_w1_l3_f1lo in_p_r4_2_w1_l3_f1lo out1_p_r4_2_w1_l3_f1lo vdd mirror_p_r4_2_w1_l3_f1
vo1_p_r4_2_w1_l3_f1lo plo out1_p_r4_2_w1_l3_f1lo 0
iref_p_r4_2_w1_l3_f1hi in_p_r4_2_w1_l3_f1hi 0 1u
x_p_r4_2_w1_l3_f1hi in_p_r4_2_w1_l3_f1hi out1_p_r4_2_w1_l3_f1hi vdd mirror_p_r4_2_w1_l3_f1
vo1_p_r4_2_w1_l3_f1hi phi out1_p_r4_2_w1_l3_f1hi 0

* mirror_p_r1_1_w1_l3_f4_c1: 2 uA into 1 unit
iref_p_r1_1_w1_l3_f4_c1 in_p_r1_1_w1_l3_f4_c1 0 2u
x_p_r1_1_w1_l3_f4_c1 in_p_r1_1_w1_l3_f4_c1 out1_p_r1_1_w1_l3_f4_c1 vcas_p_r1_1_w1_l3_f4_c1 vdd mirror_p_r1_1_w1_l3_f4_c1
ecas_p_r1_1_w1_l3_f4_c1 vcas_p_r1_1_w1_l3_f4_c1 pcas in_p_r1_1_w1_l3_f4_c1 0 1
efollow_p_r1_1_w1_l3_f4_c1 follow_p_r1_1_w1_l3_f4_c1 0 in_p_r1_1_w1_l3_f4_c1 0 1
vo1_p_r1_1_w1_l3_f4_c1 follow_p_r1_1_w1_l3_f4_c1 out1_p_r1_1_w1_l3_f4_c1 0
iref_p_r1_1_w1_l3_f4_c1lo in_p_r1_1_w1_l3_f4_c1lo 0 2u
x_p_r1_1_w1_l3_f4_c1lo in_p_r1_1_w1_l3_f4_c1lo out1_p_r1_1_w1_l3_f4_c1lo vcas_p_r1_1_w1_l3_f4_c1lo vdd mirror_p_r1_1_w1_l3_f4_c1
ecas_p_r1_1_w1_l3_f4_c1lo vcas_p_r1_1_w1_l3_f4_c1lo pcas in_p_r1_1_w1_l3_f4_c1lo 0 1
vo1_p_r1_1_w1_l3_f4_c1lo plo out1_p_r1_1_w1_l3_f4_c1lo 0
iref_p_r1_1_w1_l3_f4_c1hi in_p_r1_1_w1_l3_f4_c1hi 0 2u
x_p_r1_1_w1_l3_f4_c1hi in_p_r1_1_w1_l3_f4_c1hi out1_p_r1_1_w1_l3_f4_c1hi vcas_p_r1_1_w1_l3_f4_c1hi vdd mirror_p_r1_1_w1_l3_f4_c1
ecas_p_r1_1_w1_l3_f4_c1hi vcas_p_r1_1_w1_l3_f4_c1hi pcas in_p_r1_1_w1_l3_f4_c1hi 0 1
vo1_p_r1_1_w1_l3_f4_c1hi phi out1_p_r1_1_w1_l3_f4_c1hi 0

* mirror_n_r2_12_1_1_w1_l4_f4: 0.5 uA into 2 units
iref_n_r2_12_1_1_w1_l4_f4 vdd in_n_r2_12_1_1_w1_l4_f4 0.5u
x_n_r2_12_1_1_w1_l4_f4 in_n_r2_12_1_1_w1_l4_f4 out1_n_r2_12_1_1_w1_l4_f4 out2_n_r2_12_1_1_w1_l4_f4 out3_n_r2_12_1_1_w1_l4_f4 vss mirror_n_r2_12_1_1_w1_l4_f4
efollow_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 0 in_n_r2_12_1_1_w1_l4_f4 0 1
vo1_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 out1_n_r2_12_1_1_w1_l4_f4 0
vo2_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 out2_n_r2_12_1_1_w1_l4_f4 0
vo3_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 out3_n_r2_12_1_1_w1_l4_f4 0
iref_n_r2_12_1_1_w1_l4_f4lo vdd in_n_r2_12_1_1_w1_l4_f4lo 0.5u
x_n_r2_12_1_1_w1_l4_f4lo in_n_r2_12_1_1_w1_l4_f4lo out1_n_r2_12_1_1_w1_l4_f4lo out2_n_r2_12_1_1_w1_l4_f4lo out3_n_r2_12_1_1_w1_l4_f4lo vss mirror_n_r2_12_1_1_w1_l4_f4
vo1_n_r2_12_1_1_w1_l4_f4lo nlo out1_n_r2_12_1_1_w1_l4_f4lo 0
vo2_n_r2_12_1_1_w1_l4_f4lo nlo out2_n_r2_12_1_1_w1_l4_f4lo 0
vo3_n_r2_12_1_1_w1_l4_f4lo nlo out3_n_r2_12_1_1_w1_l4_f4lo 0
iref_n_r2_12_1_1_w1_l4_f4hi vdd in_n_r2_12_1_1_w1_l4_f4hi 0.5u
x_n_r2_12_1_1_w1_l4_f4hi in_n_r2_12_1_1_w1_l4_f4hi out1_n_r2_12_1_1_w1_l4_f4hi out2_n_r2_12_1_1_w1_l4_f4hi out3_n_r2_12_1_1_w1_l4_f4hi vss mirror_n_r2_12_1_1_w1_l4_f4
vo1_n_r2_12_1_1_w1_l4_f4hi nhi out1_n_r2_12_1_1_w1_l4_f4hi 0
vo2_n_r2_12_1_1_w1_l4_f4hi nhi out2_n_r2_12_1_1_w1_l4_f4hi 0
vo3_n_r2_12_1_1_w1_l4_f4hi nhi out3_n_r2_12_1_1_w1_l4_f4hi 0

* mirror_p_r1_8_8_2_w4_l20_f2: 0.25 uA into 1 unit
iref_p_r1_8_8_2_w4_l20_f2 in_p_r1_8_8_2_w4_l20_f2 0 0.25u
x_p_r1_8_8_2_w4_l20_f2 in_p_r1_8_8_2_w4_l20_f2 out1_p_r1_8_8_2_w4_l20_f2 out2_p_r1_8_8_2_w4_l20_f2 out3_p_r1_8_8_2_w4_l20_f2 vdd mirror_p_r1_8_8_2_w4_l20_f2
efollow_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 0 in_p_r1_8_8_2_w4_l20_f2 0 1
vo1_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 out1_p_r1_8_8_2_w4_l20_f2 0
vo2_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 out2_p_r1_8_8_2_w4_l20_f2 0
vo3_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 out3_p_r1_8_8_2_w4_l20_f2 0
iref_p_r1_8_8_2_w4_l20_f2lo in_p_r1_8_8_2_w4_l20_f2lo 0 0.25u
x_p_r1_8_8_2_w4_l20_f2lo in_p_r1_8_8_2_w4_l20_f2lo out1_p_r1_8_8_2_w4_l20_f2lo out2_p_r1_8_8_2_w4_l20_f2lo out3_p_r1_8_8_2_w4_l20_f2lo vdd mirror_p_r1_8_8_2_w4_l20_f2
vo1_p_r1_8_8_2_w4_l20_f2lo plo out1_p_r1_8_8_2_w4_l20_f2lo 0
vo2_p_r1_8_8_2_w4_l20_f2lo plo out2_p_r1_8_8_2_w4_l20_f2lo 0
vo3_p_r1_8_8_2_w4_l20_f2lo plo out3_p_r1_8_8_2_w4_l20_f2lo 0
iref_p_r1_8_8_2_w4_l20_f2hi in_p_r1_8_8_2_w4_l20_f2hi 0 0.25u
x_p_r1_8_8_2_w4_l20_f2hi in_p_r1_8_8_2_w4_l20_f2hi out1_p_r1_8_8_2_w4_l20_f2hi out2_p_r1_8_8_2_w4_l20_f2hi out3_p_r1_8_8_2_w4_l20_f2hi vdd mirror_p_r1_8_8_2_w4_l20_f2
vo1_p_r1_8_8_2_w4_l20_f2hi phi out1_p_r1_8_8_2_w4_l20_f2hi 0
vo2_p_r1_8_8_2_w4_l20_f2hi phi out2_p_r1_8_8_2_w4_l20_f2hi 0
vo3_p_r1_8_8_2_w4_l20_f2hi phi out3_p_r1_8_8_2_w4_l20_f2hi 0

* mirror_n_r1_4_1_1_w1_l4_f4: 0.25 uA into 1 unit
iref_n_r1_4_1_1_w1_l4_f4 vdd in_n_r1_4_1_1_w1_l4_f4 0.25u
x_n_r1_4_1_1_w1_l4_f4 in_n_r1_4_1_1_w1_l4_f4 out1_n_r1_4_1_1_w1_l4_f4 out2_n_r1_4_1_1_w1_l4_f4 out3_n_r1_4_1_1_w1_l4_f4 vss mirror_n_r1_4_1_1_w1_l4_f4
efollow_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 0 in_n_r1_4_1_1_w1_l4_f4 0 1
vo1_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 out1_n_r1_4_1_1_w1_l4_f4 0
vo2_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 out2_n_r1_4_1_1_w1_l4_f4 0
vo3_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 out3_n_r1_4_1_1_w1_l4_f4 0
iref_n_r1_4_1_1_w1_l4_f4lo vdd in_n_r1_4_1_1_w1_l4_f4lo 0.25u
x_n_r1_4_1_1_w1_l4_f4lo in_n_r1_4_1_1_w1_l4_f4lo out1_n_r1_4_1_1_w1_l4_f4lo out2_n_r1_4_1_1_w1_l4_f4lo out3_n_r1_4_1_1_w1_l4_f4lo vss mirror_n_r1_4_1_1_w1_l4_f4
vo1_n_r1_4_1_1_w1_l4_f4lo nlo out1_n_r1_4_1_1_w1_l4_f4lo 0
vo2_n_r1_4_1_1_w1_l4_f4lo nlo out2_n_r1_4_1_1_w1_l4_f4lo 0
vo3_n_r1_4_1_1_w1_l4_f4lo nlo out3_n_r1_4_1_1_w1_l4_f4lo 0
iref_n_r1_4_1_1_w1_l4_f4hi vdd in_n_r1_4_1_1_w1_l4_f4hi 0.25u
x_n_r1_4_1_1_w1_l4_f4hi in_n_r1_4_1_1_w1_l4_f4hi out1_n_r1_4_1_1_w1_l4_f4hi out2_n_r1_4_1_1_w1_l4_f4hi out3_n_r1_4_1_1_w1_l4_f4hi vss mirror_n_r1_4_1_1_w1_l4_f4
vo1_n_r1_4_1_1_w1_l4_f4hi nhi out1_n_r1_4_1_1_w1_l4_f4hi 0
vo2_n_r1_4_1_1_w1_l4_f4hi nhi out2_n_r1_4_1_1_w1_l4_f4hi 0
vo3_n_r1_4_1_1_w1_l4_f4hi nhi out3_n_r1_4_1_1_w1_l4_f4hi 0

* mirror_p_r1_3_3_2_w1_l20_f4: 0.25 uA into 1 unit
iref_p_r1_3_3_2_w1_l20_f4 in_p_r1_3_3_2_w1_l20_f4 0 0.25u
x_p_r1_3_3_2_w1_l20_f4 in_p_r1_3_3_2_w1_l20_f4 out1_p_r1_3_3_2_w1_l20_f4 out2_p_r1_3_3_2_w1_l20_f4 out3_p_r1_3_3_2_w1_l20_f4 vdd mirror_p_r1_3_3_2_w1_l20_f4
efollow_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 0 in_p_r1_3_3_2_w1_l20_f4 0 1
vo1_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 out1_p_r1_3_3_2_w1_l20_f4 0
vo2_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 out2_p_r1_3_3_2_w1_l20_f4 0
vo3_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 out3_p_r1_3_3_2_w1_l20_f4 0
iref_p_r1_3_3_2_w1_l20_f4lo in_p_r1_3_3_2_w1_l20_f4lo 0 0.25u
x_p_r1_3_3_2_w1_l20_f4lo in_p_r1_3_3_2_w1_l20_f4lo out1_p_r1_3_3_2_w1_l20_f4lo out2_p_r1_3_3_2_w1_l20_f4lo out3_p_r1_3_3_2_w1_l20_f4lo vdd mirror_p_r1_3_3_2_w1_l20_f4
vo1_p_r1_3_3_2_w1_l20_f4lo plo out1_p_r1_3_3_2_w1_l20_f4lo 0
vo2_p_r1_3_3_2_w1_l20_f4lo plo out2_p_r1_3_3_2_w1_l20_f4lo 0
vo3_p_r1_3_3_2_w1_l20_f4lo plo out3_p_r1_3_3_2_w1_l20_f4lo 0
iref_p_r1_3_3_2_w1_l20_f4hi in_p_r1_3_3_2_w1_l20_f4hi 0 0.25u
x_p_r1_3_3_2_w1_l20_f4hi in_p_r1_3_3_2_w1_l20_f4hi out1_p_r1_3_3_2_w1_l20_f4hi out2_p_r1_3_3_2_w1_l20_f4hi out3_p_r1_3_3_2_w1_l20_f4hi vdd mirror_p_r1_3_3_2_w1_l20_f4
vo1_p_r1_3_3_2_w1_l20_f4hi phi out1_p_r1_3_3_2_w1_l20_f4hi 0
vo2_p_r1_3_3_2_w1_l20_f4hi phi out2_p_r1_3_3_2_w1_l20_f4hi 0
vo3_p_r1_3_3_2_w1_l20_f4hi phi out3_p_r1_3_3_2_w1_l20_f4hi 0

* mirror_n_r1_1_w0p5_l20_f4_c1: 0.5 uA into 1 unit
iref_n_r1_1_w0p5_l20_f4_c1 vdd in_n_r1_1_w0p5_l20_f4_c1 0.5u
x_n_r1_1_w0p5_l20_f4_c1 in_n_r1_1_w0p5_l20_f4_c1 out1_n_r1_1_w0p5_l20_f4_c1 vcas_n_r1_1_w0p5_l20_f4_c1 vss mirror_n_r1_1_w0p5_l20_f4_c1
ecas_n_r1_1_w0p5_l20_f4_c1 vcas_n_r1_1_w0p5_l20_f4_c1 ncas in_n_r1_1_w0p5_l20_f4_c1 0 1
efollow_n_r1_1_w0p5_l20_f4_c1 follow_n_r1_1_w0p5_l20_f4_c1 0 in_n_r1_1_w0p5_l20_f4_c1 0 1
vo1_n_r1_1_w0p5_l20_f4_c1 follow_n_r1_1_w0p5_l20_f4_c1 out1_n_r1_1_w0p5_l20_f4_c1 0
iref_n_r1_1_w0p5_l20_f4_c1lo vdd in_n_r1_1_w0p5_l20_f4_c1lo 0.5u
x_n_r1_1_w0p5_l20_f4_c1lo in_n_r1_1_w0p5_l20_f4_c1lo out1_n_r1_1_w0p5_l20_f4_c1lo vcas_n_r1_1_w0p5_l20_f4_c1lo vss mirror_n_r1_1_w0p5_l20_f4_c1
ecas_n_r1_1_w0p5_l20_f4_c1lo vcas_n_r1_1_w0p5_l20_f4_c1lo ncas in_n_r1_1_w0p5_l20_f4_c1lo 0 1
vo1_n_r1_1_w0p5_l20_f4_c1lo nlo out1_n_r1_1_w0p5_l20_f4_c1lo 0
iref_n_r1_1_w0p5_l20_f4_c1hi vdd in_n_r1_1_w0p5_l20_f4_c1hi 0.5u
x_n_r1_1_w0p5_l20_f4_c1hi in_n_r1_1_w0p5_l20_f4_c1hi out1_n_r1_1_w0p5_l20_f4_c1hi vcas_n_r1_1_w0p5_l20_f4_c1hi vss mirror_n_r1_1_w0p5_l20_f4_c1
ecas_n_r1_1_w0p5_l20_f4_c1hi vcas_n_r1_1_w0p5_l20_f4_c1hi ncas in_n_r1_1_w0p5_l20_f4_c1hi 0 1
vo1_n_r1_1_w0p5_l20_f4_c1hi nhi out1_n_r1_1_w0p5_l20_f4_c1hi 0

* mirror_n_r4_1_w2_l4_f2: 1 uA into 4 units
iref_n_r4_1_w2_l4_f2 vdd in_n_r4_1_w2_l4_f2 1u
x_n_r4_1_w2_l4_f2 in_n_r4_1_w2_l4_f2 out1_n_r4_1_w2_l4_f2 vss mirror_n_r4_1_w2_l4_f2
efollow_n_r4_1_w2_l4_f2 follow_n_r4_1_w2_l4_f2 0 in_n_r4_1_w2_l4_f2 0 1
vo1_n_r4_1_w2_l4_f2 follow_n_r4_1_w2_l4_f2 out1_n_r4_1_w2_l4_f2 0
iref_n_r4_1_w2_l4_f2lo vdd in_n_r4_1_w2_l4_f2lo 1u
x_n_r4_1_w2_l4_f2lo in_n_r4_1_w2_l4_f2lo out1_n_r4_1_w2_l4_f2lo vss mirror_n_r4_1_w2_l4_f2
vo1_n_r4_1_w2_l4_f2lo nlo out1_n_r4_1_w2_l4_f2lo 0
iref_n_r4_1_w2_l4_f2hi vdd in_n_r4_1_w2_l4_f2hi 1u
x_n_r4_1_w2_l4_f2hi in_n_r4_1_w2_l4_f2hi out1_n_r4_1_w2_l4_f2hi vss mirror_n_r4_1_w2_l4_f2
vo1_n_r4_1_w2_l4_f2hi nhi out1_n_r4_1_w2_l4_f2hi 0

* mirror_p_r1_2_1_w1_l20_f4: 0.25 uA into 1 unit
iref_p_r1_2_1_w1_l20_f4 in_p_r1_2_1_w1_l20_f4 0 0.25u
x_p_r1_2_1_w1_l20_f4 in_p_r1_2_1_w1_l20_f4 out1_p_r1_2_1_w1_l20_f4 out2_p_r1_2_1_w1_l20_f4 vdd mirror_p_r1_2_1_w1_l20_f4
efollow_p_r1_2_1_w1_l20_f4 follow_p_r1_2_1_w1_l20_f4 0 in_p_r1_2_1_w1_l20_f4 0 1
vo1_p_r1_2_1_w1_l20_f4 follow_p_r1_2_1_w1_l20_f4 out1_p_r1_2_1_w1_l20_f4 0
vo2_p_r1_2_1_w1_l20_f4 follow_p_r1_2_1_w1_l20_f4 out2_p_r1_2_1_w1_l20_f4 0
iref_p_r1_2_1_w1_l20_f4lo in_p_r1_2_1_w1_l20_f4lo 0 0.25u
x_p_r1_2_1_w1_l20_f4lo in_p_r1_2_1_w1_l20_f4lo out1_p_r1_2_1_w1_l20_f4lo out2_p_r1_2_1_w1_l20_f4lo vdd mirror_p_r1_2_1_w1_l20_f4
vo1_p_r1_2_1_w1_l20_f4lo plo out1_p_r1_2_1_w1_l20_f4lo 0
vo2_p_r1_2_1_w1_l20_f4lo plo out2_p_r1_2_1_w1_l20_f4lo 0
iref_p_r1_2_1_w1_l20_f4hi in_p_r1_2_1_w1_l20_f4hi 0 0.25u
x_p_r1_2_1_w1_l20_f4hi in_p_r1_2_1_w1_l20_f4hi out1_p_r1_2_1_w1_l20_f4hi out2_p_r1_2_1_w1_l20_f4hi vdd mirror_p_r1_2_1_w1_l20_f4
vo1_p_r1_2_1_w1_l20_f4hi phi out1_p_r1_2_1_w1_l20_f4hi 0
vo2_p_r1_2_1_w1_l20_f4hi phi out2_p_r1_2_1_w1_l20_f4hi 0

.control
set num_threads=1
op
let error_pct_n_r1_2_w0p5_l4_f2_out1 = 100*(i(vo1_n_r1_2_w0p5_l4_f2)/(1e-6*2/1) - 1)
echo "error_pct_n_r1_2_w0p5_l4_f2_out1 = $&error_pct_n_r1_2_w0p5_l4_f2_out1"
let error_lo_pct_n_r1_2_w0p5_l4_f2_out1 = 100*(i(vo1_n_r1_2_w0p5_l4_f2lo)/(1e-6*2/1) - 1)
echo "error_lo_pct_n_r1_2_w0p5_l4_f2_out1 = $&error_lo_pct_n_r1_2_w0p5_l4_f2_out1"
let error_hi_pct_n_r1_2_w0p5_l4_f2_out1 = 100*(i(vo1_n_r1_2_w0p5_l4_f2hi)/(1e-6*2/1) - 1)
echo "error_hi_pct_n_r1_2_w0p5_l4_f2_out1 = $&error_hi_pct_n_r1_2_w0p5_l4_f2_out1"
let error_pct_n_r4_2_w0p5_l4_f1_out1 = 100*(i(vo1_n_r4_2_w0p5_l4_f1)/(1e-6*2/4) - 1)
echo "error_pct_n_r4_2_w0p5_l4_f1_out1 = $&error_pct_n_r4_2_w0p5_l4_f1_out1"
let error_lo_pct_n_r4_2_w0p5_l4_f1_out1 = 100*(i(vo1_n_r4_2_w0p5_l4_f1lo)/(1e-6*2/4) - 1)
echo "error_lo_pct_n_r4_2_w0p5_l4_f1_out1 = $&error_lo_pct_n_r4_2_w0p5_l4_f1_out1"
let error_hi_pct_n_r4_2_w0p5_l4_f1_out1 = 100*(i(vo1_n_r4_2_w0p5_l4_f1hi)/(1e-6*2/4) - 1)
echo "error_hi_pct_n_r4_2_w0p5_l4_f1_out1 = $&error_hi_pct_n_r4_2_w0p5_l4_f1_out1"
let error_pct_n_r1_1_w0p5_l4_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l4_f4_c1)/(2e-6*1/1) - 1)
echo "error_pct_n_r1_1_w0p5_l4_f4_c1_out1 = $&error_pct_n_r1_1_w0p5_l4_f4_c1_out1"
let error_lo_pct_n_r1_1_w0p5_l4_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l4_f4_c1lo)/(2e-6*1/1) - 1)
echo "error_lo_pct_n_r1_1_w0p5_l4_f4_c1_out1 = $&error_lo_pct_n_r1_1_w0p5_l4_f4_c1_out1"
let error_hi_pct_n_r1_1_w0p5_l4_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l4_f4_c1hi)/(2e-6*1/1) - 1)
echo "error_hi_pct_n_r1_1_w0p5_l4_f4_c1_out1 = $&error_hi_pct_n_r1_1_w0p5_l4_f4_c1_out1"
let error_pct_p_r1_2_2_w1_l3_f2_out1 = 100*(-i(vo1_p_r1_2_2_w1_l3_f2)/(1e-6*2/1) - 1)
echo "error_pct_p_r1_2_2_w1_l3_f2_out1 = $&error_pct_p_r1_2_2_w1_l3_f2_out1"
let error_pct_p_r1_2_2_w1_l3_f2_out2 = 100*(-i(vo2_p_r1_2_2_w1_l3_f2)/(1e-6*2/1) - 1)
echo "error_pct_p_r1_2_2_w1_l3_f2_out2 = $&error_pct_p_r1_2_2_w1_l3_f2_out2"
let error_lo_pct_p_r1_2_2_w1_l3_f2_out1 = 100*(-i(vo1_p_r1_2_2_w1_l3_f2lo)/(1e-6*2/1) - 1)
echo "error_lo_pct_p_r1_2_2_w1_l3_f2_out1 = $&error_lo_pct_p_r1_2_2_w1_l3_f2_out1"
let error_lo_pct_p_r1_2_2_w1_l3_f2_out2 = 100*(-i(vo2_p_r1_2_2_w1_l3_f2lo)/(1e-6*2/1) - 1)
echo "error_lo_pct_p_r1_2_2_w1_l3_f2_out2 = $&error_lo_pct_p_r1_2_2_w1_l3_f2_out2"
let error_hi_pct_p_r1_2_2_w1_l3_f2_out1 = 100*(-i(vo1_p_r1_2_2_w1_l3_f2hi)/(1e-6*2/1) - 1)
echo "error_hi_pct_p_r1_2_2_w1_l3_f2_out1 = $&error_hi_pct_p_r1_2_2_w1_l3_f2_out1"
let error_hi_pct_p_r1_2_2_w1_l3_f2_out2 = 100*(-i(vo2_p_r1_2_2_w1_l3_f2hi)/(1e-6*2/1) - 1)
echo "error_hi_pct_p_r1_2_2_w1_l3_f2_out2 = $&error_hi_pct_p_r1_2_2_w1_l3_f2_out2"
let error_pct_p_r4_2_w1_l3_f1_out1 = 100*(-i(vo1_p_r4_2_w1_l3_f1)/(1e-6*2/4) - 1)
echo "error_pct_p_r4_2_w1_l3_f1_out1 = $&error_pct_p_r4_2_w1_l3_f1_out1"
let error_lo_pct_p_r4_2_w1_l3_f1_out1 = 100*(-i(vo1_p_r4_2_w1_l3_f1lo)/(1e-6*2/4) - 1)
echo "error_lo_pct_p_r4_2_w1_l3_f1_out1 = $&error_lo_pct_p_r4_2_w1_l3_f1_out1"
let error_hi_pct_p_r4_2_w1_l3_f1_out1 = 100*(-i(vo1_p_r4_2_w1_l3_f1hi)/(1e-6*2/4) - 1)
echo "error_hi_pct_p_r4_2_w1_l3_f1_out1 = $&error_hi_pct_p_r4_2_w1_l3_f1_out1"
let error_pct_p_r1_1_w1_l3_f4_c1_out1 = 100*(-i(vo1_p_r1_1_w1_l3_f4_c1)/(2e-6*1/1) - 1)
echo "error_pct_p_r1_1_w1_l3_f4_c1_out1 = $&error_pct_p_r1_1_w1_l3_f4_c1_out1"
let error_lo_pct_p_r1_1_w1_l3_f4_c1_out1 = 100*(-i(vo1_p_r1_1_w1_l3_f4_c1lo)/(2e-6*1/1) - 1)
echo "error_lo_pct_p_r1_1_w1_l3_f4_c1_out1 = $&error_lo_pct_p_r1_1_w1_l3_f4_c1_out1"
let error_hi_pct_p_r1_1_w1_l3_f4_c1_out1 = 100*(-i(vo1_p_r1_1_w1_l3_f4_c1hi)/(2e-6*1/1) - 1)
echo "error_hi_pct_p_r1_1_w1_l3_f4_c1_out1 = $&error_hi_pct_p_r1_1_w1_l3_f4_c1_out1"
let error_pct_n_r2_12_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r2_12_1_1_w1_l4_f4)/(5e-7*12/2) - 1)
echo "error_pct_n_r2_12_1_1_w1_l4_f4_out1 = $&error_pct_n_r2_12_1_1_w1_l4_f4_out1"
let error_lo_pct_n_r2_12_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r2_12_1_1_w1_l4_f4lo)/(5e-7*12/2) - 1)
echo "error_lo_pct_n_r2_12_1_1_w1_l4_f4_out1 = $&error_lo_pct_n_r2_12_1_1_w1_l4_f4_out1"
let error_hi_pct_n_r2_12_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r2_12_1_1_w1_l4_f4hi)/(5e-7*12/2) - 1)
echo "error_hi_pct_n_r2_12_1_1_w1_l4_f4_out1 = $&error_hi_pct_n_r2_12_1_1_w1_l4_f4_out1"
let error_pct_n_r2_12_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r2_12_1_1_w1_l4_f4)/(5e-7*1/2) - 1)
echo "error_pct_n_r2_12_1_1_w1_l4_f4_out2 = $&error_pct_n_r2_12_1_1_w1_l4_f4_out2"
let error_lo_pct_n_r2_12_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r2_12_1_1_w1_l4_f4lo)/(5e-7*1/2) - 1)
echo "error_lo_pct_n_r2_12_1_1_w1_l4_f4_out2 = $&error_lo_pct_n_r2_12_1_1_w1_l4_f4_out2"
let error_hi_pct_n_r2_12_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r2_12_1_1_w1_l4_f4hi)/(5e-7*1/2) - 1)
echo "error_hi_pct_n_r2_12_1_1_w1_l4_f4_out2 = $&error_hi_pct_n_r2_12_1_1_w1_l4_f4_out2"
let error_pct_n_r2_12_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r2_12_1_1_w1_l4_f4)/(5e-7*1/2) - 1)
echo "error_pct_n_r2_12_1_1_w1_l4_f4_out3 = $&error_pct_n_r2_12_1_1_w1_l4_f4_out3"
let error_lo_pct_n_r2_12_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r2_12_1_1_w1_l4_f4lo)/(5e-7*1/2) - 1)
echo "error_lo_pct_n_r2_12_1_1_w1_l4_f4_out3 = $&error_lo_pct_n_r2_12_1_1_w1_l4_f4_out3"
let error_hi_pct_n_r2_12_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r2_12_1_1_w1_l4_f4hi)/(5e-7*1/2) - 1)
echo "error_hi_pct_n_r2_12_1_1_w1_l4_f4_out3 = $&error_hi_pct_n_r2_12_1_1_w1_l4_f4_out3"
let error_pct_p_r1_8_8_2_w4_l20_f2_out1 = 100*(-i(vo1_p_r1_8_8_2_w4_l20_f2)/(2.5e-7*8/1) - 1)
echo "error_pct_p_r1_8_8_2_w4_l20_f2_out1 = $&error_pct_p_r1_8_8_2_w4_l20_f2_out1"
let error_lo_pct_p_r1_8_8_2_w4_l20_f2_out1 = 100*(-i(vo1_p_r1_8_8_2_w4_l20_f2lo)/(2.5e-7*8/1) - 1)
echo "error_lo_pct_p_r1_8_8_2_w4_l20_f2_out1 = $&error_lo_pct_p_r1_8_8_2_w4_l20_f2_out1"
let error_hi_pct_p_r1_8_8_2_w4_l20_f2_out1 = 100*(-i(vo1_p_r1_8_8_2_w4_l20_f2hi)/(2.5e-7*8/1) - 1)
echo "error_hi_pct_p_r1_8_8_2_w4_l20_f2_out1 = $&error_hi_pct_p_r1_8_8_2_w4_l20_f2_out1"
let error_pct_p_r1_8_8_2_w4_l20_f2_out2 = 100*(-i(vo2_p_r1_8_8_2_w4_l20_f2)/(2.5e-7*8/1) - 1)
echo "error_pct_p_r1_8_8_2_w4_l20_f2_out2 = $&error_pct_p_r1_8_8_2_w4_l20_f2_out2"
let error_lo_pct_p_r1_8_8_2_w4_l20_f2_out2 = 100*(-i(vo2_p_r1_8_8_2_w4_l20_f2lo)/(2.5e-7*8/1) - 1)
echo "error_lo_pct_p_r1_8_8_2_w4_l20_f2_out2 = $&error_lo_pct_p_r1_8_8_2_w4_l20_f2_out2"
let error_hi_pct_p_r1_8_8_2_w4_l20_f2_out2 = 100*(-i(vo2_p_r1_8_8_2_w4_l20_f2hi)/(2.5e-7*8/1) - 1)
echo "error_hi_pct_p_r1_8_8_2_w4_l20_f2_out2 = $&error_hi_pct_p_r1_8_8_2_w4_l20_f2_out2"
let error_pct_p_r1_8_8_2_w4_l20_f2_out3 = 100*(-i(vo3_p_r1_8_8_2_w4_l20_f2)/(2.5e-7*2/1) - 1)
echo "error_pct_p_r1_8_8_2_w4_l20_f2_out3 = $&error_pct_p_r1_8_8_2_w4_l20_f2_out3"
let error_lo_pct_p_r1_8_8_2_w4_l20_f2_out3 = 100*(-i(vo3_p_r1_8_8_2_w4_l20_f2lo)/(2.5e-7*2/1) - 1)
echo "error_lo_pct_p_r1_8_8_2_w4_l20_f2_out3 = $&error_lo_pct_p_r1_8_8_2_w4_l20_f2_out3"
let error_hi_pct_p_r1_8_8_2_w4_l20_f2_out3 = 100*(-i(vo3_p_r1_8_8_2_w4_l20_f2hi)/(2.5e-7*2/1) - 1)
echo "error_hi_pct_p_r1_8_8_2_w4_l20_f2_out3 = $&error_hi_pct_p_r1_8_8_2_w4_l20_f2_out3"
let error_pct_n_r1_4_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r1_4_1_1_w1_l4_f4)/(2.5e-7*4/1) - 1)
echo "error_pct_n_r1_4_1_1_w1_l4_f4_out1 = $&error_pct_n_r1_4_1_1_w1_l4_f4_out1"
let error_lo_pct_n_r1_4_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r1_4_1_1_w1_l4_f4lo)/(2.5e-7*4/1) - 1)
echo "error_lo_pct_n_r1_4_1_1_w1_l4_f4_out1 = $&error_lo_pct_n_r1_4_1_1_w1_l4_f4_out1"
let error_hi_pct_n_r1_4_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r1_4_1_1_w1_l4_f4hi)/(2.5e-7*4/1) - 1)
echo "error_hi_pct_n_r1_4_1_1_w1_l4_f4_out1 = $&error_hi_pct_n_r1_4_1_1_w1_l4_f4_out1"
let error_pct_n_r1_4_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r1_4_1_1_w1_l4_f4)/(2.5e-7*1/1) - 1)
echo "error_pct_n_r1_4_1_1_w1_l4_f4_out2 = $&error_pct_n_r1_4_1_1_w1_l4_f4_out2"
let error_lo_pct_n_r1_4_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r1_4_1_1_w1_l4_f4lo)/(2.5e-7*1/1) - 1)
echo "error_lo_pct_n_r1_4_1_1_w1_l4_f4_out2 = $&error_lo_pct_n_r1_4_1_1_w1_l4_f4_out2"
let error_hi_pct_n_r1_4_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r1_4_1_1_w1_l4_f4hi)/(2.5e-7*1/1) - 1)
echo "error_hi_pct_n_r1_4_1_1_w1_l4_f4_out2 = $&error_hi_pct_n_r1_4_1_1_w1_l4_f4_out2"
let error_pct_n_r1_4_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r1_4_1_1_w1_l4_f4)/(2.5e-7*1/1) - 1)
echo "error_pct_n_r1_4_1_1_w1_l4_f4_out3 = $&error_pct_n_r1_4_1_1_w1_l4_f4_out3"
let error_lo_pct_n_r1_4_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r1_4_1_1_w1_l4_f4lo)/(2.5e-7*1/1) - 1)
echo "error_lo_pct_n_r1_4_1_1_w1_l4_f4_out3 = $&error_lo_pct_n_r1_4_1_1_w1_l4_f4_out3"
let error_hi_pct_n_r1_4_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r1_4_1_1_w1_l4_f4hi)/(2.5e-7*1/1) - 1)
echo "error_hi_pct_n_r1_4_1_1_w1_l4_f4_out3 = $&error_hi_pct_n_r1_4_1_1_w1_l4_f4_out3"
let error_pct_p_r1_3_3_2_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_3_3_2_w1_l20_f4)/(2.5e-7*3/1) - 1)
echo "error_pct_p_r1_3_3_2_w1_l20_f4_out1 = $&error_pct_p_r1_3_3_2_w1_l20_f4_out1"
let error_lo_pct_p_r1_3_3_2_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_3_3_2_w1_l20_f4lo)/(2.5e-7*3/1) - 1)
echo "error_lo_pct_p_r1_3_3_2_w1_l20_f4_out1 = $&error_lo_pct_p_r1_3_3_2_w1_l20_f4_out1"
let error_hi_pct_p_r1_3_3_2_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_3_3_2_w1_l20_f4hi)/(2.5e-7*3/1) - 1)
echo "error_hi_pct_p_r1_3_3_2_w1_l20_f4_out1 = $&error_hi_pct_p_r1_3_3_2_w1_l20_f4_out1"
let error_pct_p_r1_3_3_2_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_3_3_2_w1_l20_f4)/(2.5e-7*3/1) - 1)
echo "error_pct_p_r1_3_3_2_w1_l20_f4_out2 = $&error_pct_p_r1_3_3_2_w1_l20_f4_out2"
let error_lo_pct_p_r1_3_3_2_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_3_3_2_w1_l20_f4lo)/(2.5e-7*3/1) - 1)
echo "error_lo_pct_p_r1_3_3_2_w1_l20_f4_out2 = $&error_lo_pct_p_r1_3_3_2_w1_l20_f4_out2"
let error_hi_pct_p_r1_3_3_2_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_3_3_2_w1_l20_f4hi)/(2.5e-7*3/1) - 1)
echo "error_hi_pct_p_r1_3_3_2_w1_l20_f4_out2 = $&error_hi_pct_p_r1_3_3_2_w1_l20_f4_out2"
let error_pct_p_r1_3_3_2_w1_l20_f4_out3 = 100*(-i(vo3_p_r1_3_3_2_w1_l20_f4)/(2.5e-7*2/1) - 1)
echo "error_pct_p_r1_3_3_2_w1_l20_f4_out3 = $&error_pct_p_r1_3_3_2_w1_l20_f4_out3"
let error_lo_pct_p_r1_3_3_2_w1_l20_f4_out3 = 100*(-i(vo3_p_r1_3_3_2_w1_l20_f4lo)/(2.5e-7*2/1) - 1)
echo "error_lo_pct_p_r1_3_3_2_w1_l20_f4_out3 = $&error_lo_pct_p_r1_3_3_2_w1_l20_f4_out3"
let error_hi_pct_p_r1_3_3_2_w1_l20_f4_out3 = 100*(-i(vo3_p_r1_3_3_2_w1_l20_f4hi)/(2.5e-7*2/1) - 1)
echo "error_hi_pct_p_r1_3_3_2_w1_l20_f4_out3 = $&error_hi_pct_p_r1_3_3_2_w1_l20_f4_out3"
let error_pct_n_r1_1_w0p5_l20_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l20_f4_c1)/(5e-7*1/1) - 1)
echo "error_pct_n_r1_1_w0p5_l20_f4_c1_out1 = $&error_pct_n_r1_1_w0p5_l20_f4_c1_out1"
let error_lo_pct_n_r1_1_w0p5_l20_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l20_f4_c1lo)/(5e-7*1/1) - 1)
echo "error_lo_pct_n_r1_1_w0p5_l20_f4_c1_out1 = $&error_lo_pct_n_r1_1_w0p5_l20_f4_c1_out1"
let error_hi_pct_n_r1_1_w0p5_l20_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l20_f4_c1hi)/(5e-7*1/1) - 1)
echo "error_hi_pct_n_r1_1_w0p5_l20_f4_c1_out1 = $&error_hi_pct_n_r1_1_w0p5_l20_f4_c1_out1"
let error_pct_n_r4_1_w2_l4_f2_out1 = 100*(i(vo1_n_r4_1_w2_l4_f2)/(1e-6*1/4) - 1)
echo "error_pct_n_r4_1_w2_l4_f2_out1 = $&error_pct_n_r4_1_w2_l4_f2_out1"
let error_lo_pct_n_r4_1_w2_l4_f2_out1 = 100*(i(vo1_n_r4_1_w2_l4_f2lo)/(1e-6*1/4) - 1)
echo "error_lo_pct_n_r4_1_w2_l4_f2_out1 = $&error_lo_pct_n_r4_1_w2_l4_f2_out1"
let error_hi_pct_n_r4_1_w2_l4_f2_out1 = 100*(i(vo1_n_r4_1_w2_l4_f2hi)/(1e-6*1/4) - 1)
echo "error_hi_pct_n_r4_1_w2_l4_f2_out1 = $&error_hi_pct_n_r4_1_w2_l4_f2_out1"
let error_pct_p_r1_2_1_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_2_1_w1_l20_f4)/(2.5e-7*2/1) - 1)
echo "error_pct_p_r1_2_1_w1_l20_f4_out1 = $&error_pct_p_r1_2_1_w1_l20_f4_out1"
let error_lo_pct_p_r1_2_1_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_2_1_w1_l20_f4lo)/(2.5e-7*2/1) - 1)
echo "error_lo_pct_p_r1_2_1_w1_l20_f4_out1 = $&error_lo_pct_p_r1_2_1_w1_l20_f4_out1"
let error_hi_pct_p_r1_2_1_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_2_1_w1_l20_f4hi)/(2.5e-7*2/1) - 1)
echo "error_hi_pct_p_r1_2_1_w1_l20_f4_out1 = $&error_hi_pct_p_r1_2_1_w1_l20_f4_out1"
let error_pct_p_r1_2_1_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_2_1_w1_l20_f4)/(2.5e-7*1/1) - 1)
echo "error_pct_p_r1_2_1_w1_l20_f4_out2 = $&error_pct_p_r1_2_1_w1_l20_f4_out2"
let error_lo_pct_p_r1_2_1_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_2_1_w1_l20_f4lo)/(2.5e-7*1/1) - 1)
echo "error_lo_pct_p_r1_2_1_w1_l20_f4_out2 = $&error_lo_pct_p_r1_2_1_w1_l20_f4_out2"
let error_hi_pct_p_r1_2_1_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_2_1_w1_l20_f4hi)/(2.5e-7*1/1) - 1)
echo "error_hi_pct_p_r1_2_1_w1_l20_f4_out2 = $&error_hi_pct_p_r1_2_1_w1_l20_f4_out2"
* gm/Id of each reference from its current 0.5% either side
dc iref_n_r1_2_w0p5_l4_f2 0.995e-6 1.005e-6 1e-08
let gm_id_n_r1_2_w0p5_l4_f2 = ln(1.005/0.995)/(v(in_n_r1_2_w0p5_l4_f2)[1] - v(in_n_r1_2_w0p5_l4_f2)[0])
echo "gm_id_n_r1_2_w0p5_l4_f2 = $&gm_id_n_r1_2_w0p5_l4_f2"
dc iref_n_r4_2_w0p5_l4_f1 0.995e-6 1.005e-6 1e-08
let gm_id_n_r4_2_w0p5_l4_f1 = ln(1.005/0.995)/(v(in_n_r4_2_w0p5_l4_f1)[1] - v(in_n_r4_2_w0p5_l4_f1)[0])
echo "gm_id_n_r4_2_w0p5_l4_f1 = $&gm_id_n_r4_2_w0p5_l4_f1"
dc iref_n_r1_1_w0p5_l4_f4_c1 1.99e-6 2.01e-6 2e-08
let gm_id_n_r1_1_w0p5_l4_f4_c1 = ln(1.005/0.995)/(v(in_n_r1_1_w0p5_l4_f4_c1)[1] - v(in_n_r1_1_w0p5_l4_f4_c1)[0])
echo "gm_id_n_r1_1_w0p5_l4_f4_c1 = $&gm_id_n_r1_1_w0p5_l4_f4_c1"
dc iref_p_r1_2_2_w1_l3_f2 0.995e-6 1.005e-6 1e-08
let gm_id_p_r1_2_2_w1_l3_f2 = ln(1.005/0.995)/(v(in_p_r1_2_2_w1_l3_f2)[0] - v(in_p_r1_2_2_w1_l3_f2)[1])
echo "gm_id_p_r1_2_2_w1_l3_f2 = $&gm_id_p_r1_2_2_w1_l3_f2"
dc iref_p_r4_2_w1_l3_f1 0.995e-6 1.005e-6 1e-08
let gm_id_p_r4_2_w1_l3_f1 = ln(1.005/0.995)/(v(in_p_r4_2_w1_l3_f1)[0] - v(in_p_r4_2_w1_l3_f1)[1])
echo "gm_id_p_r4_2_w1_l3_f1 = $&gm_id_p_r4_2_w1_l3_f1"
dc iref_p_r1_1_w1_l3_f4_c1 1.99e-6 2.01e-6 2e-08
let gm_id_p_r1_1_w1_l3_f4_c1 = ln(1.005/0.995)/(v(in_p_r1_1_w1_l3_f4_c1)[0] - v(in_p_r1_1_w1_l3_f4_c1)[1])
echo "gm_id_p_r1_1_w1_l3_f4_c1 = $&gm_id_p_r1_1_w1_l3_f4_c1"
dc iref_n_r2_12_1_1_w1_l4_f4 4.975e-7 5.025e-7 5e-9
let gm_id_n_r2_12_1_1_w1_l4_f4 = ln(1.005/0.995)/(v(in_n_r2_12_1_1_w1_l4_f4)[1] - v(in_n_r2_12_1_1_w1_l4_f4)[0])
echo "gm_id_n_r2_12_1_1_w1_l4_f4 = $&gm_id_n_r2_12_1_1_w1_l4_f4"
dc iref_p_r1_8_8_2_w4_l20_f2 2.4875e-7 2.5125e-7 2.5e-9
let gm_id_p_r1_8_8_2_w4_l20_f2 = ln(1.005/0.995)/(v(in_p_r1_8_8_2_w4_l20_f2)[0] - v(in_p_r1_8_8_2_w4_l20_f2)[1])
echo "gm_id_p_r1_8_8_2_w4_l20_f2 = $&gm_id_p_r1_8_8_2_w4_l20_f2"
dc iref_n_r1_4_1_1_w1_l4_f4 2.4875e-7 2.5125e-7 2.5e-9
let gm_id_n_r1_4_1_1_w1_l4_f4 = ln(1.005/0.995)/(v(in_n_r1_4_1_1_w1_l4_f4)[1] - v(in_n_r1_4_1_1_w1_l4_f4)[0])
echo "gm_id_n_r1_4_1_1_w1_l4_f4 = $&gm_id_n_r1_4_1_1_w1_l4_f4"
dc iref_p_r1_3_3_2_w1_l20_f4 2.4875e-7 2.5125e-7 2.5e-9
let gm_id_p_r1_3_3_2_w1_l20_f4 = ln(1.005/0.995)/(v(in_p_r1_3_3_2_w1_l20_f4)[0] - v(in_p_r1_3_3_2_w1_l20_f4)[1])
echo "gm_id_p_r1_3_3_2_w1_l20_f4 = $&gm_id_p_r1_3_3_2_w1_l20_f4"
dc iref_n_r1_1_w0p5_l20_f4_c1 4.975e-7 5.025e-7 5e-9
let gm_id_n_r1_1_w0p5_l20_f4_c1 = ln(1.005/0.995)/(v(in_n_r1_1_w0p5_l20_f4_c1)[1] - v(in_n_r1_1_w0p5_l20_f4_c1)[0])
echo "gm_id_n_r1_1_w0p5_l20_f4_c1 = $&gm_id_n_r1_1_w0p5_l20_f4_c1"
dc iref_n_r4_1_w2_l4_f2 9.95e-7 1.005e-6 1e-8
let gm_id_n_r4_1_w2_l4_f2 = ln(1.005/0.995)/(v(in_n_r4_1_w2_l4_f2)[1] - v(in_n_r4_1_w2_l4_f2)[0])
echo "gm_id_n_r4_1_w2_l4_f2 = $&gm_id_n_r4_1_w2_l4_f2"
dc iref_p_r1_2_1_w1_l20_f4 2.4875e-7 2.5125e-7 2.5e-9
let gm_id_p_r1_2_1_w1_l20_f4 = ln(1.005/0.995)/(v(in_p_r1_2_1_w1_l20_f4)[0] - v(in_p_r1_2_1_w1_l20_f4)[1])
echo "gm_id_p_r1_2_1_w1_l20_f4 = $&gm_id_p_r1_2_1_w1_l20_f4"
.endc
.end
