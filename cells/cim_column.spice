* ------------------------------------------------------------------
* cim_column.spice   16-row CIM column with its readout
* ------------------------------------------------------------------
* Hand-written.

* ----------------------- conversion control -----------------------

* ARM is set by the window's start and cleared by the precharge or
* standby, so CONV rises when WINBUF falls and stays high until the
* next precharge. ARM is set from WINB, after WINBUF has risen, so CONV
* cannot pulse at the start of the window. CONV also waits for START
* to fall, because START holds the counter at its preset and a window
* at ff can end before a START of the stated width does.
* DONE = CONV and TRIP. The last ripple of the counter can still be
* running when DONE rises (about 8 us at tt and 20 us at ss).
.subckt cim_column_control PRE START STANDBY WINBUF TRIP CONV DONE VDD VSS

* window complement
XW1       WINB     WINBUF   VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XW2       WINB     WINBUF   VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* start complement
XS1       STARTB   START    VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XS2       STARTB   START    VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* CLEARB = PRE nor STANDBY
XR1       CLEARB   PRE      VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XR2       CLEARB   STANDBY  VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XR3       CLEARB   PRE      RS       VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XR4       RS       STANDBY  VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ARM = WINB nand ARMB, ARMB = CLEARB nand ARM
XA1       ARM      WINB     AS       VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XA2       AS       ARMB     VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XA3       ARM      WINB     VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA4       ARM      ARMB     VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA5       ARMB     CLEARB   BS       VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XA6       BS       ARM      VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XA7       ARMB     CLEARB   VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA8       ARMB     ARM      VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* CONV = ARM and WINB and STARTB, buffered for the gates of the ramp
XC1       CONVB    ARM      CS       VSS   sky130_fd_pr__nfet_01v8 w=1.50 l=0.30
XC2       CS       WINB     CT       VSS   sky130_fd_pr__nfet_01v8 w=1.50 l=0.30
XC3       CT       STARTB   VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.50 l=0.30
XC4       CONVB    ARM      VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XC5       CONVB    WINB     VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XC6       CONVB    STARTB   VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XC7       CONV     CONVB    VSS      VSS   sky130_fd_pr__nfet_01v8 w=4.00 l=0.30
XC8       CONV     CONVB    VDD      VDD   sky130_fd_pr__pfet_01v8 w=2.00 l=0.15

* DONE = CONV and TRIP
XD1       DONEB    CONV     DS       VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XD2       DS       TRIP     VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XD3       DONEB    CONV     VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD4       DONEB    TRIP     VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD5       DONE     DONEB    VSS      VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.30
XD6       DONE     DONEB    VDD      VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cim_column_control

* ------------------------------ column ----------------------------

* The converter's unit stacks return through FTRR with the rows and
* the replica, so standby turns them off with the footer.
.subckt cim_column
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ D WCLK PRE START STANDBY D0 D1 D2 D3 D4 D5 D6 DONE VDD VSS

XARRAY    RBL FTRR WINBUF
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ D WCLK PRE STANDBY VDD VSS cim_array

XREPLICA  START PRE STANDBY WINBUF FTRR VDD VSS cim_replica

XCONTROL  PRE START STANDBY WINBUF TRIP CONV DONE VDD VSS cim_column_control

XCONVERT  RBL FTRR START CONV CK TRIP D0 D1 D2 D3 D4 D5 D6 VDD VSS cim_converter
.ends cim_column
