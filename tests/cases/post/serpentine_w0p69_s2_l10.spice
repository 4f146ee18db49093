* serpentine_w0p69_s2_l10: two 0.69 um segments, no narrow-width term
.subckt serpentine_w0p69_s2_l10 A B VSS
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
XR2 n1 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends
