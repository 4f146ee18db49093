common-centroid pairs, input offset as the differential input that balances the drain currents
.param itail=2u vcm_n=1.0 vd_n=1.5 vcm_p=0.6 vd_p=0.3

* supplies, and the differential input either side of each kind's common mode
vvdd vdd 0 {vdd}
vvss vss 0 0
vdm dm 0 0
vcmn cmn 0 {vcm_n}
vcmp cmp 0 {vcm_p}
eg1n g1n cmn dm 0 0.5
eg2n g2n cmn dm 0 -0.5
eg1p g1p cmp dm 0 0.5
eg2p g2p cmp dm 0 -0.5

* every pair with its own tail and its drains held at one voltage
xn_w5_l3p75_f8_r2_d1 d1_n_w5_l3p75_f8_r2_d1 d2_n_w5_l3p75_f8_r2_d1 g1n g2n s_n_w5_l3p75_f8_r2_d1 vss ccpair_n_w5_l3p75_f8_r2_d1
vd1_n_w5_l3p75_f8_r2_d1 d1_n_w5_l3p75_f8_r2_d1 0 {vd_n}
vd2_n_w5_l3p75_f8_r2_d1 d2_n_w5_l3p75_f8_r2_d1 0 {vd_n}
it_n_w5_l3p75_f8_r2_d1 s_n_w5_l3p75_f8_r2_d1 vss {itail}

xn_w3_l3p75_f4_r1_d1 d1_n_w3_l3p75_f4_r1_d1 d2_n_w3_l3p75_f4_r1_d1 g1n g2n s_n_w3_l3p75_f4_r1_d1 vss ccpair_n_w3_l3p75_f4_r1_d1
vd1_n_w3_l3p75_f4_r1_d1 d1_n_w3_l3p75_f4_r1_d1 0 {vd_n}
vd2_n_w3_l3p75_f4_r1_d1 d2_n_w3_l3p75_f4_r1_d1 0 {vd_n}
it_n_w3_l3p75_f4_r1_d1 s_n_w3_l3p75_f4_r1_d1 vss {itail}

xp_w4_l2_f4_r2_d2 d1_p_w4_l2_f4_r2_d2 d2_p_w4_l2_f4_r2_d2 g1p g2p s_p_w4_l2_f4_r2_d2 vdd ccpair_p_w4_l2_f4_r2_d2
vd1_p_w4_l2_f4_r2_d2 d1_p_w4_l2_f4_r2_d2 0 {vd_p}
vd2_p_w4_l2_f4_r2_d2 d2_p_w4_l2_f4_r2_d2 0 {vd_p}
it_p_w4_l2_f4_r2_d2 vdd s_p_w4_l2_f4_r2_d2 {itail}

.dc vdm -20m 20m 0.05m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata pair_offset.dat i(vd1_n_w5_l3p75_f8_r2_d1) i(vd2_n_w5_l3p75_f8_r2_d1) i(vd1_n_w3_l3p75_f4_r1_d1) i(vd2_n_w3_l3p75_f4_r1_d1) i(vd1_p_w4_l2_f4_r2_d2) i(vd2_p_w4_l2_f4_r2_d2)
.endc
.end
