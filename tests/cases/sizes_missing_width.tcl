# ------------------------------------------------------------------
# sizes_missing_width.tcl   bad sizes file for the netlist tests
# ------------------------------------------------------------------

set bitcell9t_sizes {
    M1  {kind nfet  w  0.420  l  1.000}
    M2  {kind pfet  w  0.420  l  0.300}
    M3  {kind nfet  w  0.420  l  1.000}
    M4  {kind pfet  w  0.420  l  0.300}
    M5  {kind nfet  w  0.840  l  0.300}
    M6  {kind nfet  l  0.300}
    M7  {kind nfet  w  0.840  l  0.300}
    M8  {kind nfet  w  1.260  l  1.000}
    M9  {kind nfet  w  1.260  l  1.000}
}
