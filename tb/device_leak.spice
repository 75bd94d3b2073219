orgel-split device_leak: every MOS size of the leaf blocks held off at the full supply

* NMOS: gate, source and bulk at VSS, drain at VDD
* PMOS: gate, source and bulk at VDD, drain at VSS
* Each drain current is read through its own 0 V source.
Vdd vdd 0 {vdd}

* nfet_01v8 0.42/0.15
Vsense000 vdd d000 0
XM000 d000 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8 0.42/0.5
Vsense001 vdd d001 0
XM001 d001 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8 0.42/1
Vsense002 vdd d002 0
XM002 d002 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8 0.42/2
Vsense003 vdd d003 0
XM003 d003 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8 0.42/8
Vsense004 vdd d004 0
XM004 d004 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8 0.5/0.15
Vsense005 vdd d005 0
XM005 d005 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nfet_01v8 0.5/0.5
Vsense006 vdd d006 0
XM006 d006 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nfet_01v8 0.5/1
Vsense007 vdd d007 0
XM007 d007 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nfet_01v8 0.84/0.15
Vsense008 vdd d008 0
XM008 d008 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nfet_01v8 1/0.15
Vsense009 vdd d009 0
XM009 d009 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet_01v8 1/0.5
Vsense010 vdd d010 0
XM010 d010 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet_01v8 2/0.15
Vsense011 vdd d011 0
XM011 d011 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet_01v8 4/0.15
Vsense012 vdd d012 0
XM012 d012 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet_01v8 4/0.5
Vsense013 vdd d013 0
XM013 d013 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet_01v8 8/0.15
Vsense014 vdd d014 0
XM014 d014 0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet_01v8_lvt 0.42/0.25
Vsense015 vdd d015 0
XM015 d015 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8_lvt 0.75/0.25
Vsense016 vdd d016 0
XM016 d016 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* nfet_01v8_lvt 1.5/0.25
Vsense017 vdd d017 0
XM017 d017 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* nfet_01v8_lvt 2/1
Vsense018 vdd d018 0
XM018 d018 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet_01v8_lvt 3/0.25
Vsense019 vdd d019 0
XM019 d019 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* nfet_01v8_lvt 6/0.25
Vsense020 vdd d020 0
XM020 d020 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nfet_01v8_lvt 8/0.35
Vsense021 vdd d021 0
XM021 d021 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet_01v8 0.42/0.15
Vsense022 d022 0 0
XM022 d022 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8 0.42/0.5
Vsense023 d023 0 0
XM023 d023 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8 0.5/0.5
Vsense024 d024 0 0
XM024 d024 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet_01v8 0.84/0.15
Vsense025 d025 0 0
XM025 d025 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet_01v8 0.84/0.5
Vsense026 d026 0 0
XM026 d026 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet_01v8 1/0.15
Vsense027 d027 0 0
XM027 d027 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet_01v8 1/0.35
Vsense028 d028 0 0
XM028 d028 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet_01v8 1.68/0.5
Vsense029 d029 0 0
XM029 d029 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pfet_01v8 1.9/0.15
Vsense030 d030 0 0
XM030 d030 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* pfet_01v8 2/0.15
Vsense031 d031 0 0
XM031 d031 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8 2/0.35
Vsense032 d032 0 0
XM032 d032 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8 2/0.5
Vsense033 d033 0 0
XM033 d033 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8 2/1
Vsense034 d034 0 0
XM034 d034 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8 2.4/0.15
Vsense035 d035 0 0
XM035 d035 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* pfet_01v8 4/0.15
Vsense036 d036 0 0
XM036 d036 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet_01v8 5/0.35
Vsense037 d037 0 0
XM037 d037 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet_01v8_hvt 0.42/0.15
Vsense038 d038 0 0
XM038 d038 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_hvt 0.42/0.35
Vsense039 d039 0 0
XM039 d039 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_hvt 0.42/2
Vsense040 d040 0 0
XM040 d040 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_hvt 0.84/0.15
Vsense041 d041 0 0
XM041 d041 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet_01v8_hvt 0.84/1
Vsense042 d042 0 0
XM042 d042 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet_01v8_hvt 1.68/0.15
Vsense043 d043 0 0
XM043 d043 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pfet_01v8_hvt 2/0.15
Vsense044 d044 0 0
XM044 d044 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8_lvt 0.42/0.35
Vsense045 d045 0 0
XM045 d045 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_lvt 0.5/0.35
Vsense046 d046 0 0
XM046 d046 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet_01v8_lvt 1/0.35
Vsense047 d047 0 0
XM047 d047 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet_01v8_lvt 2/0.35
Vsense048 d048 0 0
XM048 d048 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8_lvt 2/0.5
Vsense049 d049 0 0
XM049 d049 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8_lvt 4/0.35
Vsense050 d050 0 0
XM050 d050 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet_01v8_lvt 8/0.35
Vsense051 d051 0 0
XM051 d051 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The worst size is judged per um of width and in absolute terms, LVT apart: at
* Vgs = 0 they conduct orders of magnitude more by design. Each size's own current
* goes to the log without an equals sign.
.control
op
let ioff_max_na = 0
let ioff_max_na_per_um = 0
let ioff_lvt_max_na = 0
let ioff_lvt_max_na_per_um = 0
let current = abs(i(vsense000)) * 1e9
let density = current / 0.42
echo "off nfet_01v8 0.42/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense001)) * 1e9
let density = current / 0.42
echo "off nfet_01v8 0.42/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense002)) * 1e9
let density = current / 0.42
echo "off nfet_01v8 0.42/1: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense003)) * 1e9
let density = current / 0.42
echo "off nfet_01v8 0.42/2: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense004)) * 1e9
let density = current / 0.42
echo "off nfet_01v8 0.42/8: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense005)) * 1e9
let density = current / 0.5
echo "off nfet_01v8 0.5/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense006)) * 1e9
let density = current / 0.5
echo "off nfet_01v8 0.5/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense007)) * 1e9
let density = current / 0.5
echo "off nfet_01v8 0.5/1: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense008)) * 1e9
let density = current / 0.84
echo "off nfet_01v8 0.84/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense009)) * 1e9
let density = current / 1
echo "off nfet_01v8 1/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense010)) * 1e9
let density = current / 1
echo "off nfet_01v8 1/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense011)) * 1e9
let density = current / 2
echo "off nfet_01v8 2/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense012)) * 1e9
let density = current / 4
echo "off nfet_01v8 4/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense013)) * 1e9
let density = current / 4
echo "off nfet_01v8 4/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense014)) * 1e9
let density = current / 8
echo "off nfet_01v8 8/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense015)) * 1e9
let density = current / 0.42
echo "off nfet_01v8_lvt 0.42/0.25: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense016)) * 1e9
let density = current / 0.75
echo "off nfet_01v8_lvt 0.75/0.25: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense017)) * 1e9
let density = current / 1.5
echo "off nfet_01v8_lvt 1.5/0.25: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense018)) * 1e9
let density = current / 2
echo "off nfet_01v8_lvt 2/1: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense019)) * 1e9
let density = current / 3
echo "off nfet_01v8_lvt 3/0.25: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense020)) * 1e9
let density = current / 6
echo "off nfet_01v8_lvt 6/0.25: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense021)) * 1e9
let density = current / 8
echo "off nfet_01v8_lvt 8/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense022)) * 1e9
let density = current / 0.42
echo "off pfet_01v8 0.42/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense023)) * 1e9
let density = current / 0.42
echo "off pfet_01v8 0.42/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense024)) * 1e9
let density = current / 0.5
echo "off pfet_01v8 0.5/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense025)) * 1e9
let density = current / 0.84
echo "off pfet_01v8 0.84/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense026)) * 1e9
let density = current / 0.84
echo "off pfet_01v8 0.84/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense027)) * 1e9
let density = current / 1
echo "off pfet_01v8 1/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense028)) * 1e9
let density = current / 1
echo "off pfet_01v8 1/0.35: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense029)) * 1e9
let density = current / 1.68
echo "off pfet_01v8 1.68/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense030)) * 1e9
let density = current / 1.9
echo "off pfet_01v8 1.9/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense031)) * 1e9
let density = current / 2
echo "off pfet_01v8 2/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense032)) * 1e9
let density = current / 2
echo "off pfet_01v8 2/0.35: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense033)) * 1e9
let density = current / 2
echo "off pfet_01v8 2/0.5: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense034)) * 1e9
let density = current / 2
echo "off pfet_01v8 2/1: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense035)) * 1e9
let density = current / 2.4
echo "off pfet_01v8 2.4/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense036)) * 1e9
let density = current / 4
echo "off pfet_01v8 4/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense037)) * 1e9
let density = current / 5
echo "off pfet_01v8 5/0.35: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense038)) * 1e9
let density = current / 0.42
echo "off pfet_01v8_hvt 0.42/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense039)) * 1e9
let density = current / 0.42
echo "off pfet_01v8_hvt 0.42/0.35: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense040)) * 1e9
let density = current / 0.42
echo "off pfet_01v8_hvt 0.42/2: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense041)) * 1e9
let density = current / 0.84
echo "off pfet_01v8_hvt 0.84/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense042)) * 1e9
let density = current / 0.84
echo "off pfet_01v8_hvt 0.84/1: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense043)) * 1e9
let density = current / 1.68
echo "off pfet_01v8_hvt 1.68/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense044)) * 1e9
let density = current / 2
echo "off pfet_01v8_hvt 2/0.15: $&current nA, $&density nA/um"
if current > ioff_max_na
  let ioff_max_na = current
end
if density > ioff_max_na_per_um
  let ioff_max_na_per_um = density
end
let current = abs(i(vsense045)) * 1e9
let density = current / 0.42
echo "off pfet_01v8_lvt 0.42/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense046)) * 1e9
let density = current / 0.5
echo "off pfet_01v8_lvt 0.5/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense047)) * 1e9
let density = current / 1
echo "off pfet_01v8_lvt 1/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense048)) * 1e9
let density = current / 2
echo "off pfet_01v8_lvt 2/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense049)) * 1e9
let density = current / 2
echo "off pfet_01v8_lvt 2/0.5: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense050)) * 1e9
let density = current / 4
echo "off pfet_01v8_lvt 4/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
let current = abs(i(vsense051)) * 1e9
let density = current / 8
echo "off pfet_01v8_lvt 8/0.35: $&current nA, $&density nA/um"
if current > ioff_lvt_max_na
  let ioff_lvt_max_na = current
end
if density > ioff_lvt_max_na_per_um
  let ioff_lvt_max_na_per_um = density
end
echo "ioff_max_na = $&ioff_max_na"
echo "ioff_max_na_per_um = $&ioff_max_na_per_um"
echo "ioff_lvt_max_na = $&ioff_lvt_max_na"
echo "ioff_lvt_max_na_per_um = $&ioff_lvt_max_na_per_um"
.endc
.end
