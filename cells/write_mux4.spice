* ------------------------------------------------------------------
* write_mux4.spice   4:1 column mux and write drivers of one row
* ------------------------------------------------------------------
* Hand-written. A selected column gets WBL = NOR(not SEL, D) and
* WBLB = NOR(not SEL, not D). An unselected column holds both bitlines
* at VSS through its NOR pull-downs, so its cells are half-selected and
* never see a floating bitline. D should change only while WWL is low.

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
