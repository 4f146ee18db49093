bias start-up from power-up, against a copy whose supply is up from the start
* both copies feed the selector and the buffer as followers at 1.0 V, and startup_post.py compares
* the currents that leave IBSEL and IBBUF; the 1 uA reference comes up with the supply, as the chip's does
.param tramp=10u tstop=200u
* rshunt puts 1e12 ohm from every node to ground: without it the fingers' own nodes under the
* sink cascodes stall the time step during power-up (1013 s against 10 s at tt), and 1 pA a volt
* is far below the smallest branch current of 0.25 uA
.option rshunt=1e12

.subckt opamps_copy ibias ibsel_out ibbuf_out vdd vss
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
vsense_selector ibsel ibsel_out 0
vsense_buffer ibbuf ibbuf_out 0
vin in vss 1.0
xsel in sout sout ibsel_out vdd vss srlpf4_selector
xbuf in bout bout ibbuf_out vdd vss srlpf4_buffer
cbuf bout vss 2p
.ends

vvss vss 0 0

vvdd_ramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
iref_ramp vdd_ramp ibias_ramp pwl(0 0 {tramp} 1u)
xcopy_ramp ibias_ramp ibsel_ramp ibbuf_ramp vdd_ramp vss opamps_copy

vvdd_steady vdd_steady 0 {vdd}
iref_steady vdd_steady ibias_steady 1u
xcopy_steady ibias_steady ibsel_steady ibbuf_steady vdd_steady vss opamps_copy

.tran 100n {tstop} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata startup.dat v(vdd_ramp) v(vdd_steady) i(v.xcopy_ramp.vsense_selector) i(v.xcopy_ramp.vsense_buffer) i(v.xcopy_steady.vsense_selector) i(v.xcopy_steady.vsense_buffer)
.endc
.end
