two serpentines from A to B at a small DC voltage
.param vtest=0.1

vvss vss 0 0

va_s2 a_s2 vss {vtest}
x_s2 a_s2 vss vss serpentine_w0p69_s2_l10

va_s1 a_s1 vss {vtest}
x_s1 a_s1 vss vss serpentine_w0p35_s1_l20

.control
set num_threads=1
op
let r_s2 = v(a_s2) / -i(va_s2)
let r_s1 = v(a_s1) / -i(va_s1)
echo "r_ohm_w0p69_s2_l10 = $&r_s2"
echo "r_ohm_w0p35_s1_l20 = $&r_s1"
.endc
.end
