* kit transistors wired so that each kind of margin appears: diodes, a shorted dummy, a device in
* triode and one inside a nested subcircuit whose line is continued
.subckt srlpf4_bias IBIAS IBSEL IBBUF VDD VSS
XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XN1 P IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XP0 P P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
XP1 IBSEL P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
XP2 IBBUF P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
.ends

.subckt srlpf4_selector INP INN OUT IBN VDD VSS
XD IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XTRIODE LOW VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
RLOW VDD LOW 10meg
R1 INP OUT 1k
.ends

.subckt diode_pair A VSS
XD0 A A VSS VSS sky130_fd_pr__nfet_01v8
+ w=4 l=4
.ends

.subckt srlpf4_buffer INP INN OUT IBN VDD VSS
X1 IBN VSS diode_pair
R1 INP OUT 1k
.ends
