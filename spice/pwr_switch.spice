.subckt pwr_switch EN VDD VDDS ENI ENB RGOOD VSS
* ALWAYS-ON ENABLE BUFFERS
* L 0.35/0.5: off leakage at ff_hot in pA
XI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HEADER
* 4 x 5 um, l 0.35: 6 ns ramp, pA off
XH0 VDDS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1 VDDS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH2 VDDS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH3 VDDS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RAIL CLAMP
XPD VDDS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAIL-GOOD DETECTOR
* lvt: conducts until VDDS is within |Vtp| of VDD
XDP DG VDDS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak long pull-down, off while EN is low
XDN DG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR: RGOOD = EN and not DG
XNP1 RN DG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 RGOOD ENB RN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN1 RGOOD DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 RGOOD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pwr_switch
