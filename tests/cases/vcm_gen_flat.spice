* vcm_gen as an extraction writes it: X and the shunt's gate are one net
.subckt vcm_gen EN VCM VDD VSS
X0 xc_s1 x VCM VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2
+ l=0.5
X1 VCM xc_gh x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X2 xc_xs xc_pb x VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X3 x xc_rz1 VSS sky130_fd_pr__res_high_po_0p35 l=100
C0 x VSS 2.5e-15
.ends
