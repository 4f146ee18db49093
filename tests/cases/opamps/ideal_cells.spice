* ideal followers and bias whose figures are known in closed form; mock_* parameters come from the test
.subckt ideal_opamp INP INN OUT VDD VSS vos=0 rn=1 cin=1f idd=0
cin INP VSS {cin}
rnoise INP NOISY {rn}
vos P NOISY {vos}
cinn INN VSS {mock_cinn}
gin VSS X P INN {mock_gm}
r1 X VSS {mock_r1}
c1 X VSS {mock_c1}
e1 Y1 VSS X VSS 1
r2 Y1 Y {mock_r2}
c2 Y VSS {mock_c2}
e2 Z VSS Y VSS 1
rout Z OUT {mock_rout}
idraw VDD VSS {idd}
.ends

.subckt srlpf4_selector INP INN OUT IBN VDD VSS
rbias IBN VSS 1meg
x1 INP INN OUT VDD VSS ideal_opamp vos={mock_vos_selector} rn={mock_rn_selector} cin={mock_cin} idd={mock_idd_selector}
.ends

.subckt srlpf4_buffer INP INN OUT IBN VDD VSS
rbias IBN VSS 1meg
x1 INP INN OUT VDD VSS ideal_opamp vos={mock_vos_buffer} rn={mock_rn_buffer} idd={mock_idd_buffer}
.ends

* each output current follows the supply through an RC of mock_tau
.subckt srlpf4_bias IBIAS IBSEL IBBUF VDD VSS
rref IBIAS VSS 100k
rlag VDD LAG {mock_tau/1p}
clag LAG VSS 1p
gsel VDD IBSEL LAG VSS {mock_ibsel/vdd}
gbuf VDD IBBUF LAG VSS {mock_ibbuf/vdd}
idraw VDD VSS {mock_idd_bias}
.ends
