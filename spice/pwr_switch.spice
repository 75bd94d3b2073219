.subckt pwr_switch EN VDD VDDS ENI ENB RGOOD VSS
* ALWAYS-ON ENABLE BUFFERS
* L 0.35/0.5: off leakage at ff_hot in pA
XI1P ENF EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N ENF EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUNT FILTER
* ENB closes the top-plate switches and resets the logic, so it must not answer an EN-low runt
* that leaves ENI high: it rises only once EN has been low for the filter's delay, and both act
* together or not at all.
* pull-up in two 2 um fingers: ENFL recovers within 2 ns, so ENB falls within a few ns of EN
XF1P ENFL ENF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1Q ENFL ENF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak long pull-down into 258 fF and the drawn node's 23 fF: 44 to 84 ns over the corners,
* over the 30 ns runts the converter ignores
XF1N ENFL ENF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFC ENFL VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* ENS: the filter's threshold, P twice N
XF2P ENS ENFL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2N ENS ENFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENB LATCH
* An EN-low about as long as the filter's delay leaves ENFL near the threshold, and ENB taken
* straight from it would rise part way, enough for one of its two loads and not the other. ENS
* sets a latch instead, which holds ENB high until ENI has fallen and releases it once EN is
* back, so every ENB pulse is full swing and always ends in a whole power-down: ENI falls the
* parking delay after ENB whatever EN does meanwhile, and an EN-low that ends as ENI falls can
* no longer leave ENI part way down either. At wake ENI is already low and ENB follows ENS.
* QN = AOI21(Q, ENI, ENS); its only loads are Q and the output stage, so that a marginal set
* is decided before EN's return can undo it
XL1N QN ENS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2N QN Q LX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL3N LX ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL1P LY ENS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2P QN Q LY VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3P QN ENI LY VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4P Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4N Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 um P: ENB drives the drivers' reset gate, the logic's reset cell and the parking delay
XF3P ENB QN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3N ENB QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARKING DELAY
* ENB closes the top-plate reset switches. ENI falls only after this delay and parks the
* plates, turns off the header and VCM, so TOP and VH are held to VCM before any plate moves.
* weak long pull-down: 19 to 36 ns from ff_hot to ss_hot
XD1P ENBL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N ENBL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 78 fF and the drawn node's 17 fF
XDC ENBL VSS sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XD2P ENBD ENBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N ENBD ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ENI = NOT(ENBD), from the parking delay alone, so that once started its fall is never cut
* short by EN's return (which a NAND with ENF allowed: an EN-low ending as ENBD rose left ENI at
* 0.35 to 1.33 V). At wake it rises once ENB has fallen, a few gates after EN. The two NMOS in
* series are twice the width of the 1 um inverter NMOS they replace, so ENI falls as fast into
* its fan-out; three 2 um P fingers: ENI carries about 0.3 pF, most of it the drivers' drawn line
XI2PA ENI ENBD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2PC ENI ENBD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2PB ENI ENBD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2NA ENI ENBD EX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2NB EX ENBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* header gate, high in power-down; N in two 1 um fingers into the header's 7 um2 of gate
XI3P HG ENI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N HG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3M HG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* weak long pull-down, off while EN is low. DG carries its drawn line as well, and at L 8 it
* fell slowly enough to leave RGOOD 10 ns after EN at ss_hot in the converter.
XDN DG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR: RGOOD = ENI and not DG
XNP1 RN DG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 RGOOD HG RN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN1 RGOOD DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 RGOOD HG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pwr_switch
