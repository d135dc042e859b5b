+ l=50
* a continuation line with nothing before it
.subckt pair A B VSS
X1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
.ends pair
