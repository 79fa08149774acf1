* ------------------------------------------------------------------
* cim_converter.spice   single-slope converter of the CIM column
* ------------------------------------------------------------------
* Hand-written. Every current of the ramp, the comparator load and the
* ring is set by cim_unit, an exact copy of the bitcell's read stack
* (M9 over M8, both nfet 1.26/1.00), because a stack of another width
* or length does not keep its ratio to the cell over the corners.

* ---------------------------- unit stack --------------------------

.subckt cim_unit TOP BOTTOM DATA SELECT VSS
XM9  TOP  DATA    Y       VSS  sky130_fd_pr__nfet_01v8 w=1.260 l=1.000
XM8  Y    SELECT  BOTTOM  VSS  sky130_fd_pr__nfet_01v8 w=1.260 l=1.000
.ends cim_unit

* ---------------------------- comparator --------------------------

* Trips when RBL falls far enough for the pfet to carry more than one
* unit stack. The load stays on, so TRIP holds low while RBL is high.
.subckt cim_comparator RBL TRIP FTR VDD VSS
XP     TRIP  RBL  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.680 l=0.150
xload  TRIP  FTR  VDD  VDD  VSS  cim_unit
.ends cim_comparator

* --------------------------- ring stages --------------------------

* Pull-down through one unit stack, pull-up through a pfet that mirrors
* one (gate PB), and a kit nfet as added load on the output.
.subckt cim_ring_inv IN OUT PB FTR VDD VSS
XPM    U    PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XP     OUT  IN   U    VDD  sky130_fd_pr__pfet_01v8 w=1.260 l=0.150
XN     OUT  IN   D    VSS  sky130_fd_pr__nfet_01v8 w=1.260 l=0.300
xstack D    FTR  VDD  VDD  VSS  cim_unit
XC     VSS  OUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
.ends cim_ring_inv

* RUN low holds OUT high, which stops the ring with CK high.
.subckt cim_ring_nand IN RUN OUT PB FTR VDD VSS
XPM    U    PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XP1    OUT  IN   U    VDD  sky130_fd_pr__pfet_01v8 w=1.260 l=0.150
XP2    OUT  RUN  U    VDD  sky130_fd_pr__pfet_01v8 w=1.260 l=0.150
XN1    OUT  IN   E    VSS  sky130_fd_pr__nfet_01v8 w=1.260 l=0.300
XN2    E    RUN  D    VSS  sky130_fd_pr__nfet_01v8 w=1.260 l=0.300
xstack D    FTR  VDD  VDD  VSS  cim_unit
XC     VSS  OUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
.ends cim_ring_nand

* ------------------------------ counter ---------------------------

* Bit 0 is a static master-slave flip-flop of transmission gates with
* its own clock inverter, which toggles on the falling edge of CK.
* START drives a NOR in each latch loop, which holds MB and QB low and
* so Q high in both latches while START is high, whatever CK does.
*
* The switches from CK to QB are nfets of 0.55/0.25, and the pfets of
* the clock inverter and of both NORs are 0.84/0.15, so that CKB, S and
* QB rise before the slave feedback can fight them for long. The gates
* on CK are part of the ring's load and so of its period. The nfets of
* the NORs and inverters are 1.00 um long: their gate load spreads each
* edge of bit 0 over several time steps of a converter run, which takes
* fewer Newton iterations than edges of tens of ns.
.subckt cim_toggle_first CK START Q QB VDD VSS

* clock complement
XC1  CKB   CK     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
XC2  CKB   CK     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* master, open while CK is high
XT1  QB    CK     M     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25
XT2  QB    CKB    M     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1  MB    M      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=1.00
XN2  MB    START  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=1.00
XN3  MB    M      PM    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN4  PM    START  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI1  MF    MB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.00
XI2  MF    MB     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT3  MF    CKB    M     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
XT4  MF    CK     M     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave, open while CK is low
XT5  MB    CKB    S     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25
XT6  MB    CK     S     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI3  Q     S      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=1.00
XI4  Q     S      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA1  QB    Q      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=1.00
XA2  QB    START  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=1.00
XA3  QB    Q      PS    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA4  PS    START  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XT7  QB    CK     S     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
XT8  QB    CKB    S     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cim_toggle_first

* Bits 1 to 6 are master-slave flip-flops of clocked inverters that
* toggle on the falling edge of C. Each takes QB and Q of the bit below
* as C and CB, so it needs no clock inverter, and no loop closes
* through a transmission gate. While a latch holds, its pull-down is
* switched in by the clock and its pull-up is a weak pfet of 0.42/0.50,
* which the clocked inverter overrides. START pulls A low, and the NOR
* on QB holds the clock of the next bit low, so all bits preset at
* once. length is that of the nfets on the latch nodes: 1.00 um in
* bit 1, whose clock switches on every ring cycle, and 0.25 um above,
* where longer nfets would slow the ripple from CK to D6.
.subckt cim_toggle C CB START Q QB VDD VSS length=0.25

* master, open while C is high, A = not QB
XM1  AP   QB     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM2  A    CB     AP    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM3  A    C      AN    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM4  AN   QB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}
XM5  X    A      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}
XM6  X    A      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM7  A    X      AK    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}
XM8  AK   CB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM9  A    X      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50
XM10 A    START  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}

* slave, open while C is low, Q = not A
XS1  QP   A      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS2  Q    C      QP    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS3  Q    CB     QN    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XS4  QN   A      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}

* QB = Q nor START
XS5  QB   Q      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}
XS6  QB   START  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}
XS7  QB   Q      QR    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS8  QR   START  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave hold
XS9  Q    QB     QK    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l={length}
XS10 QK   C      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XS11 Q    QB     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50
.ends cim_toggle

* Each bit above bit 0 is clocked by QB of the bit below, so it
* toggles when that bit rises from 0 to 1 (the borrow).
.subckt cim_counter CK START D0 D1 D2 D3 D4 D5 D6 VDD VSS
XB0  CK   START  D0  B0  VDD  VSS  cim_toggle_first
XB1  B0   D0   START  D1  B1  VDD  VSS  cim_toggle  length=1.00
XB2  B1   D1   START  D2  B2  VDD  VSS  cim_toggle
XB3  B2   D2   START  D3  B3  VDD  VSS  cim_toggle
XB4  B3   D3   START  D4  B4  VDD  VSS  cim_toggle
XB5  B4   D4   START  D5  B5  VDD  VSS  cim_toggle
XB6  B5   D5   START  D6  B6  VDD  VSS  cim_toggle
.ends cim_counter

* ----------------------------- converter --------------------------

.subckt cim_converter RBL FTR START CONV CK TRIP D0 D1 D2 D3 D4 D5 D6 VDD VSS

* ramp: three parallel strings of eight unit stacks, on while CONV is high
* The ramp grows with RBL by whole strings of eight, whose ratio to one
* unit stack holds within 1% over the corners.
xrampa1 RBL    rampa1 VDD  CONV  VSS  cim_unit
xrampa2 rampa1 rampa2 VDD  CONV  VSS  cim_unit
xrampa3 rampa2 rampa3 VDD  CONV  VSS  cim_unit
xrampa4 rampa3 rampa4 VDD  CONV  VSS  cim_unit
xrampa5 rampa4 rampa5 VDD  CONV  VSS  cim_unit
xrampa6 rampa5 rampa6 VDD  CONV  VSS  cim_unit
xrampa7 rampa6 rampa7 VDD  CONV  VSS  cim_unit
xrampa8 rampa7 FTR    VDD  CONV  VSS  cim_unit

xrampb1 RBL    rampb1 VDD  CONV  VSS  cim_unit
xrampb2 rampb1 rampb2 VDD  CONV  VSS  cim_unit
xrampb3 rampb2 rampb3 VDD  CONV  VSS  cim_unit
xrampb4 rampb3 rampb4 VDD  CONV  VSS  cim_unit
xrampb5 rampb4 rampb5 VDD  CONV  VSS  cim_unit
xrampb6 rampb5 rampb6 VDD  CONV  VSS  cim_unit
xrampb7 rampb6 rampb7 VDD  CONV  VSS  cim_unit
xrampb8 rampb7 FTR    VDD  CONV  VSS  cim_unit

xrampc1 RBL    rampc1 VDD  CONV  VSS  cim_unit
xrampc2 rampc1 rampc2 VDD  CONV  VSS  cim_unit
xrampc3 rampc2 rampc3 VDD  CONV  VSS  cim_unit
xrampc4 rampc3 rampc4 VDD  CONV  VSS  cim_unit
xrampc5 rampc4 rampc5 VDD  CONV  VSS  cim_unit
xrampc6 rampc5 rampc6 VDD  CONV  VSS  cim_unit
xrampc7 rampc6 rampc7 VDD  CONV  VSS  cim_unit
xrampc8 rampc7 FTR    VDD  CONV  VSS  cim_unit

* comparator
xcomp  RBL  TRIP  FTR  VDD  VSS  cim_comparator

* ring enable, RUN = CONV and not TRIP
XCI1   CONVB  CONV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XCI2   CONVB  CONV   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
XRN1   RUN    TRIP   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XRN2   RUN    CONVB  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.420 l=0.300
XRP1   RUNP   TRIP   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.840 l=0.150
XRP2   RUN    CONVB  RUNP   VDD  sky130_fd_pr__pfet_01v8 w=0.840 l=0.150

* The mirror reference stays on, so a stopped ring holds CK high
* through its pull-ups instead of floating.
XREF   PB  PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
xrefs  PB  FTR  VDD  VDD  VSS  cim_unit

* ring
xring1 CK     RUN    ring1  PB  FTR  VDD  VSS  cim_ring_nand
xring2 ring1  ring2  PB     FTR VDD  VSS  cim_ring_inv
xring3 ring2  CK     PB     FTR VDD  VSS  cim_ring_inv

* counter
xcount CK  START  D0  D1  D2  D3  D4  D5  D6  VDD  VSS  cim_counter
.ends cim_converter
