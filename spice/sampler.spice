.subckt sampler VIN M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD SMP ENI GN GP VDD VSS
* GATE DRIVE, PMOS hvt: ff_hot leakage
* SMPB = NAND(SMP, ENI): VDDS may float
XMN1 SB SMP N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 N1 ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 SB SMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 SB ENI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S = qualified SMP
XMN3 S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 S SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GP: PMOS gates, low to track
* 2 um: 66 um of P gates at L 0.5
XMN4 GP S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 GP S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* GN: NMOS gates, high to track
* 1 um: 30 fF of gates
XMN5 GN SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 GN SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TRANSMISSION GATES: PMOS wells on VDD
* N: LVT, L 0.25: 7x less off-leak than 0.15
* P: LVT, L 0.5, twice the width that L 0.35 would take
* Power-down holds the P gates at VDD, only 0.21 V above a 1.5 V input at 1.71 V. At ff, 85 C
* L 0.35 drew 95.6 nA from VIN there; L 0.5 draws 5.5 nA, and 7.8 nA as drawn in 4 um fingers,
* whose bin leaks more per um. Standard-Vt halves leak less but leave a dead band near 1 V at
* ss_cold (tau 14 ns).
* M8: 256 units
XMNM8 M8 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPM8 M8 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M7: 128 units
* half of bit 8
XMNM7 M7 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPM7 M7 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M6: 64 units
* quarter of bit 8
XMNM6 M6 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPM6 M6 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M5: 32 units
XMNM5 M5 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMPM5 M5 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M4: 16 units
XMNM4 M4 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM4 M4 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M3: 8 units
XMNM3 M3 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM3 M3 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* M2: 4 units
XMNM2 M2 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM2 M2 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M1: 2 units
XMNM1 M1 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM1 M1 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M0: 1 unit
XMNM0 M0 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM0 M0 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MD: 1 unit
XMNMD MD GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPMD MD GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C8: 256 units
* 6/8 um: ron 240-1300 at ss_hot
XMNC8 C8 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC8 C8 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* C7: 128 units
* half of bit 8
XMNC7 C7 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC7 C7 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* C6: 64 units
* quarter of bit 8
XMNC6 C6 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC6 C6 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C5: 32 units
XMNC5 C5 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMPC5 C5 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C4: 16 units
XMNC4 C4 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 C4 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C3: 8 units
XMNC3 C3 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 C3 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* C2: 4 units
XMNC2 C2 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 C2 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C1: 2 units
XMNC1 C1 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 C1 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C0: 1 unit
XMNC0 C0 GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC0 C0 GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CD: 1 unit
XMNCD CD GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCD CD GP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sampler
