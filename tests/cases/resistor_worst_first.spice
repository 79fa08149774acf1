* ------------------------------------------------------------------
* resistor_worst_first.spice   resistor cell, worst leakage held one
* ------------------------------------------------------------------
* Resistors between ports only. At VDD = 0.4 V each one passes
* 0.4 V / R wherever its two ends sit at different levels.

.subckt bitcell9t WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB
* every state
rsupply  VDD   VSS   4g
rcross   Q     QB    8g
rbitline RBL   VDD   1k
* stored one, QB high
rone     QB    VSS   1g
* stored zero, Q high
rzero    Q     VSS   2g
* hold, footers low
rhold    RBL   FTRR  0.8g
* standby, footers high
rstandby FTRW  VSS   4g
.ends bitcell9t
