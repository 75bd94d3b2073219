.subckt vcm_gen_core EN VCM X XG VDD VSS
* ENABLE INVERTER
* long gates: always-on leakage
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS REFERENCE
* 2 units at 0.3 uA each
XPD0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 Mohm: 0.6 uA
XRF0 PB RF1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF1 RF1 RF2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF2 RF2 RF3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF3 RF3 RF4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF4 RF4 RF5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF5 RF5 RF6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF6 RF6 RF7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF7 RF7 RF8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF8 RF8 RF9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF9 RF9 RF10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF10 RF10 RF11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF11 RF11 RF12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF12 RF12 RF13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF13 RF13 RF14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF14 RF14 RFS VSS sky130_fd_pr__res_high_po_0p35 l=100
* power switch
XNF RFS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror gate to VDD when off
XPF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DIVIDER
* power switch
XPH DT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 500k over 400k: 2 uA, tap 0.79 V plus replica shift
XRT0 DT RT1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT1 RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT2 RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT3 RT3 RT4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT4 RT4 R VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB0 R RB1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB1 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB2 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB3 RB3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* REPLICA
* 1 unit: 0.3 uA into the tap
XPR G PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, replica of one follower unit
XMR G G R VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGC G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FVF CURRENT SOURCE
* 8 units: 2.4 uA
XPB0 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB5 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB6 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB7 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FVF FOLLOWER
* lvt, 8 units of the replica: same V_GS
XM10 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 X G VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FVF SHUNT
XM2 VCM XG S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 250k: X 0.6 V higher, lower loop gm, sets the unity-gain frequency with XCC
XRS0 S T VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS1 T VSS VSS sky130_fd_pr__res_high_po_0p35 l=150
* 1 pF: dominant pole at X
XCC X VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XXC X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SINK
* No boost on the shunt's degeneration tap: a sink driven from inside the loop multiplies the
* loop gain when it conducts, and left 13 deg of phase margin at ff_hot while sinking 5 uA.
* A step up is taken by the decap and the shunt alone.

* SOURCE BOOST
* standard vt: nA settled, uA on a step
XMB VDD G VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT
* 10 pF decap in 5 plates: holds the sampling kick C_tot dVIN to about 0.25 V at full scale
XCD0 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCD1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCD2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCD3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCD4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* CLAMP WHEN OFF
* Weak on purpose: at power-down the plates park onto TOP and VH, which are held to VCM, and
* push it down by about 0.5 V. VCM must still be near its level then, so it decays over about
* 0.5 us instead of being pulled to VSS at once.
XCL VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcm_gen_core

.subckt vcm_gen EN VCM VDD VSS
XC EN VCM X X VDD VSS vcm_gen_core
.ends vcm_gen
