* made by tests/cases/flat/flatten.py from build/netlist/chopper_amp.spice: devices renumbered X1..X166, nets kept
.subckt chopper_amp VDD VSS INP INN OUTP OUTN CLK IREF
X1 INN phi1 chopn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
X2 INN phi2 chopp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
X3 INP phi1 chopp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
X4 INP phi2 chopn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
X5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X6 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X9 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X11 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X12 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X13 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X14 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X15 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X16 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X17 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X18 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X19 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X20 VDD Xbias_pc VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40
X21 VDD vcmref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=510
X22 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=98.95
X23 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=98.95
X24 Xbias_nc VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X25 Xbias_nc VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=41.8
X26 Xbias_pc VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X27 Xclock_b1 CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X28 Xclock_b1 CLK Xclock_t1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X29 Xclock_b1 Xclock_e2b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X30 Xclock_b2 Xclock_clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X31 Xclock_b2 Xclock_clkb Xclock_t2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X32 Xclock_b2 Xclock_e1b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X33 Xclock_c1 Xclock_b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X34 Xclock_c1 Xclock_b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X35 Xclock_c2 Xclock_b2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X36 Xclock_c2 Xclock_b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X37 Xclock_clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X38 Xclock_clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X39 Xclock_e1 Xclock_e1b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X40 Xclock_e1 Xclock_e1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X41 Xclock_e1b phi1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X42 Xclock_e1b phi1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X43 Xclock_e2 Xclock_e2b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X44 Xclock_e2 Xclock_e2b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X45 Xclock_e2b phi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X46 Xclock_e2b phi2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X47 Xclock_f1 Xclock_f1b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X48 Xclock_f1 Xclock_f1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X49 Xclock_f1b phi1b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X50 Xclock_f1b phi1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X51 Xclock_f2 Xclock_f2b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X52 Xclock_f2 Xclock_f2b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X53 Xclock_f2b phi2b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X54 Xclock_f2b phi2b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X55 Xclock_m1 Xclock_b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X56 Xclock_m2 Xclock_b2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X57 Xclock_n1 Xclock_c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X58 Xclock_n2 Xclock_c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X59 Xclock_t1 Xclock_e2b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X60 Xclock_t2 Xclock_e1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X61 Xota_cms VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X62 Xota_cms VSS sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
X63 Xota_cms VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=34
X64 Xota_cms VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X65 Xota_ea Xota_cms Xota_etail VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=2 nf=4 ad=8.99 as=13.485 pd=63.16 ps=94.74
X66 Xota_ea Xota_ea VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X67 Xota_eb Xota_eb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X68 Xota_eb vcmref Xota_etail VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=2 nf=4 ad=8.99 as=13.485 pd=63.16 ps=94.74
X69 Xota_etail vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X70 Xota_fn sumn Xota_tail VDD sky130_fd_pr__pfet_01v8_lvt w=1169.55 l=3.65 nf=23 ad=176.958 as=176.958 pd=1227.36 ps=1227.36
X71 Xota_fn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17.15 l=16.05 nf=7 ad=2.842 as=2.842 pd=21.92 ps=21.92
X72 Xota_fp sump Xota_tail VDD sky130_fd_pr__pfet_01v8_lvt w=1169.55 l=3.65 nf=23 ad=176.958 as=176.958 pd=1227.36 ps=1227.36
X73 Xota_fp vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17.15 l=16.05 nf=7 ad=2.842 as=2.842 pd=21.92 ps=21.92
X74 Xota_sd Xota_cms Xota_stail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X75 Xota_sd Xota_sd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X76 Xota_sint VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
X77 Xota_sint Xota_sd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X78 Xota_sint vcmref Xota_stail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X79 Xota_stail vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
X80 Xota_tail Xota_vtc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
X81 Xota_tail vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
X82 Xota_vtc Xota_vtc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X83 Xota_vtc vbnc Xota_xc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X84 Xota_xc Xota_eb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.2 l=4 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
X85 Xota_xc Xota_sint VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X86 Xota_xn ota_outn sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
X87 Xota_xn vbnc Xota_fn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
X88 Xota_xn vbpc Xota_yn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
X89 Xota_xp ota_outp sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
X90 Xota_xp vbnc Xota_fp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
X91 Xota_xp vbpc Xota_yp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
X92 Xota_yn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X93 Xota_yp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X94 chopn VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X95 chopn sump VSS sky130_fd_pr__res_xhigh_po w=5.73 l=113.55
X96 chopp VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X97 chopp sumn VSS sky130_fd_pr__res_xhigh_po w=5.73 l=113.55
X98 demn midn VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1582
X99 demp midp VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1582
X100 midn OUTN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1582
X101 midn VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X102 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X103 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X104 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X105 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X106 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X107 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X108 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X109 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X110 midn midp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X111 midp OUTP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1582
X112 midp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X113 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X114 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X115 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X116 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X117 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X118 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X119 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X120 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X121 midp midn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X122 ota_outn Xota_cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X123 ota_outn Xota_cms VSS sky130_fd_pr__res_xhigh_po w=0.35 l=476
X124 ota_outn Xota_xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.1 l=1 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
X125 ota_outn phi1 demp VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
X126 ota_outn phi1b demp VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
X127 ota_outn phi2 demn VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
X128 ota_outn phi2b demn VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
X129 ota_outn sump VSS sky130_fd_pr__res_xhigh_po w=0.35 l=589.8
X130 ota_outn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X131 ota_outp Xota_cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X132 ota_outp Xota_cms VSS sky130_fd_pr__res_xhigh_po w=0.35 l=476
X133 ota_outp Xota_xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.1 l=1 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
X134 ota_outp phi1 demn VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
X135 ota_outp phi1b demn VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
X136 ota_outp phi2 demp VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
X137 ota_outp phi2b demp VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
X138 ota_outp sumn VSS sky130_fd_pr__res_xhigh_po w=0.35 l=589.8
X139 ota_outp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
X140 phi1 Xclock_b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
X141 phi1 Xclock_f1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X142 phi1 Xclock_f1 Xclock_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X143 phi1b Xclock_c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X144 phi1b Xclock_e1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X145 phi1b Xclock_e1 Xclock_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X146 phi2 Xclock_b2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
X147 phi2 Xclock_f2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X148 phi2 Xclock_f2 Xclock_m2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X149 phi2b Xclock_c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X150 phi2b Xclock_e2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X151 phi2b Xclock_e2 Xclock_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X152 sumn VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X153 sumn VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X154 sump VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X155 sump VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X156 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.45 l=16.05 nf=1 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
X157 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
X158 vbnc vbnc Xbias_nc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X159 vbnc vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
X160 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X161 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
X162 vbpc IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X163 vbpc vbpc Xbias_pc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X164 vcmref VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X165 vcmref VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=34
X166 vcmref VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends chopper_amp
