selector and output buffer input-referred noise density as followers at 1.0 V
* noise_post.py reads both spectra

.subckt opamps_copy sin sout bin bout vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xsel sin sout sout ibsel vdd vss srlpf4_selector
xbuf bin bout bout ibbuf vdd vss srlpf4_buffer
cbuf bout vss 2p
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

* the selector's copy holds the buffer's input and the buffer's copy the selector's
vin_selector in_selector vss dc 1.0 ac 1
vquiet_selector quiet_selector vss 1.0
xcopy_selector in_selector out_selector quiet_selector quiet_out_selector vdd vss opamps_copy

vin_buffer in_buffer vss dc 1.0 ac 1
vquiet_buffer quiet_buffer vss 1.0
xcopy_buffer quiet_buffer quiet_out_buffer in_buffer out_buffer vdd vss opamps_copy

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(out_selector) vin_selector dec 10 1 100k
setplot noise1
wrdata noise_selector.dat inoise_spectrum
noise v(out_buffer) vin_buffer dec 10 1 100k
setplot noise3
wrdata noise_buffer.dat inoise_spectrum
.endc
.end
