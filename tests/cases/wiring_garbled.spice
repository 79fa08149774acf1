* a wiring capacitor without a value
.subckt pair A B VSS
Cw0 A VSS
.ends pair
