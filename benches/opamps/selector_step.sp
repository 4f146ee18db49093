selector op amp settling after a 0.5 V step between stage inputs, R's far end open as in the lead
* held copies at each level give the final values that the stepped copies must reach
.param tstep=1u edge=1n tstop=16u

* srlpf4's R as its 40 kit segments
.subckt lead_load out far vss
xr1 out r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr8 r7 r8 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr9 r8 r9 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr10 r9 r10 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr11 r10 r11 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr12 r11 r12 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr13 r12 r13 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr14 r13 r14 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr15 r14 r15 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr16 r15 r16 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr17 r16 r17 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr18 r17 r18 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr19 r18 r19 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr20 r19 r20 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr21 r20 r21 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr22 r21 r22 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr23 r22 r23 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr24 r23 r24 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr25 r24 r25 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr26 r25 r26 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr27 r26 r27 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr28 r27 r28 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr29 r28 r29 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr30 r29 r30 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr31 r30 r31 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr32 r31 r32 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr33 r32 r33 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr34 r33 r34 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr35 r34 r35 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr36 r35 r36 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr37 r36 r37 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr38 r37 r38 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr39 r38 r39 vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
xr40 r39 far vss sky130_fd_pr__res_xhigh_po_0p35 l=29.53
.ends

* one selector follower with its own bias, and the buffer held at 1.0 V
.subckt selector_copy in out vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xsel in out out ibsel vdd vss srlpf4_selector
vbuffer bin vss 1.0
xbuf bin bout bout ibbuf vdd vss srlpf4_buffer
cbuf bout vss 2p
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

* steps
vin_rise in_rise vss pwl(0 0.75 {tstep} 0.75 {tstep+edge} 1.25)
xcopy_rise in_rise out_rise vdd vss selector_copy
xload_rise out_rise far_rise vss lead_load

vin_fall in_fall vss pwl(0 1.25 {tstep} 1.25 {tstep+edge} 0.75)
xcopy_fall in_fall out_fall vdd vss selector_copy
xload_fall out_fall far_fall vss lead_load

* final values
vin_hold_0v75 in_hold_0v75 vss 0.75
xcopy_hold_0v75 in_hold_0v75 out_hold_0v75 vdd vss selector_copy

vin_hold_1v25 in_hold_1v25 vss 1.25
xcopy_hold_1v25 in_hold_1v25 out_hold_1v25 vdd vss selector_copy

* 0.1% of the step is 0.5 mV, which the default tolerances do not resolve
.options reltol=1e-6 vntol=1e-9
.tran 10n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata settle.dat v(in_rise) v(out_rise) v(in_fall) v(out_fall) v(out_hold_0v75) v(out_hold_1v25)
.endc
.end
