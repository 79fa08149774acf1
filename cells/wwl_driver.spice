* ------------------------------------------------------------------
* wwl_driver.spice   write wordline driver of one row
* ------------------------------------------------------------------
* Hand-written schematic of the write path, for the half-select bench,
* the 16-row column and the energy study's array.
*
* Ports, in order:
*   ROW    row select, active high
*   CLK    write clock, high for the write window
*   WWL    write wordline of the row's cells
*   VDD VSS  supply
*
* WWL = ROW and CLK, as a NAND2 and an inverter, so WWL swings from VSS
* to the full VDD and an unselected row holds it at VSS. Sizes, W/L in
* um, all at the least length of 0.15 um:
*   NAND2   nfet 0.84/0.15 each, two in series; pfet 0.84/0.15 each
*   output  nfet 0.84/0.15, pfet 1.68/0.15
* A pfet of 1.68/0.15 carries about 17 nA at 0.4 V and tt, so the four
* M7 gates of a row (about 8 fF) charge within a few nanoseconds,
* against a write window of tens of microseconds. 6 devices.

.subckt wwl_driver ROW CLK WWL VDD VSS
XN1  NB    ROW   NS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2  NS    CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN3  NB    ROW   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN4  NB    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XO1  WWL   NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XO2  WWL   NB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends wwl_driver
