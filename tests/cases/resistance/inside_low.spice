* pair, extracted by Magic
.subckt pair A B C VDD VSS
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X1 B A VSS sky130_fd_pr__res_xhigh_po_5p73 l=113.04
X2 VDD VDD A VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X3 C VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
X5 B C VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.582k
Cw0 A VSS 2.06212e-15
Cw1 B VSS 3.26567e-15
.ends pair
