selector op amp input capacitance at S over the input range, as a follower
* 1 kHz lies far inside the loop's bandwidth, so the charge drawn is that of the settled follower

.subckt selector_copy in vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xsel in out out ibsel vdd vss srlpf4_selector
vbuffer bin vss 1.0
xbuf bin bout bout ibbuf vdd vss srlpf4_buffer
cbuf bout vss 2p
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

vin_0v75 in_0v75 vss dc 0.75 ac 1
xcopy_0v75 in_0v75 vdd vss selector_copy

vin_0v875 in_0v875 vss dc 0.875 ac 1
xcopy_0v875 in_0v875 vdd vss selector_copy

vin_1v00 in_1v00 vss dc 1.0 ac 1
xcopy_1v00 in_1v00 vdd vss selector_copy

vin_1v125 in_1v125 vss dc 1.125 ac 1
xcopy_1v125 in_1v125 vdd vss selector_copy

vin_1v25 in_1v25 vss dc 1.25 ac 1
xcopy_1v25 in_1v25 vdd vss selector_copy

.control
set num_threads=1
set numdgt=15
ac lin 1 1k 1k
let cin_ff_0v75 = 1e15*imag(-i(vin_0v75))/(2*pi*real(frequency))
let cin_ff_0v875 = 1e15*imag(-i(vin_0v875))/(2*pi*real(frequency))
let cin_ff_1v00 = 1e15*imag(-i(vin_1v00))/(2*pi*real(frequency))
let cin_ff_1v125 = 1e15*imag(-i(vin_1v125))/(2*pi*real(frequency))
let cin_ff_1v25 = 1e15*imag(-i(vin_1v25))/(2*pi*real(frequency))
print cin_ff_0v75 cin_ff_0v875 cin_ff_1v00 cin_ff_1v125 cin_ff_1v25
* every value printed under one name is judged, so the row sees all five levels
let cin_ff = cin_ff_0v75
print cin_ff
let cin_ff = cin_ff_0v875
print cin_ff
let cin_ff = cin_ff_1v00
print cin_ff
let cin_ff = cin_ff_1v125
print cin_ff
let cin_ff = cin_ff_1v25
print cin_ff
.endc
.end
