selector, output buffer and bias at the ends and the middle of the input range
* each copy has a supply of its own, which also feeds the 1 uA reference

.subckt opamps_copy in sout bout vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xsel in sout sout ibsel vdd vss srlpf4_selector
xbuf in bout bout ibbuf vdd vss srlpf4_buffer
.ends

vvss vss 0 0

vvdd_0v75 vdd_0v75 0 {vdd}
vin_0v75 in_0v75 vss 0.75
xcopy_0v75 in_0v75 sout_0v75 bout_0v75 vdd_0v75 vss opamps_copy

vvdd_1v00 vdd_1v00 0 {vdd}
vin_1v00 in_1v00 vss 1.0
xcopy_1v00 in_1v00 sout_1v00 bout_1v00 vdd_1v00 vss opamps_copy

vvdd_1v25 vdd_1v25 0 {vdd}
vin_1v25 in_1v25 vss 1.25
xcopy_1v25 in_1v25 sout_1v25 bout_1v25 vdd_1v25 vss opamps_copy

.control
set num_threads=1
set numdgt=15
op
let idd_ua_0v75 = -1e6*i(vvdd_0v75)
let selector_offset_mv_0v75 = 1e3*(v(sout_0v75)-v(in_0v75))
let buffer_offset_mv_0v75 = 1e3*(v(bout_0v75)-v(in_0v75))
let idd_ua_1v00 = -1e6*i(vvdd_1v00)
let selector_offset_mv_1v00 = 1e3*(v(sout_1v00)-v(in_1v00))
let buffer_offset_mv_1v00 = 1e3*(v(bout_1v00)-v(in_1v00))
let idd_ua_1v25 = -1e6*i(vvdd_1v25)
let selector_offset_mv_1v25 = 1e3*(v(sout_1v25)-v(in_1v25))
let buffer_offset_mv_1v25 = 1e3*(v(bout_1v25)-v(in_1v25))
print idd_ua_0v75 selector_offset_mv_0v75 buffer_offset_mv_0v75 idd_ua_1v00 selector_offset_mv_1v00 buffer_offset_mv_1v00 idd_ua_1v25 selector_offset_mv_1v25 buffer_offset_mv_1v25
* every value printed under one name is judged, so the supply row sees all three levels
let idd_ua = idd_ua_0v75
print idd_ua
let idd_ua = idd_ua_1v00
print idd_ua
let idd_ua = idd_ua_1v25
print idd_ua
let selector_offset_mv = selector_offset_mv_1v00
let buffer_offset_mv = buffer_offset_mv_1v00
print selector_offset_mv buffer_offset_mv
.endc
.end
