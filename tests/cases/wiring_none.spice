* no wiring capacitor
.subckt pair A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.22
.ends pair
