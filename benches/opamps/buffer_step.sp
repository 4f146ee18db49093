output buffer settling after 0.1 V steps at both ends of the input range, loaded by 2 pF
* held copies at each level give the final values that the stepped copies must reach
.param tstep=1u edge=1n tstop=76u

* one buffer follower with its own bias, and the selector held at 1.0 V
.subckt buffer_copy in out vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xbuf in out out ibbuf vdd vss srlpf4_buffer
cload out vss 2p
vselector sin vss 1.0
xsel sin sout sout ibsel vdd vss srlpf4_selector
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

* steps
vin_rise_lo in_rise_lo vss pwl(0 0.75 {tstep} 0.75 {tstep+edge} 0.85)
xcopy_rise_lo in_rise_lo out_rise_lo vdd vss buffer_copy

vin_fall_lo in_fall_lo vss pwl(0 0.85 {tstep} 0.85 {tstep+edge} 0.75)
xcopy_fall_lo in_fall_lo out_fall_lo vdd vss buffer_copy

vin_rise_hi in_rise_hi vss pwl(0 1.15 {tstep} 1.15 {tstep+edge} 1.25)
xcopy_rise_hi in_rise_hi out_rise_hi vdd vss buffer_copy

vin_fall_hi in_fall_hi vss pwl(0 1.25 {tstep} 1.25 {tstep+edge} 1.15)
xcopy_fall_hi in_fall_hi out_fall_hi vdd vss buffer_copy

* final values
vin_hold_0v75 in_hold_0v75 vss 0.75
xcopy_hold_0v75 in_hold_0v75 out_hold_0v75 vdd vss buffer_copy

vin_hold_0v85 in_hold_0v85 vss 0.85
xcopy_hold_0v85 in_hold_0v85 out_hold_0v85 vdd vss buffer_copy

vin_hold_1v15 in_hold_1v15 vss 1.15
xcopy_hold_1v15 in_hold_1v15 out_hold_1v15 vdd vss buffer_copy

vin_hold_1v25 in_hold_1v25 vss 1.25
xcopy_hold_1v25 in_hold_1v25 out_hold_1v25 vdd vss buffer_copy

* 0.1% of the step is 0.1 mV, which the default tolerances do not resolve
.options reltol=1e-6 vntol=1e-9
.tran 50n {tstop} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata settle.dat v(in_rise_lo) v(out_rise_lo) v(in_fall_lo) v(out_fall_lo) v(in_rise_hi) v(out_rise_hi) v(in_fall_hi) v(out_fall_hi) v(out_hold_0v75) v(out_hold_0v85) v(out_hold_1v15) v(out_hold_1v25)
.endc
.end
