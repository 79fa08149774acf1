* ------------------------------------------------------------------
* write_mux4.spice   4:1 column mux and write drivers of one row
* ------------------------------------------------------------------
* Hand-written schematic of the write path, for the half-select bench,
* the 16-row column and the energy study's array.
*
* Ports, in order:
*   D                      data, the weight w to write
*   SEL0 SEL1 SEL2 SEL3    column selects, one-hot, active high
*   WBL0 WBLB0 ... WBL3 WBLB3  write bitlines of columns 0 to 3
*   VDD VSS                supply
*
* A selected column gets WBL = not D and WBLB = D. An unselected one
* holds WBL and WBLB at VSS through the on NMOS of both of its NOR
* gates, so its cells see the half-select mode of the 9T cell and
* never a floating bitline. Data should change only while WWL is low.
*
* Each column: SB = not SEL, WBL = NOR(SB, D), WBLB = NOR(SB, DB), with
* DB = not D shared by the four columns. Sizes, W/L in um, all at the
* least length of 0.15 um:
*   inverters            nfet 0.84/0.15, pfet 0.84/0.15
*   NOR2 pull-downs      nfet 0.84/0.15 each, in parallel
*   NOR2 pull-ups        pfet 0.84/0.15 each, two in series
* At 0.4 V and tt a pfet of 0.15 um carries about six times the current
* of an nfet of the same width, so the series pull-up is not the slow
* edge. 42 devices.

.subckt write_mux4 D SEL0 SEL1 SEL2 SEL3 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 VDD VSS

* data complement, shared
XD1  DB    D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XD2  DB    D     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* column 0
XS01 SB0   SEL0  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XS02 SB0   SEL0  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB01 WBL0  SB0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB02 WBL0  D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB03 WBL0  D     PB0   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB04 PB0   SB0   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC01 WBLB0 SB0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC02 WBLB0 DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC03 WBLB0 DB    PC0   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC04 PC0   SB0   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* column 1
XS11 SB1   SEL1  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XS12 SB1   SEL1  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB11 WBL1  SB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB12 WBL1  D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB13 WBL1  D     PB1   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB14 PB1   SB1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC11 WBLB1 SB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC12 WBLB1 DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC13 WBLB1 DB    PC1   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC14 PC1   SB1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* column 2
XS21 SB2   SEL2  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XS22 SB2   SEL2  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB21 WBL2  SB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB22 WBL2  D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB23 WBL2  D     PB2   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB24 PB2   SB2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC21 WBLB2 SB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC22 WBLB2 DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC23 WBLB2 DB    PC2   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC24 PC2   SB2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* column 3
XS31 SB3   SEL3  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XS32 SB3   SEL3  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB31 WBL3  SB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB32 WBL3  D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB33 WBL3  D     PB3   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB34 PB3   SB3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC31 WBLB3 SB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC32 WBLB3 DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC33 WBLB3 DB    PC3   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XC34 PC3   SB3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.ends write_mux4
