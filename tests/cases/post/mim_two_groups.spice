* mim_two_groups: two 10 um units on C1, one 20 by 10 um unit on C2 and a dummy
.subckt mim_two_groups C1 C2 VSS
XC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_0 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=10
XD0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
