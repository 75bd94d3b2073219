.subckt pwr_switch EN VDD VDDS ENI ENB RGOOD VSS
* ALWAYS-ON ENABLE BUFFERS
* L 0.35/0.5: off leakage at ff_hot in pA
XI1P ENF EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N ENF EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUNT FILTER
* ENB closes the top-plate switches and resets the logic, so it must not answer an EN-low runt
* that leaves ENI high: it rises only once EN has been low for the filter's delay, and both act
* together or not at all. Rising EN passes straight through.
* weak long pull-down into 290 fF: 43 to 85 ns over the corners (40 ns at ff, -20 C, 1.89 V),
* over the 30 ns runts the converter ignores
XF1P ENFL ENF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1N ENFL ENF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFC ENFL VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 2 um P on the 290 fF and after it: ENB falls within a few ns of EN at wake
XF2P ENB ENFL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2N ENB ENFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARKING DELAY
* ENB closes the top-plate reset switches. ENI falls only after this delay and parks the
* plates, turns off the header and VCM, so TOP and VH are held to VCM before any plate moves.
* weak long pull-down: 18 to 35 ns from ff_hot to ss_hot
XD1P ENBL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N ENBL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 fF
XDC ENBL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XD2P ENBD ENBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N ENBD ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ENI = NAND(ENF, ENBD): rising EN raises it through two gates, past the filter's cap. The two
* NMOS in series are twice the width of the 1 um inverter NMOS they replace, so ENI falls as
* fast into its fan-out.
XI2PA ENI ENF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2PB ENI ENBD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2NA ENI ENF EX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2NB EX ENBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* header gate, high in power-down
XI3P HG ENI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N HG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HEADER
* 4 x 5 um, l 0.35: 6 ns ramp, pA off
XH0 VDDS HG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1 VDDS HG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH2 VDDS HG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH3 VDDS HG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RAIL CLAMP
XPD VDDS HG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAIL-GOOD DETECTOR
* lvt: conducts until VDDS is within |Vtp| of VDD
XDP DG VDDS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak long pull-down, off while EN is low
XDN DG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR: RGOOD = ENI and not DG
XNP1 RN DG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 RGOOD HG RN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN1 RGOOD DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 RGOOD HG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pwr_switch
