output buffer loop gain by Tian's method over the input range, loaded by 2 pF
* run 1 injects the probe voltage, run 2 the probe current, and loop_post.py combines them

* one buffer follower with its own bias, the probe between OUT and INN, and the selector held at 1.0 V
.subckt buffer_copy in out inn vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xbuf in inn out ibbuf vdd vss srlpf4_buffer
cload out vss 2p
vselector sin vss 1.0
xsel sin sout sout ibsel vdd vss srlpf4_selector
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

vin_2p_0v75 in_2p_0v75 vss 0.75
xcopy_2p_0v75 in_2p_0v75 out_2p_0v75 inn_2p_0v75 vdd vss buffer_copy
vprobe_2p_0v75 inn_2p_0v75 out_2p_0v75 dc 0 ac 1
iprobe_2p_0v75 vss out_2p_0v75 dc 0 ac 0

vin_2p_1v00 in_2p_1v00 vss 1.0
xcopy_2p_1v00 in_2p_1v00 out_2p_1v00 inn_2p_1v00 vdd vss buffer_copy
vprobe_2p_1v00 inn_2p_1v00 out_2p_1v00 dc 0 ac 1
iprobe_2p_1v00 vss out_2p_1v00 dc 0 ac 0

vin_2p_1v25 in_2p_1v25 vss 1.25
xcopy_2p_1v25 in_2p_1v25 out_2p_1v25 inn_2p_1v25 vdd vss buffer_copy
vprobe_2p_1v25 inn_2p_1v25 out_2p_1v25 dc 0 ac 1
iprobe_2p_1v25 vss out_2p_1v25 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 20 0.1 1g
wrdata loop_voltage.dat v(out_2p_0v75) v(inn_2p_0v75) v(out_2p_1v00) v(inn_2p_1v00) v(out_2p_1v25) v(inn_2p_1v25)
alter @vprobe_2p_0v75[acmag]=0
alter @vprobe_2p_1v00[acmag]=0
alter @vprobe_2p_1v25[acmag]=0
alter @iprobe_2p_0v75[acmag]=1
alter @iprobe_2p_1v00[acmag]=1
alter @iprobe_2p_1v25[acmag]=1
ac dec 20 0.1 1g
wrdata loop_current.dat i(vprobe_2p_0v75) i(vprobe_2p_1v00) i(vprobe_2p_1v25)
.endc
.end
