selector and output buffer followers at 1.0 V, for the mismatch samples

.subckt opamps_copy in sout bout vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xsel in sout sout ibsel vdd vss srlpf4_selector
xbuf in bout bout ibbuf vdd vss srlpf4_buffer
.ends

vvss vss 0 0
vvdd vdd 0 {vdd}
vin in vss 1.0
xcopy in sout bout vdd vss opamps_copy

.control
set num_threads=1
set numdgt=15
op
let selector_offset_mv = 1e3*(v(sout)-v(in))
let buffer_offset_mv = 1e3*(v(bout)-v(in))
print selector_offset_mv buffer_offset_mv
.endc
.end
