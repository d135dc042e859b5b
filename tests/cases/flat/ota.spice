* made by tests/cases/flat/flatten.py from build/netlist/ota.spice: devices renumbered X1..X45, nets kept
.subckt ota INP INN OUTP OUTN SENSEP SENSEN VBP VBPC VBN VBNC VCMREF VDD VSS
X1 INN VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 INN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 INP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 INP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X6 OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.1 l=1 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
X7 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X8 OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.1 l=1 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
X9 SENSEN cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X10 SENSEN cms VSS sky130_fd_pr__res_xhigh_po w=0.35 l=476
X11 SENSEP cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X12 SENSEP cms VSS sky130_fd_pr__res_xhigh_po w=0.35 l=476
X13 cms VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X14 cms VSS sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
X15 cms VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=34
X16 cms VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X17 ea cms etail VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=2 nf=4 ad=8.99 as=13.485 pd=63.16 ps=94.74
X18 ea ea VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X19 eb VCMREF etail VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=2 nf=4 ad=8.99 as=13.485 pd=63.16 ps=94.74
X20 eb eb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X21 etail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X22 fn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=1169.55 l=3.65 nf=23 ad=176.958 as=176.958 pd=1227.36 ps=1227.36
X23 fn VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17.15 l=16.05 nf=7 ad=2.842 as=2.842 pd=21.92 ps=21.92
X24 fp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=1169.55 l=3.65 nf=23 ad=176.958 as=176.958 pd=1227.36 ps=1227.36
X25 fp VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17.15 l=16.05 nf=7 ad=2.842 as=2.842 pd=21.92 ps=21.92
X26 sd cms stail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X27 sd sd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X28 sint VCMREF stail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X29 sint VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
X30 sint sd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X31 stail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
X32 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
X33 tail vtc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
X34 vtc VBNC xc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X35 vtc vtc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X36 xc eb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.2 l=4 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
X37 xc sint VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X38 xn OUTN sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
X39 xn VBNC fn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
X40 xn VBPC yn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
X41 xp OUTP sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
X42 xp VBNC fp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
X43 xp VBPC yp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
X44 yn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X45 yp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
.ends ota
