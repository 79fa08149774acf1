* wiring of the storage nodes of an extracted cell
.subckt storage Q QB VDD VSS RBL
X0 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
Cw0 Q VSS 1e-15
Cw1 Q QB 5e-16
Cw2 QB VDD 2e-16
Cw3 RBL QB 1e-16
Cw4 RBL VSS 7e-16
.ends storage
