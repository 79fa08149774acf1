* ------------------------------------------------------------------
* bitcell9t_nowrite.spice   bitcell9t with its write pair held off
* ------------------------------------------------------------------
* The gates of M5 and M6 are tied to VSS, so no WWL level can write
* the cell. Sizes come in as parameters w_mN and l_mN from the sizes
* file of the cell.

.subckt bitcell9t WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB
XM1  Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8 w={w_m1} l={l_m1}
XM2  Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8 w={w_m2} l={l_m2}
XM3  QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w={w_m3} l={l_m3}
XM4  QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w={w_m4} l={l_m4}
XM5  QB   VSS  X    VSS  sky130_fd_pr__nfet_01v8 w={w_m5} l={l_m5}
XM6  Q    VSS  X    VSS  sky130_fd_pr__nfet_01v8 w={w_m6} l={l_m6}
XM7  X    WWL  FTRW VSS  sky130_fd_pr__nfet_01v8 w={w_m7} l={l_m7}
XM9  RBL  QB   Y    VSS  sky130_fd_pr__nfet_01v8 w={w_m9} l={l_m9}
XM8  Y    RWL  FTRR VSS  sky130_fd_pr__nfet_01v8 w={w_m8} l={l_m8}
.ends bitcell9t
