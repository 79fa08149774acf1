* ------------------------------------------------------------------
* resistor_worst_last.spice   resistor cell, worst leakage standby zero
* ------------------------------------------------------------------
* Resistors between ports only. At VDD = 0.4 V each one passes
* 0.4 V / R wherever its two ends sit at different levels.

.subckt bitcell9t WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB
* every state
rsupply  VDD   VSS   4g
rcross   Q     QB    8g
rbitline RBL   VDD   1k
* stored one, QB high
rone     QB    VSS   2g
* stored zero, Q high
rzero    Q     VSS   1g
* hold, footers low
rhold    RBL   FTRR  4g
* standby, footers high
rstandby FTRW  VSS   0.8g
.ends bitcell9t
