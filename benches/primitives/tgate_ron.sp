transmission gate on-resistance over the signal range, against srlpf4's resistor
.param dv=2m tramp=100m

* supplies and signal, a slow ramp in place of .dc so that the record has a time axis
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
venb enb 0 0
vsig sig 0 pwl(0 0.75 {tramp} 1.25)

* every gate twice, once with A dv above B and once dv below, so leakage and ramp currents cancel
vap_n0p42_p0p42_l0p15_f1 ap_n0p42_p0p42_l0p15_f1 sig {dv/2}
vbp_n0p42_p0p42_l0p15_f1 bp_n0p42_p0p42_l0p15_f1 sig {-dv/2}
xp_n0p42_p0p42_l0p15_f1 ap_n0p42_p0p42_l0p15_f1 bp_n0p42_p0p42_l0p15_f1 en enb vdd vss tgate_n0p42_p0p42_l0p15_f1
vam_n0p42_p0p42_l0p15_f1 am_n0p42_p0p42_l0p15_f1 sig {-dv/2}
vbm_n0p42_p0p42_l0p15_f1 bm_n0p42_p0p42_l0p15_f1 sig {dv/2}
xm_n0p42_p0p42_l0p15_f1 am_n0p42_p0p42_l0p15_f1 bm_n0p42_p0p42_l0p15_f1 en enb vdd vss tgate_n0p42_p0p42_l0p15_f1

vap_n2_p2_l0p15_f2 ap_n2_p2_l0p15_f2 sig {dv/2}
vbp_n2_p2_l0p15_f2 bp_n2_p2_l0p15_f2 sig {-dv/2}
xp_n2_p2_l0p15_f2 ap_n2_p2_l0p15_f2 bp_n2_p2_l0p15_f2 en enb vdd vss tgate_n2_p2_l0p15_f2
vam_n2_p2_l0p15_f2 am_n2_p2_l0p15_f2 sig {-dv/2}
vbm_n2_p2_l0p15_f2 bm_n2_p2_l0p15_f2 sig {dv/2}
xm_n2_p2_l0p15_f2 am_n2_p2_l0p15_f2 bm_n2_p2_l0p15_f2 en enb vdd vss tgate_n2_p2_l0p15_f2

vap_n2_p2_l0p15_f2_inv ap_n2_p2_l0p15_f2_inv sig {dv/2}
vbp_n2_p2_l0p15_f2_inv bp_n2_p2_l0p15_f2_inv sig {-dv/2}
xp_n2_p2_l0p15_f2_inv ap_n2_p2_l0p15_f2_inv bp_n2_p2_l0p15_f2_inv en vdd vss tgate_n2_p2_l0p15_f2_inv
vam_n2_p2_l0p15_f2_inv am_n2_p2_l0p15_f2_inv sig {-dv/2}
vbm_n2_p2_l0p15_f2_inv bm_n2_p2_l0p15_f2_inv sig {dv/2}
xm_n2_p2_l0p15_f2_inv am_n2_p2_l0p15_f2_inv bm_n2_p2_l0p15_f2_inv en vdd vss tgate_n2_p2_l0p15_f2_inv

vap_n1_p2_l0p5_f1 ap_n1_p2_l0p5_f1 sig {dv/2}
vbp_n1_p2_l0p5_f1 bp_n1_p2_l0p5_f1 sig {-dv/2}
xp_n1_p2_l0p5_f1 ap_n1_p2_l0p5_f1 bp_n1_p2_l0p5_f1 en enb vdd vss tgate_n1_p2_l0p5_f1
vam_n1_p2_l0p5_f1 am_n1_p2_l0p5_f1 sig {-dv/2}
vbm_n1_p2_l0p5_f1 bm_n1_p2_l0p5_f1 sig {dv/2}
xm_n1_p2_l0p5_f1 am_n1_p2_l0p5_f1 bm_n1_p2_l0p5_f1 en enb vdd vss tgate_n1_p2_l0p5_f1

vap_n5_p5_l0p15_f2 ap_n5_p5_l0p15_f2 sig {dv/2}
vbp_n5_p5_l0p15_f2 bp_n5_p5_l0p15_f2 sig {-dv/2}
xp_n5_p5_l0p15_f2 ap_n5_p5_l0p15_f2 bp_n5_p5_l0p15_f2 en enb vdd vss tgate_n5_p5_l0p15_f2
vam_n5_p5_l0p15_f2 am_n5_p5_l0p15_f2 sig {-dv/2}
vbm_n5_p5_l0p15_f2 bm_n5_p5_l0p15_f2 sig {dv/2}
xm_n5_p5_l0p15_f2 am_n5_p5_l0p15_f2 bm_n5_p5_l0p15_f2 en enb vdd vss tgate_n5_p5_l0p15_f2

* srlpf4's resistor, body on vss
vap_r ap_r sig {dv/2}
vbp_r bp_r sig {-dv/2}
xp_r ap_r bp_r vss sky130_fd_pr__res_xhigh_po w=0.35 l=1180
vam_r am_r sig {-dv/2}
vbm_r bm_r sig {dv/2}
xm_r am_r bm_r vss sky130_fd_pr__res_xhigh_po w=0.35 l=1180

.tran {tramp/1000} {tramp} 0 {tramp/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata tgate_ron.dat v(sig) i(vap_n0p42_p0p42_l0p15_f1) i(vam_n0p42_p0p42_l0p15_f1) i(vap_n2_p2_l0p15_f2) i(vam_n2_p2_l0p15_f2) i(vap_n2_p2_l0p15_f2_inv) i(vam_n2_p2_l0p15_f2_inv) i(vap_n1_p2_l0p5_f1) i(vam_n1_p2_l0p5_f1) i(vap_n5_p5_l0p15_f2) i(vam_n5_p5_l0p15_f2) i(vap_r) i(vam_r)
.endc
.end
