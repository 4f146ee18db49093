current mirror ratio at the reference's drain voltage, for the mismatch samples

* every cell once, its outputs held at IN's voltage by a follower; the current in each output's
* source is its figure
vvdd vdd 0 {vdd}
vvss vss 0 0
* an ideal cascode bias, 0.3 V beyond IN, which keeps both cascode and mirror fingers saturated
vncas ncas 0 0.3
vpcas pcas 0 -0.3

* mirror_n_r1_2_w0p5_l4_f2: 1 uA into 1 unit
iref_n_r1_2_w0p5_l4_f2 vdd in_n_r1_2_w0p5_l4_f2 1u
x_n_r1_2_w0p5_l4_f2 in_n_r1_2_w0p5_l4_f2 out1_n_r1_2_w0p5_l4_f2 vss mirror_n_r1_2_w0p5_l4_f2
efollow_n_r1_2_w0p5_l4_f2 follow_n_r1_2_w0p5_l4_f2 0 in_n_r1_2_w0p5_l4_f2 0 1
vo1_n_r1_2_w0p5_l4_f2 follow_n_r1_2_w0p5_l4_f2 out1_n_r1_2_w0p5_l4_f2 0

* mirror_n_r4_2_w0p5_l4_f1: 1 uA into 4 units
iref_n_r4_2_w0p5_l4_f1 vdd in_n_r4_2_w0p5_l4_f1 1u
x_n_r4_2_w0p5_l4_f1 in_n_r4_2_w0p5_l4_f1 out1_n_r4_2_w0p5_l4_f1 vss mirror_n_r4_2_w0p5_l4_f1
efollow_n_r4_2_w0p5_l4_f1 follow_n_r4_2_w0p5_l4_f1 0 in_n_r4_2_w0p5_l4_f1 0 1
vo1_n_r4_2_w0p5_l4_f1 follow_n_r4_2_w0p5_l4_f1 out1_n_r4_2_w0p5_l4_f1 0

* mirror_n_r1_1_w0p5_l4_f4_c1: 2 uA into 1 unit
iref_n_r1_1_w0p5_l4_f4_c1 vdd in_n_r1_1_w0p5_l4_f4_c1 2u
x_n_r1_1_w0p5_l4_f4_c1 in_n_r1_1_w0p5_l4_f4_c1 out1_n_r1_1_w0p5_l4_f4_c1 vcas_n_r1_1_w0p5_l4_f4_c1 vss mirror_n_r1_1_w0p5_l4_f4_c1
ecas_n_r1_1_w0p5_l4_f4_c1 vcas_n_r1_1_w0p5_l4_f4_c1 ncas in_n_r1_1_w0p5_l4_f4_c1 0 1
efollow_n_r1_1_w0p5_l4_f4_c1 follow_n_r1_1_w0p5_l4_f4_c1 0 in_n_r1_1_w0p5_l4_f4_c1 0 1
vo1_n_r1_1_w0p5_l4_f4_c1 follow_n_r1_1_w0p5_l4_f4_c1 out1_n_r1_1_w0p5_l4_f4_c1 0

* mirror_p_r1_2_2_w1_l3_f2: 1 uA into 1 unit
iref_p_r1_2_2_w1_l3_f2 in_p_r1_2_2_w1_l3_f2 0 1u
x_p_r1_2_2_w1_l3_f2 in_p_r1_2_2_w1_l3_f2 out1_p_r1_2_2_w1_l3_f2 out2_p_r1_2_2_w1_l3_f2 vdd mirror_p_r1_2_2_w1_l3_f2
efollow_p_r1_2_2_w1_l3_f2 follow_p_r1_2_2_w1_l3_f2 0 in_p_r1_2_2_w1_l3_f2 0 1
vo1_p_r1_2_2_w1_l3_f2 follow_p_r1_2_2_w1_l3_f2 out1_p_r1_2_2_w1_l3_f2 0
vo2_p_r1_2_2_w1_l3_f2 follow_p_r1_2_2_w1_l3_f2 out2_p_r1_2_2_w1_l3_f2 0

* mirror_p_r4_2_w1_l3_f1: 1 uA into 4 units
iref_p_r4_2_w1_l3_f1 in_p_r4_2_w1_l3_f1 0 1u
x_p_r4_2_w1_l3_f1 in_p_r4_2_w1_l3_f1 out1_p_r4_2_w1_l3_f1 vdd mirror_p_r4_2_w1_l3_f1
efollow_p_r4_2_w1_l3_f1 follow_p_r4_2_w1_l3_f1 0 in_p_r4_2_w1_l3_f1 0 1
vo1_p_r4_2_w1_l3_f1 follow_p_r4_2_w1_l3_f1 out1_p_r4_2_w1_l3_f1 0

* mirror_p_r1_1_w1_l3_f4_c1: 2 uA into 1 unit
iref_p_r1_1_w1_l3_f4_c1 in_p_r1_1_w1_l3_f4_c1 0 2u
x_p_r1_1_w1_l3_f4_c1 in_p_r1_1_w1_l3_f4_c1 out1_p_r1_1_w1_l3_f4_c1 vcas_p_r1_1_w1_l3_f4_c1 vdd mirror_p_r1_1_w1_l3_f4_c1
ecas_p_r1_1_w1_l3_f4_c1 vcas_p_r1_1_w1_l3_f4_c1 pcas in_p_r1_1_w1_l3_f4_c1 0 1
efollow_p_r1_1_w1_l3_f4_c1 follow_p_r1_1_w1_l3_f4_c1 0 in_p_r1_1_w1_l3_f4_c1 0 1
vo1_p_r1_1_w1_l3_f4_c1 follow_p_r1_1_w1_l3_f4_c1 out1_p_r1_1_w1_l3_f4_c1 0

* mirror_n_r2_12_1_1_w1_l4_f4: 0.5 uA into 2 units
iref_n_r2_12_1_1_w1_l4_f4 vdd in_n_r2_12_1_1_w1_l4_f4 0.5u
x_n_r2_12_1_1_w1_l4_f4 in_n_r2_12_1_1_w1_l4_f4 out1_n_r2_12_1_1_w1_l4_f4 out2_n_r2_12_1_1_w1_l4_f4 out3_n_r2_12_1_1_w1_l4_f4 vss mirror_n_r2_12_1_1_w1_l4_f4
efollow_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 0 in_n_r2_12_1_1_w1_l4_f4 0 1
vo1_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 out1_n_r2_12_1_1_w1_l4_f4 0
vo2_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 out2_n_r2_12_1_1_w1_l4_f4 0
vo3_n_r2_12_1_1_w1_l4_f4 follow_n_r2_12_1_1_w1_l4_f4 out3_n_r2_12_1_1_w1_l4_f4 0

* mirror_p_r1_8_8_2_w4_l20_f2: 0.25 uA into 1 unit
iref_p_r1_8_8_2_w4_l20_f2 in_p_r1_8_8_2_w4_l20_f2 0 0.25u
x_p_r1_8_8_2_w4_l20_f2 in_p_r1_8_8_2_w4_l20_f2 out1_p_r1_8_8_2_w4_l20_f2 out2_p_r1_8_8_2_w4_l20_f2 out3_p_r1_8_8_2_w4_l20_f2 vdd mirror_p_r1_8_8_2_w4_l20_f2
efollow_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 0 in_p_r1_8_8_2_w4_l20_f2 0 1
vo1_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 out1_p_r1_8_8_2_w4_l20_f2 0
vo2_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 out2_p_r1_8_8_2_w4_l20_f2 0
vo3_p_r1_8_8_2_w4_l20_f2 follow_p_r1_8_8_2_w4_l20_f2 out3_p_r1_8_8_2_w4_l20_f2 0

* mirror_n_r1_4_1_1_w1_l4_f4: 0.25 uA into 1 unit
iref_n_r1_4_1_1_w1_l4_f4 vdd in_n_r1_4_1_1_w1_l4_f4 0.25u
x_n_r1_4_1_1_w1_l4_f4 in_n_r1_4_1_1_w1_l4_f4 out1_n_r1_4_1_1_w1_l4_f4 out2_n_r1_4_1_1_w1_l4_f4 out3_n_r1_4_1_1_w1_l4_f4 vss mirror_n_r1_4_1_1_w1_l4_f4
efollow_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 0 in_n_r1_4_1_1_w1_l4_f4 0 1
vo1_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 out1_n_r1_4_1_1_w1_l4_f4 0
vo2_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 out2_n_r1_4_1_1_w1_l4_f4 0
vo3_n_r1_4_1_1_w1_l4_f4 follow_n_r1_4_1_1_w1_l4_f4 out3_n_r1_4_1_1_w1_l4_f4 0

* mirror_p_r1_3_3_2_w1_l20_f4: 0.25 uA into 1 unit
iref_p_r1_3_3_2_w1_l20_f4 in_p_r1_3_3_2_w1_l20_f4 0 0.25u
x_p_r1_3_3_2_w1_l20_f4 in_p_r1_3_3_2_w1_l20_f4 out1_p_r1_3_3_2_w1_l20_f4 out2_p_r1_3_3_2_w1_l20_f4 out3_p_r1_3_3_2_w1_l20_f4 vdd mirror_p_r1_3_3_2_w1_l20_f4
efollow_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 0 in_p_r1_3_3_2_w1_l20_f4 0 1
vo1_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 out1_p_r1_3_3_2_w1_l20_f4 0
vo2_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 out2_p_r1_3_3_2_w1_l20_f4 0
vo3_p_r1_3_3_2_w1_l20_f4 follow_p_r1_3_3_2_w1_l20_f4 out3_p_r1_3_3_2_w1_l20_f4 0

* mirror_n_r1_1_w0p5_l20_f4_c1: 0.5 uA into 1 unit
iref_n_r1_1_w0p5_l20_f4_c1 vdd in_n_r1_1_w0p5_l20_f4_c1 0.5u
x_n_r1_1_w0p5_l20_f4_c1 in_n_r1_1_w0p5_l20_f4_c1 out1_n_r1_1_w0p5_l20_f4_c1 vcas_n_r1_1_w0p5_l20_f4_c1 vss mirror_n_r1_1_w0p5_l20_f4_c1
ecas_n_r1_1_w0p5_l20_f4_c1 vcas_n_r1_1_w0p5_l20_f4_c1 ncas in_n_r1_1_w0p5_l20_f4_c1 0 1
efollow_n_r1_1_w0p5_l20_f4_c1 follow_n_r1_1_w0p5_l20_f4_c1 0 in_n_r1_1_w0p5_l20_f4_c1 0 1
vo1_n_r1_1_w0p5_l20_f4_c1 follow_n_r1_1_w0p5_l20_f4_c1 out1_n_r1_1_w0p5_l20_f4_c1 0

* mirror_n_r4_1_w2_l4_f2: 1 uA into 4 units
iref_n_r4_1_w2_l4_f2 vdd in_n_r4_1_w2_l4_f2 1u
x_n_r4_1_w2_l4_f2 in_n_r4_1_w2_l4_f2 out1_n_r4_1_w2_l4_f2 vss mirror_n_r4_1_w2_l4_f2
efollow_n_r4_1_w2_l4_f2 follow_n_r4_1_w2_l4_f2 0 in_n_r4_1_w2_l4_f2 0 1
vo1_n_r4_1_w2_l4_f2 follow_n_r4_1_w2_l4_f2 out1_n_r4_1_w2_l4_f2 0

* mirror_p_r1_2_1_w1_l20_f4: 0.25 uA into 1 unit
iref_p_r1_2_1_w1_l20_f4 in_p_r1_2_1_w1_l20_f4 0 0.25u
x_p_r1_2_1_w1_l20_f4 in_p_r1_2_1_w1_l20_f4 out1_p_r1_2_1_w1_l20_f4 out2_p_r1_2_1_w1_l20_f4 vdd mirror_p_r1_2_1_w1_l20_f4
efollow_p_r1_2_1_w1_l20_f4 follow_p_r1_2_1_w1_l20_f4 0 in_p_r1_2_1_w1_l20_f4 0 1
vo1_p_r1_2_1_w1_l20_f4 follow_p_r1_2_1_w1_l20_f4 out1_p_r1_2_1_w1_l20_f4 0
vo2_p_r1_2_1_w1_l20_f4 follow_p_r1_2_1_w1_l20_f4 out2_p_r1_2_1_w1_l20_f4 0

.control
set num_threads=1
op
let error_pct_n_r1_2_w0p5_l4_f2_out1 = 100*(i(vo1_n_r1_2_w0p5_l4_f2)/(1e-6*2/1) - 1)
echo "error_pct_n_r1_2_w0p5_l4_f2_out1 = $&error_pct_n_r1_2_w0p5_l4_f2_out1"
let error_pct_n_r4_2_w0p5_l4_f1_out1 = 100*(i(vo1_n_r4_2_w0p5_l4_f1)/(1e-6*2/4) - 1)
echo "error_pct_n_r4_2_w0p5_l4_f1_out1 = $&error_pct_n_r4_2_w0p5_l4_f1_out1"
let error_pct_n_r1_1_w0p5_l4_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l4_f4_c1)/(2e-6*1/1) - 1)
echo "error_pct_n_r1_1_w0p5_l4_f4_c1_out1 = $&error_pct_n_r1_1_w0p5_l4_f4_c1_out1"
let error_pct_p_r1_2_2_w1_l3_f2_out1 = 100*(-i(vo1_p_r1_2_2_w1_l3_f2)/(1e-6*2/1) - 1)
echo "error_pct_p_r1_2_2_w1_l3_f2_out1 = $&error_pct_p_r1_2_2_w1_l3_f2_out1"
let error_pct_p_r1_2_2_w1_l3_f2_out2 = 100*(-i(vo2_p_r1_2_2_w1_l3_f2)/(1e-6*2/1) - 1)
echo "error_pct_p_r1_2_2_w1_l3_f2_out2 = $&error_pct_p_r1_2_2_w1_l3_f2_out2"
let error_pct_p_r4_2_w1_l3_f1_out1 = 100*(-i(vo1_p_r4_2_w1_l3_f1)/(1e-6*2/4) - 1)
echo "error_pct_p_r4_2_w1_l3_f1_out1 = $&error_pct_p_r4_2_w1_l3_f1_out1"
let error_pct_p_r1_1_w1_l3_f4_c1_out1 = 100*(-i(vo1_p_r1_1_w1_l3_f4_c1)/(2e-6*1/1) - 1)
echo "error_pct_p_r1_1_w1_l3_f4_c1_out1 = $&error_pct_p_r1_1_w1_l3_f4_c1_out1"
let error_pct_n_r2_12_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r2_12_1_1_w1_l4_f4)/(5e-7*12/2) - 1)
echo "error_pct_n_r2_12_1_1_w1_l4_f4_out1 = $&error_pct_n_r2_12_1_1_w1_l4_f4_out1"
let error_pct_n_r2_12_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r2_12_1_1_w1_l4_f4)/(5e-7*1/2) - 1)
echo "error_pct_n_r2_12_1_1_w1_l4_f4_out2 = $&error_pct_n_r2_12_1_1_w1_l4_f4_out2"
let error_pct_n_r2_12_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r2_12_1_1_w1_l4_f4)/(5e-7*1/2) - 1)
echo "error_pct_n_r2_12_1_1_w1_l4_f4_out3 = $&error_pct_n_r2_12_1_1_w1_l4_f4_out3"
let error_pct_p_r1_8_8_2_w4_l20_f2_out1 = 100*(-i(vo1_p_r1_8_8_2_w4_l20_f2)/(2.5e-7*8/1) - 1)
echo "error_pct_p_r1_8_8_2_w4_l20_f2_out1 = $&error_pct_p_r1_8_8_2_w4_l20_f2_out1"
let error_pct_p_r1_8_8_2_w4_l20_f2_out2 = 100*(-i(vo2_p_r1_8_8_2_w4_l20_f2)/(2.5e-7*8/1) - 1)
echo "error_pct_p_r1_8_8_2_w4_l20_f2_out2 = $&error_pct_p_r1_8_8_2_w4_l20_f2_out2"
let error_pct_p_r1_8_8_2_w4_l20_f2_out3 = 100*(-i(vo3_p_r1_8_8_2_w4_l20_f2)/(2.5e-7*2/1) - 1)
echo "error_pct_p_r1_8_8_2_w4_l20_f2_out3 = $&error_pct_p_r1_8_8_2_w4_l20_f2_out3"
let error_pct_n_r1_4_1_1_w1_l4_f4_out1 = 100*(i(vo1_n_r1_4_1_1_w1_l4_f4)/(2.5e-7*4/1) - 1)
echo "error_pct_n_r1_4_1_1_w1_l4_f4_out1 = $&error_pct_n_r1_4_1_1_w1_l4_f4_out1"
let error_pct_n_r1_4_1_1_w1_l4_f4_out2 = 100*(i(vo2_n_r1_4_1_1_w1_l4_f4)/(2.5e-7*1/1) - 1)
echo "error_pct_n_r1_4_1_1_w1_l4_f4_out2 = $&error_pct_n_r1_4_1_1_w1_l4_f4_out2"
let error_pct_n_r1_4_1_1_w1_l4_f4_out3 = 100*(i(vo3_n_r1_4_1_1_w1_l4_f4)/(2.5e-7*1/1) - 1)
echo "error_pct_n_r1_4_1_1_w1_l4_f4_out3 = $&error_pct_n_r1_4_1_1_w1_l4_f4_out3"
let error_pct_p_r1_3_3_2_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_3_3_2_w1_l20_f4)/(2.5e-7*3/1) - 1)
echo "error_pct_p_r1_3_3_2_w1_l20_f4_out1 = $&error_pct_p_r1_3_3_2_w1_l20_f4_out1"
let error_pct_p_r1_3_3_2_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_3_3_2_w1_l20_f4)/(2.5e-7*3/1) - 1)
echo "error_pct_p_r1_3_3_2_w1_l20_f4_out2 = $&error_pct_p_r1_3_3_2_w1_l20_f4_out2"
let error_pct_p_r1_3_3_2_w1_l20_f4_out3 = 100*(-i(vo3_p_r1_3_3_2_w1_l20_f4)/(2.5e-7*2/1) - 1)
echo "error_pct_p_r1_3_3_2_w1_l20_f4_out3 = $&error_pct_p_r1_3_3_2_w1_l20_f4_out3"
let error_pct_n_r1_1_w0p5_l20_f4_c1_out1 = 100*(i(vo1_n_r1_1_w0p5_l20_f4_c1)/(5e-7*1/1) - 1)
echo "error_pct_n_r1_1_w0p5_l20_f4_c1_out1 = $&error_pct_n_r1_1_w0p5_l20_f4_c1_out1"
let error_pct_n_r4_1_w2_l4_f2_out1 = 100*(i(vo1_n_r4_1_w2_l4_f2)/(1e-6*1/4) - 1)
echo "error_pct_n_r4_1_w2_l4_f2_out1 = $&error_pct_n_r4_1_w2_l4_f2_out1"
let error_pct_p_r1_2_1_w1_l20_f4_out1 = 100*(-i(vo1_p_r1_2_1_w1_l20_f4)/(2.5e-7*2/1) - 1)
echo "error_pct_p_r1_2_1_w1_l20_f4_out1 = $&error_pct_p_r1_2_1_w1_l20_f4_out1"
let error_pct_p_r1_2_1_w1_l20_f4_out2 = 100*(-i(vo2_p_r1_2_1_w1_l20_f4)/(2.5e-7*1/1) - 1)
echo "error_pct_p_r1_2_1_w1_l20_f4_out2 = $&error_pct_p_r1_2_1_w1_l20_f4_out2"
.endc
.end
