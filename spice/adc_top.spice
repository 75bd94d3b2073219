* orgel-split converter: leaf blocks, kit buffers on the gated rail and the SAR logic in d_cosim

* LOGIC LOAD ON VDDS
* d_cosim draws no current, so the routed sar_ctrl's load on the gated rail stands here. Its
* figures come from the flow bench and from a transient of the routed netlist as kit cells with
* its SPEF. The logic's taps tie its wells to VDDS, and so do these cells.
.subckt logic_load CLK VDDS VSS
* clock tree and clock gates
* They drew 1.86 uW at tt with the gated branches at their duty, and the tree's root cell draws
* as much into 0.218 pF at 2.6 MHz (logic_load bench).
Xroot CLK VSS VSS VDDS VDDS TREE sky130_fd_sc_hd__clkbuf_1
Xtree TREE VSS sky130_fd_pr__cap_mim_m3_1 w=10.28 l=10.28
* rail capacitance
* 1.31 pF of cells and wiring, and 1.07 pF of n-well at 1.8 V (3149 um^2 and 2307 um of edge in
* the routed GDS, with the kit's nwell junction)
Xrail VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=34.35 l=34.35
* leakage
* The routed cells leak 0.93, 0.50, 0.91 and 19.8 nA at tt, ss_cold, ss_hot and ff_hot with the
* clock stopped. Off devices of the cells' own sizes leak 1.0, 0.73, 1.0 and 2.5 times that.
XoffP VSS VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=611
XoffN VDDS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=100
.ends

.subckt adc_top VDD VSS VREF VIN CLK EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY

* POWER SWITCH AND ALWAYS-ON ENABLES
Xpwr EN VDD VDDS ENI ENB RGOOD VSS pwr_switch

* VCM GENERATOR
Xvcm ENI VCM VDD VSS vcm_gen

* SAMPLER
Xsmp VIN M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD SMPK ENI GN GP VDD VSS sampler

* CAPACITOR ARRAY
Xarr TOP M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD VSS cdac_array

* REFERENCE DRIVERS, TOP-PLATE RESET AND HOLD
Xdrv DMK8 DMK7 DMK6 DMK5 DMK4 DMK3 DMK2 DMK1 DMK0 DCK8 DCK7 DCK6 DCK5 DCK4 DCK3 DCK2 DCK1 DCK0
+ DENK TPRK ENI ENB GN GP M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD TOP VH VCM VREF VDD VSS
+ cdac_drv

* COMPARATOR
Xcmp VH TOP CCLK ENI CMP CMPB VDD VSS comparator

* CLOCK INPUT AND STROBE
* The strobe is den & ~clk; it is made here because d_cosim's Verilator shim carries 32 outputs.
Xclkin CLK VSS VSS VDD VDDS CLKI sky130_fd_sc_hd__clkbuf_2
Xstb CLKI DENK VSS VSS VDD VDDS CCLK sky130_fd_sc_hd__and2b_1

* LOGIC LOAD ON VDDS
Xload CLKI VDDS VSS logic_load

* LOGIC
* The logic's reset takes ENB, which closes the top-plate switches; sar_cosim inverts it. ENB
* reaches it through a kit cell on VDDS, whose input threshold the logic's own gates share.
Xrstb ENB VSS VSS VDD VDDS ENBK sky130_fd_sc_hd__buf_1
abin [CMP RGOOD ENBK CLKI] [cmp_d rgood_d enb_d clk_d] bridge_in
asar [cmp_d rgood_d enb_d clk_d]
+ [drdy_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  dc8_d dc7_d dc6_d dc5_d dc4_d dc3_d dc2_d dc1_d dc0_d
+  dm8_d dm7_d dm6_d dm5_d dm4_d dm3_d dm2_d dm1_d dm0_d den_d smp_d tpr_d] sar_logic
about [drdy_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  dc8_d dc7_d dc6_d dc5_d dc4_d dc3_d dc2_d dc1_d dc0_d
+  dm8_d dm7_d dm6_d dm5_d dm4_d dm3_d dm2_d dm1_d dm0_d den_d smp_d tpr_d]
+ [DRDYL D9L D8L D7L D6L D5L D4L D3L D2L D1L D0L
+  DC8L DC7L DC6L DC5L DC4L DC3L DC2L DC1L DC0L
+  DM8L DM7L DM6L DM5L DM4L DM3L DM2L DM1L DM0L DENL SMPL TPRL] bridge_out

.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
.model bridge_in adc_bridge in_low=0.6 in_high=1.2 rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* CONTROL BUFFERS
Xbtpr TPRL VSS VSS VDD VDDS TPRK sky130_fd_sc_hd__buf_2
Xbsmp SMPL VSS VSS VDD VDDS SMPK sky130_fd_sc_hd__buf_2
Xbden DENL VSS VSS VDD VDDS DENK sky130_fd_sc_hd__buf_2
Xbm8 DM8L VSS VSS VDD VDDS DMK8 sky130_fd_sc_hd__buf_1
Xbm7 DM7L VSS VSS VDD VDDS DMK7 sky130_fd_sc_hd__buf_1
Xbm6 DM6L VSS VSS VDD VDDS DMK6 sky130_fd_sc_hd__buf_1
Xbm5 DM5L VSS VSS VDD VDDS DMK5 sky130_fd_sc_hd__buf_1
Xbm4 DM4L VSS VSS VDD VDDS DMK4 sky130_fd_sc_hd__buf_1
Xbm3 DM3L VSS VSS VDD VDDS DMK3 sky130_fd_sc_hd__buf_1
Xbm2 DM2L VSS VSS VDD VDDS DMK2 sky130_fd_sc_hd__buf_1
Xbm1 DM1L VSS VSS VDD VDDS DMK1 sky130_fd_sc_hd__buf_1
Xbm0 DM0L VSS VSS VDD VDDS DMK0 sky130_fd_sc_hd__buf_1
Xbc8 DC8L VSS VSS VDD VDDS DCK8 sky130_fd_sc_hd__buf_1
Xbc7 DC7L VSS VSS VDD VDDS DCK7 sky130_fd_sc_hd__buf_1
Xbc6 DC6L VSS VSS VDD VDDS DCK6 sky130_fd_sc_hd__buf_1
Xbc5 DC5L VSS VSS VDD VDDS DCK5 sky130_fd_sc_hd__buf_1
Xbc4 DC4L VSS VSS VDD VDDS DCK4 sky130_fd_sc_hd__buf_1
Xbc3 DC3L VSS VSS VDD VDDS DCK3 sky130_fd_sc_hd__buf_1
Xbc2 DC2L VSS VSS VDD VDDS DCK2 sky130_fd_sc_hd__buf_1
Xbc1 DC1L VSS VSS VDD VDDS DCK1 sky130_fd_sc_hd__buf_1
Xbc0 DC0L VSS VSS VDD VDDS DCK0 sky130_fd_sc_hd__buf_1

* OUTPUT BUFFERS
Xodrdy DRDYL VSS VSS VDD VDDS DRDY sky130_fd_sc_hd__buf_2
Xod9 D9L VSS VSS VDD VDDS D9 sky130_fd_sc_hd__buf_2
Xod8 D8L VSS VSS VDD VDDS D8 sky130_fd_sc_hd__buf_2
Xod7 D7L VSS VSS VDD VDDS D7 sky130_fd_sc_hd__buf_2
Xod6 D6L VSS VSS VDD VDDS D6 sky130_fd_sc_hd__buf_2
Xod5 D5L VSS VSS VDD VDDS D5 sky130_fd_sc_hd__buf_2
Xod4 D4L VSS VSS VDD VDDS D4 sky130_fd_sc_hd__buf_2
Xod3 D3L VSS VSS VDD VDDS D3 sky130_fd_sc_hd__buf_2
Xod2 D2L VSS VSS VDD VDDS D2 sky130_fd_sc_hd__buf_2
Xod1 D1L VSS VSS VDD VDDS D1 sky130_fd_sc_hd__buf_2
Xod0 D0L VSS VSS VDD VDDS D0 sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
* Control lines run about 150 um from the logic to the drivers: 20 fF each.
Cwtpr TPRK VSS 20f
Cwsmp SMPK VSS 20f
Cwden DENK VSS 20f
Cwstb CCLK VSS 20f
Cwdm8 DMK8 VSS 20f
Cwdm7 DMK7 VSS 20f
Cwdm6 DMK6 VSS 20f
Cwdm5 DMK5 VSS 20f
Cwdm4 DMK4 VSS 20f
Cwdm3 DMK3 VSS 20f
Cwdm2 DMK2 VSS 20f
Cwdm1 DMK1 VSS 20f
Cwdm0 DMK0 VSS 20f
Cwdc8 DCK8 VSS 20f
Cwdc7 DCK7 VSS 20f
Cwdc6 DCK6 VSS 20f
Cwdc5 DCK5 VSS 20f
Cwdc4 DCK4 VSS 20f
Cwdc3 DCK3 VSS 20f
Cwdc2 DCK2 VSS 20f
Cwdc1 DCK1 VSS 20f
Cwdc0 DCK0 VSS 20f
* sampler gate lines to the drivers' interlock
Cwgn GN VSS 20f
Cwgp GP VSS 20f

.ends
