* vcm_gen with no MOS gated by X
.subckt vcm_gen EN VCM VDD VSS
X1 VCM xc_gh x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
C0 x VSS 2.5e-15
.ends
