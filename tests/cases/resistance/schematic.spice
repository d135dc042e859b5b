* two resistors in series and two shorted dummies, with a clamp and a capacitor that are not compared
.subckt pair A B C VDD VSS
Xra A B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=113.55
Xrb B C VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1582
Xclamp A VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1
Xcap C VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdummy1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
Xdummy2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
.ends pair
