serpentine resistance from A to B at a small DC voltage
.param vtest=0.1

vvss vss 0 0

* B and the body on vss and 0.1 V across, so the kit's voltage terms stay below 1e-4
va_s4 a_s4 vss {vtest}
x_s4 a_s4 vss vss serpentine_w0p35_s4_l10

va_s7 a_s7 vss {vtest}
x_s7 a_s7 vss vss serpentine_w0p69_s7_l20

va_s40 a_s40 vss {vtest}
x_s40 a_s40 vss vss serpentine_w0p35_s40_l29p53

.control
set num_threads=1
op
let r_s4 = v(a_s4) / -i(va_s4)
let r_s7 = v(a_s7) / -i(va_s7)
let r_s40 = v(a_s40) / -i(va_s40)
echo "r_ohm_w0p35_s4_l10 = $&r_s4"
echo "r_ohm_w0p69_s7_l20 = $&r_s7"
echo "r_ohm_w0p35_s40_l29p53 = $&r_s40"
.endc
.end
