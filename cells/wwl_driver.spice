* ------------------------------------------------------------------
* wwl_driver.spice   write wordline driver of one row
* ------------------------------------------------------------------
* Hand-written. WWL = ROW and CLK, as a NAND2 and an inverter.

.subckt wwl_driver ROW CLK WWL VDD VSS
XN1  NB    ROW   NS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2  NS    CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN3  NB    ROW   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN4  NB    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XO1  WWL   NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XO2  WWL   NB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends wwl_driver
