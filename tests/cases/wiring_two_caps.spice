* two wiring capacitors of an extracted cell
.subckt pair A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.22
Cw0 A VSS 2e-16
Cw1 A B 1.5e-17
.ends pair
