.subckt vcm_gen_core EN VCM X XG VDD VSS
* ENABLE INVERTER
* long gates: always-on leakage
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DIVIDER AND REPLICA
* The replica sits in the divider, so one current of about 0.2 uA sets both the level and the
* V_GS that the follower repeats. XDB's V_GS under the bottom half moves with the replica's
* above it, so VCM stays within 0.76 to 0.86 V over the corners.
* power switch
XPH DT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.8 Mohm top
XRT0 DT RT1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT1 RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT2 RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT3 RT3 RT4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT4 RT4 RT5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT5 RT5 RT6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT6 RT6 RT7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT7 RT7 RT8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT8 RT8 RT9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT9 RT9 RT10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT10 RT10 RT11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT11 RT11 RT12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT12 RT12 RT13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT13 RT13 RT14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT14 RT14 RT15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT15 RT15 RT16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT16 RT16 RT17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRT17 RT17 GH VSS sky130_fd_pr__res_high_po_0p35 l=100
* 0.4 Mohm: G sits 80 mV under GH, so the pre-charge follower on G stops short of VCM
XRD0 GH RD1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD1 RD1 RD2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD2 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD3 RD3 G VSS sky130_fd_pr__res_high_po_0p35 l=100
* lvt, 1 unit: one unit of the follower at the divider's current
XMR G GH R VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.8 Mohm bottom
XRB0 R RB1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB1 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB2 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB3 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB4 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB5 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB6 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB7 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB8 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB9 RB9 RB10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB10 RB10 RB11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB11 RB11 RB12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB12 RB12 RB13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB13 RB13 RB14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB14 RB14 RB15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB15 RB15 RB16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB16 RB16 RB17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB17 RB17 RD VSS sky130_fd_pr__res_high_po_0p35 l=100
XDB RD RD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* A copy of the replica on 6.8 Mohm: 0.12 uA set by VCM's level over a resistor, which spreads
* less over the corners than a PMOS diode's VDD - V_SG does
XMF PB GH N VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRF0 N RF1 VSS sky130_fd_pr__res_high_po_0p35 l=100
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
XRF14 RF14 RF15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF15 RF15 RF16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF16 RF16 RF17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF17 RF17 RF18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF18 RF18 RF19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF19 RF19 RF20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF20 RF20 RF21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF21 RF21 RF22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF22 RF22 RF23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF23 RF23 RF24 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF24 RF24 RF25 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF25 RF25 RF26 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF26 RF26 RF27 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF27 RF27 RF28 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF28 RF28 RF29 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF29 RF29 RF30 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF30 RF30 RF31 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF31 RF31 RF32 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF32 RF32 RF33 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF33 RF33 RF34 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF34 RF34 RF35 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF35 RF35 RF36 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF36 RF36 RF37 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF37 RF37 RF38 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF38 RF38 RF39 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF39 RF39 RF40 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF40 RF40 RF41 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF41 RF41 RF42 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF42 RF42 RF43 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF43 RF43 RF44 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF44 RF44 RF45 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF45 RF45 RF46 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF46 RF46 RF47 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF47 RF47 RF48 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF48 RF48 RF49 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF49 RF49 RF50 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF50 RF50 RF51 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF51 RF51 RF52 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF52 RF52 RF53 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF53 RF53 RF54 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF54 RF54 RF55 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF55 RF55 RF56 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF56 RF56 RF57 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF57 RF57 RF58 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF58 RF58 RF59 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF59 RF59 RF60 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF60 RF60 RF61 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF61 RF61 RF62 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF62 RF62 RF63 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF63 RF63 RF64 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF64 RF64 RF65 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF65 RF65 RF66 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF66 RF66 RF67 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF67 RF67 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
* lvt: a standard PMOS diode would leave XMF no drain voltage
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror gate to VDD when off
XPF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* HVT switch in front of every mirror output: the lvt units leak 1 nA each at ff_hot
XPS XS ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FVF CURRENT SOURCE
* 11 units: 1.3 uA at tt and 1.06 uA at the slow corners, above the 1 uA that vcm_loop draws
XPB0 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB5 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB6 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB7 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB8 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB9 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB10 X PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FVF FOLLOWER
* lvt, 8 units of the replica: the same current density, so the same V_GS
XM10 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM12 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM14 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM15 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM17 X GH VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FVF SHUNT
XM2 VCM XG S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt diode and 100k: X stays 0.1 V over VCM with 1 uA drawn, and S1 0.08 V under it with
* 0.5 uA pushed in, at every corner
XMD0 S1 S1 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 S1 S1 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 S1 S1 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 S1 S1 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS0 S2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
* 0.1 pF behind 2.4 Mohm: the zero sits near the pole at VCM. X must rise about 0.5 V once VCM
* arrives, and with 1.8 pF here VCM overshot by 3 % at start-up.
XRZ0 X RZ1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ1 RZ1 RZ2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ2 RZ2 RZ3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ3 RZ3 RZ4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ4 RZ4 RZ5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ5 RZ5 RZ6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ6 RZ6 RZ7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ7 RZ7 RZ8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ8 RZ8 RZ9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ9 RZ9 RZ10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ10 RZ10 RZ11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ11 RZ11 RZ12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ12 RZ12 RZ13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ13 RZ13 RZ14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ14 RZ14 RZ15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ15 RZ15 RZ16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ16 RZ16 RZ17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ17 RZ17 RZ18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ18 RZ18 RZ19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ19 RZ19 RZ20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ20 RZ20 RZ21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ21 RZ21 RZ22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ22 RZ22 RZ23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRZ23 RZ23 XZ VSS sky130_fd_pr__res_high_po_0p35 l=100
XCC XZ VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XXC X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SOURCE BOOST
* standard vt on GH: tens of nA when settled, uA when a sampling kick pulls VCM down
XMB0 VDD GH VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 VDD GH VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRE-CHARGE
* D ramps on one mirror unit into about 0.13 pF (XCT and the wiring that reaches D), so DB stays
* high for 1.0 to 1.8 us after enable in the drawn block. Meanwhile XMP follows G and charges VCM,
* with TOP and VH, at up to about 100 uA, and stops about 80 mV short of VCM. Eight more units
* into X, until D passes VDD - |V_TP|, put the shunt on before VCM arrives, so X has little left
* to travel when it does. Once D is at VDD neither draws current, and ENB empties D at
* power-down within a few ns.
* off with ENB: the pre-charge follower's supply
XPE P1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 P1 G P3 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP1 P1 G P3 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP2 P1 G P3 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP3 P1 G P3 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* the pre-charge switch, on while DB is high
XNS VCM DB P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the eight extra mirror units into X, through XPQ while D is low
XPK0 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK1 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK2 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK3 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK4 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK5 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK6 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK7 Q PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQ X D Q VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one mirror unit ramps D on XCT
XPT D PB XS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT D VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* empties D at power-down
XND D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DB = not D; 0.42 x 1 um keeps the crowbar small while D ramps slowly through the threshold
XDP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
