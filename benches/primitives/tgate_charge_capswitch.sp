cap switch (5 um a device) charge injection into a 16 pF hold capacitor
.param chold=16p edge=1n topen=20n tstop=100n

* supplies and enables, opened together at topen
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 pwl(0 {vdd} {topen} {vdd} {topen+edge} 0)
venb enb 0 pwl(0 0 {topen} 0 {topen+edge} {vdd})

* one gate at each signal level
va_0v75 a_0v75 0 0.75
x_0v75 a_0v75 b_0v75 en enb vdd vss tgate_n5_p5_l0p15_f2
c_0v75 b_0v75 0 {chold}

va_1v00 a_1v00 0 1.0
x_1v00 a_1v00 b_1v00 en enb vdd vss tgate_n5_p5_l0p15_f2
c_1v00 b_1v00 0 {chold}

va_1v25 a_1v25 0 1.25
x_1v25 a_1v25 b_1v25 en enb vdd vss tgate_n5_p5_l0p15_f2
c_1v25 b_1v25 0 {chold}

* the held error is tens of microvolts, far below what the default reltol resolves
.options reltol=1e-6 vntol=1e-12 abstol=1e-16 chgtol=1e-22
.tran 10p {tstop} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata tgate_charge.dat v(en) v(enb) v(a_0v75) v(b_0v75) v(a_1v00) v(b_1v00) v(a_1v25) v(b_1v25)
.endc
.end
