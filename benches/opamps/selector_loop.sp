selector op amp loop gain by Tian's method over the input range, loaded as in srlpf4
* run 1 injects the probe voltage, run 2 the probe current, and loop_post.py combines them

* srlpf4's R as its 40 kit segments, the far end open as in the lead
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

* the same R with the 5 um cap switch on into 16 pF
.subckt switch_load out vdd vss
xr out far vss lead_load
xn0 far vdd hold vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn1 hold vdd far vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp0 far vss hold vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
xp1 hold vss far vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
chold hold vss 16p
.ends

* one selector follower with its own bias, the probe between OUT and INN, and the buffer held at 1.0 V
.subckt selector_copy in out inn vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xsel in inn out ibsel vdd vss srlpf4_selector
vbuffer bin vss 1.0
xbuf bin bout bout ibbuf vdd vss srlpf4_buffer
cbuf bout vss 2p
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

vin_switch_0v75 in_switch_0v75 vss 0.75
xcopy_switch_0v75 in_switch_0v75 out_switch_0v75 inn_switch_0v75 vdd vss selector_copy
vprobe_switch_0v75 inn_switch_0v75 out_switch_0v75 dc 0 ac 1
iprobe_switch_0v75 vss out_switch_0v75 dc 0 ac 0
xload_switch_0v75 out_switch_0v75 vdd vss switch_load

vin_switch_1v00 in_switch_1v00 vss 1.0
xcopy_switch_1v00 in_switch_1v00 out_switch_1v00 inn_switch_1v00 vdd vss selector_copy
vprobe_switch_1v00 inn_switch_1v00 out_switch_1v00 dc 0 ac 1
iprobe_switch_1v00 vss out_switch_1v00 dc 0 ac 0
xload_switch_1v00 out_switch_1v00 vdd vss switch_load

vin_switch_1v25 in_switch_1v25 vss 1.25
xcopy_switch_1v25 in_switch_1v25 out_switch_1v25 inn_switch_1v25 vdd vss selector_copy
vprobe_switch_1v25 inn_switch_1v25 out_switch_1v25 dc 0 ac 1
iprobe_switch_1v25 vss out_switch_1v25 dc 0 ac 0
xload_switch_1v25 out_switch_1v25 vdd vss switch_load

vin_open_0v75 in_open_0v75 vss 0.75
xcopy_open_0v75 in_open_0v75 out_open_0v75 inn_open_0v75 vdd vss selector_copy
vprobe_open_0v75 inn_open_0v75 out_open_0v75 dc 0 ac 1
iprobe_open_0v75 vss out_open_0v75 dc 0 ac 0
xload_open_0v75 out_open_0v75 far_open_0v75 vss lead_load

vin_open_1v00 in_open_1v00 vss 1.0
xcopy_open_1v00 in_open_1v00 out_open_1v00 inn_open_1v00 vdd vss selector_copy
vprobe_open_1v00 inn_open_1v00 out_open_1v00 dc 0 ac 1
iprobe_open_1v00 vss out_open_1v00 dc 0 ac 0
xload_open_1v00 out_open_1v00 far_open_1v00 vss lead_load

vin_open_1v25 in_open_1v25 vss 1.25
xcopy_open_1v25 in_open_1v25 out_open_1v25 inn_open_1v25 vdd vss selector_copy
vprobe_open_1v25 inn_open_1v25 out_open_1v25 dc 0 ac 1
iprobe_open_1v25 vss out_open_1v25 dc 0 ac 0
xload_open_1v25 out_open_1v25 far_open_1v25 vss lead_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 20 0.1 1g
wrdata loop_voltage.dat v(out_switch_0v75) v(inn_switch_0v75) v(out_switch_1v00) v(inn_switch_1v00) v(out_switch_1v25) v(inn_switch_1v25) v(out_open_0v75) v(inn_open_0v75) v(out_open_1v00) v(inn_open_1v00) v(out_open_1v25) v(inn_open_1v25)
alter @vprobe_switch_0v75[acmag]=0
alter @vprobe_switch_1v00[acmag]=0
alter @vprobe_switch_1v25[acmag]=0
alter @vprobe_open_0v75[acmag]=0
alter @vprobe_open_1v00[acmag]=0
alter @vprobe_open_1v25[acmag]=0
alter @iprobe_switch_0v75[acmag]=1
alter @iprobe_switch_1v00[acmag]=1
alter @iprobe_switch_1v25[acmag]=1
alter @iprobe_open_0v75[acmag]=1
alter @iprobe_open_1v00[acmag]=1
alter @iprobe_open_1v25[acmag]=1
ac dec 20 0.1 1g
wrdata loop_current.dat i(vprobe_switch_0v75) i(vprobe_switch_1v00) i(vprobe_switch_1v25) i(vprobe_open_0v75) i(vprobe_open_1v00) i(vprobe_open_1v25)
.endc
.end
