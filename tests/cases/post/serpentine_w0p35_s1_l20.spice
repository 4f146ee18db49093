* serpentine_w0p35_s1_l20: one 0.35 um segment, with the narrow-width term
.subckt serpentine_w0p35_s1_l20 A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends
