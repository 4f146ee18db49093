cap switch (5 um a device) off-state leakage into the hold node

* supplies, the gate held off as the filter holds it between its windows
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 0
venb enb 0 {vdd}

* one gate a case, A on R's far end and B on the hold node, as the filter places them
vfar_lo_hi far_lo_hi 0 0.75
vhold_lo_hi hold_lo_hi 0 1.25
x_lo_hi far_lo_hi hold_lo_hi en enb vdd vss tgate_n5_p5_l0p15_f2

vfar_hi_lo far_hi_lo 0 1.25
vhold_hi_lo hold_hi_lo 0 0.75
x_hi_lo far_hi_lo hold_hi_lo en enb vdd vss tgate_n5_p5_l0p15_f2

vfar_lo_lo far_lo_lo 0 0.75
vhold_lo_lo hold_lo_lo 0 0.75
x_lo_lo far_lo_lo hold_lo_lo en enb vdd vss tgate_n5_p5_l0p15_f2

vfar_hi_hi far_hi_hi 0 1.25
vhold_hi_hi hold_hi_hi 0 1.25
x_hi_hi far_hi_hi hold_hi_hi en enb vdd vss tgate_n5_p5_l0p15_f2

* ngspice puts gmin across every junction, and its default of 1 pA a volt is more than the
* leakage at 85 C, so it is set far below it
.options gmin=1e-21

.control
set num_threads=1
set numdgt=6
op

* current out of the switch into each hold source, positive when it charges the hold node
let leak_pa_far0v75_hold1v25 = 1e12*i(vhold_lo_hi)
let leak_pa_far1v25_hold0v75 = 1e12*i(vhold_hi_lo)
let leak_pa_equal0v75 = 1e12*i(vhold_lo_lo)
let leak_pa_equal1v25 = 1e12*i(vhold_hi_hi)
print leak_pa_far0v75_hold1v25 leak_pa_far1v25_hold0v75 leak_pa_equal0v75 leak_pa_equal1v25

* largest of each group, sign kept
let equal = leak_pa_equal0v75
if abs(leak_pa_equal1v25) gt abs(equal)
  let equal = leak_pa_equal1v25
end
let worst = equal
if abs(leak_pa_far0v75_hold1v25) gt abs(worst)
  let worst = leak_pa_far0v75_hold1v25
end
if abs(leak_pa_far1v25_hold0v75) gt abs(worst)
  let worst = leak_pa_far1v25_hold0v75
end
let leak_pa_worst = abs(worst)

* change of the held value over one 250 us frame on 16 pF
let frame = 250e-6
let chold = 16e-12
let held_uv_worst = 1e-12*worst*frame/chold*1e6
let held_uv_equal = 1e-12*equal*frame/chold*1e6
print leak_pa_worst held_uv_worst held_uv_equal
.endc
.end
