* ------------------------------------------------------------------
* bitcell9t_rwl_at_rbl.spice   bitcell9t with the old read stack order
* ------------------------------------------------------------------
* The RWL-gated M8 sits at RBL and the QB-gated M9 at FTRR, the order
* that the second plan review found to charge Y from RBL in rows with
* input one and weight zero. Sizes come in as parameters w_mN and l_mN
* from the sizes file of the cell.

.subckt bitcell9t WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB
XM1  Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8 w={w_m1} l={l_m1}
XM2  Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8 w={w_m2} l={l_m2}
XM3  QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w={w_m3} l={l_m3}
XM4  QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w={w_m4} l={l_m4}
XM5  QB   WBL  X    VSS  sky130_fd_pr__nfet_01v8 w={w_m5} l={l_m5}
XM6  Q    WBLB X    VSS  sky130_fd_pr__nfet_01v8 w={w_m6} l={l_m6}
XM7  X    WWL  FTRW VSS  sky130_fd_pr__nfet_01v8 w={w_m7} l={l_m7}
XM8  RBL  RWL  Y    VSS  sky130_fd_pr__nfet_01v8 w={w_m8} l={l_m8}
XM9  Y    QB   FTRR VSS  sky130_fd_pr__nfet_01v8 w={w_m9} l={l_m9}
.ends bitcell9t
