common-centroid n pairs, one side's gate capacitance with the pair biased as a follower
.param itail=2u vd=1.5 vstart=0.7 vstop=1.3 tramp=60u

* both gates ramp together as in a unity-gain follower; the sources follow on their own tails
vvss vss 0 0
vin in 0 pwl(0 {vstart} {tramp} {vstop})

xn_w5_l3p75_f8_r2_d1 d1_n_w5_l3p75_f8_r2_d1 d2_n_w5_l3p75_f8_r2_d1 g1_n_w5_l3p75_f8_r2_d1 g2_n_w5_l3p75_f8_r2_d1 s_n_w5_l3p75_f8_r2_d1 vss ccpair_n_w5_l3p75_f8_r2_d1
vg1_n_w5_l3p75_f8_r2_d1 in g1_n_w5_l3p75_f8_r2_d1 0
vg2_n_w5_l3p75_f8_r2_d1 in g2_n_w5_l3p75_f8_r2_d1 0
vd1_n_w5_l3p75_f8_r2_d1 d1_n_w5_l3p75_f8_r2_d1 0 {vd}
vd2_n_w5_l3p75_f8_r2_d1 d2_n_w5_l3p75_f8_r2_d1 0 {vd}
it_n_w5_l3p75_f8_r2_d1 s_n_w5_l3p75_f8_r2_d1 vss {itail}

xn_w3_l3p75_f4_r1_d1 d1_n_w3_l3p75_f4_r1_d1 d2_n_w3_l3p75_f4_r1_d1 g1_n_w3_l3p75_f4_r1_d1 g2_n_w3_l3p75_f4_r1_d1 s_n_w3_l3p75_f4_r1_d1 vss ccpair_n_w3_l3p75_f4_r1_d1
vg1_n_w3_l3p75_f4_r1_d1 in g1_n_w3_l3p75_f4_r1_d1 0
vg2_n_w3_l3p75_f4_r1_d1 in g2_n_w3_l3p75_f4_r1_d1 0
vd1_n_w3_l3p75_f4_r1_d1 d1_n_w3_l3p75_f4_r1_d1 0 {vd}
vd2_n_w3_l3p75_f4_r1_d1 d2_n_w3_l3p75_f4_r1_d1 0 {vd}
it_n_w3_l3p75_f4_r1_d1 s_n_w3_l3p75_f4_r1_d1 vss {itail}

.tran {tramp/1000} {tramp} 0 {tramp/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata pair_cgate.dat v(in) i(vg1_n_w5_l3p75_f8_r2_d1) i(vg1_n_w3_l3p75_f4_r1_d1) v(s_n_w5_l3p75_f8_r2_d1) v(s_n_w3_l3p75_f4_r1_d1)
.endc
.end
